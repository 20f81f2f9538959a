"""The generator's power report and the activity testbench's codes."""

from pathlib import Path

import pytest

from porspread import logic_power
from porspread.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "power"


def read(name):
    return logic_power.read_power((CASES / name).read_text(), name)


def test_total_and_groups():
    total, groups, unannotated = read("good.log")
    assert total == pytest.approx(5.48887241e-4, rel=1e-9)
    assert groups["Sequential"] == pytest.approx(2.92099488e-4, rel=1e-9)
    assert groups["Clock"] == pytest.approx(1.07994252e-4, rel=1e-9)
    assert unannotated == 0
    assert total / 1.2 == pytest.approx(0.457406e-3, rel=1e-5)


def test_unannotated_pins_are_counted():
    assert read("unannotated.log")[2] == 12


@pytest.mark.parametrize("name", ["no_clock_row.log", "rows_not_adding.log", "unfinished.log",
                                  "garbled_number.log", "no_annotation_count.log"])
def test_broken_report_fails(name):
    with pytest.raises(FlowError):
        read(name)


def activity_text(codes, done=True):
    lines = [f"code {code}" for code in codes]
    if done:
        lines.append("activity done")
    return "VCD info: dumpfile activity.vcd opened for output.\n" + "\n".join(lines) + "\n"


CYCLES = logic_power.SETTLE_CYCLES + logic_power.PERIOD_CYCLES


def test_codes_in_order():
    codes = [(3 * cycle) % 256 for cycle in range(CYCLES)]
    assert logic_power.read_codes(activity_text(codes)) == codes


@pytest.mark.parametrize("text", [
    activity_text([0] * CYCLES, done=False),
    activity_text([0] * (CYCLES - 1)),
    activity_text([0] * (CYCLES - 1) + [256]),
    activity_text([0] * CYCLES).replace("code 0\n", "code x\n", 1),
])
def test_broken_activity_fails(text):
    with pytest.raises(FlowError):
        logic_power.read_codes(text)
