"""The Python twin of the generator against the RTL under Icarus, and its table reader."""

import shutil
import subprocess
from pathlib import Path

import pytest

from porspread import modgen

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "profiles"
RATE_CYCLES = {0: 4200, 1: 2200, 2: 1000, 3: 600}


@pytest.fixture(scope="module")
def trace_build(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to check the twin against the RTL")
    binary = tmp_path_factory.mktemp("trace") / "trace.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(binary), "-s", "modgen_trace",
                    str(ROOT / "rtl" / "modgen.sv"), str(ROOT / "tests" / "rtl" / "modgen_trace.sv")],
                   check=True)
    return binary


def rtl_codes(binary, rate, hold_code, cycles, profile=0):
    result = subprocess.run(["vvp", "-n", str(binary), f"+rate={rate}", f"+hold={hold_code}",
                             f"+profile={profile}", f"+cycles={cycles}"],
                            capture_output=True, text=True, check=True)
    assert "trace done" in result.stdout
    return [int(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("code ")]


@pytest.mark.parametrize("rate, hold_code, cycles", [
    (0, 0, 6000), (1, 0, 3000), (2, 0, 1200), (3, 0, 600), (0, 255, 3000), (3, 37, 800)])
def test_twin_follows_rtl(trace_build, rate, hold_code, cycles):
    expected = rtl_codes(trace_build, rate, hold_code, cycles)
    assert len(expected) == cycles
    assert modgen.codes(rate, cycles, hold_code) == expected


@pytest.mark.parametrize("profile", range(8))
@pytest.mark.parametrize("rate", range(4))
def test_twin_follows_rtl_for_every_profile(trace_build, rate, profile):
    hold_code = 3 if rate == 3 else 0
    cycles = RATE_CYCLES[rate]
    expected = rtl_codes(trace_build, rate, hold_code, cycles, profile)
    assert len(expected) == cycles
    assert modgen.codes(rate, cycles, hold_code, profile) == expected


def test_profile_spans_every_code():
    sequence = modgen.codes(0, 2000)
    assert min(sequence) == 0 and max(sequence) == 255
    assert max(abs(b - a) for a, b in zip(sequence, sequence[1:])) == 1


def triangle_table(segments=40):
    quarter = segments // 4
    return [modgen.STEP_BASE if k < quarter or k >= 3 * quarter else -modgen.STEP_BASE
            for k in range(segments)]


@pytest.mark.parametrize("segments", [4, 20, 40, 200])
def test_triangle_as_a_table_plays_the_triangle(segments):
    steps = {1: triangle_table(segments)}
    for rate in range(4):
        cycles = 8 * modgen.QUARTER[rate] + 5
        assert modgen.codes(rate, cycles, 0, 1, steps) == modgen.codes(rate, cycles)


def test_steps_are_used_without_the_include(monkeypatch, tmp_path):
    monkeypatch.setattr(modgen, "PROFILES_INCLUDE", tmp_path / "missing.svh")
    flat = {2: [0] * 40}
    assert modgen.codes(3, 450, 0, 2, flat) == [0] * 450
    assert modgen.codes(3, 450) == modgen.codes(3, 450, 0, 6)


def test_candidate_steps_must_split_the_period():
    with pytest.raises(ValueError, match="divide 200"):
        modgen.codes(0, 10, 0, 1, {1: [0] * 30})
    with pytest.raises(ValueError, match="profile 3"):
        modgen.codes(0, 10, 0, 3, {1: [0] * 40})


def test_include_is_read():
    steps = modgen.read_steps(CASES / "good.svh")
    assert sorted(steps) == [1, 2, 3, 4]
    assert steps[1] == [5, -5, 0, 0, 0, 0, 0, 0]
    assert steps[4] == [0, 0, 0, 0, 0, 0, 32767, -32767]


def test_committed_include_is_read():
    steps = modgen.read_steps()
    assert sorted(steps) == [1, 2, 3, 4]
    assert len({len(table) for table in steps.values()}) == 1
    assert 200 % len(steps[1]) == 0


@pytest.mark.parametrize("name, message", [
    ("missing_profile.svh", "profile 3 has no step"),
    ("missing_segment.svh", r"segments \[5\]"),
    ("duplicate_segment.svh", "given twice"),
    ("unreadable_line.svh", "can't read"),
    ("segments_not_dividing.svh", "does not divide 200"),
    ("segment_past_end.svh", "past the last"),
    ("wrong_width.svh", "12-bit step"),
    ("step_too_large.svh", "does not fit"),
    ("extra_profile.svh", "profile 5 has no table"),
    ("no_segments.svh", "missing"),
    ("line_outside_case.svh", "outside the case block"),
])
def test_garbled_include_raises(name, message):
    with pytest.raises(ValueError, match=message):
        modgen.read_steps(CASES / name)


@pytest.fixture(scope="module")
def test_tables_build(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to check the twin against the RTL")
    binary = tmp_path_factory.mktemp("tables") / "trace.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(CASES / "rtl"), "-I", str(ROOT / "rtl"), "-o", str(binary),
                    "-s", "modgen_trace", str(ROOT / "rtl" / "modgen.sv"),
                    str(ROOT / "tests" / "rtl" / "modgen_trace.sv")], check=True)
    return binary


@pytest.mark.parametrize("profile", [1, 2, 3, 4])
@pytest.mark.parametrize("rate", range(4))
def test_twin_follows_rtl_on_other_tables(test_tables_build, rate, profile):
    steps = modgen.read_steps(CASES / "rtl" / "modgen_profiles.svh")
    cycles = RATE_CYCLES[rate]
    expected = rtl_codes(test_tables_build, rate, 0, cycles, profile)
    assert modgen.codes(rate, cycles, 0, profile, steps) == expected
    if profile != 1:
        assert expected != modgen.codes(rate, cycles)
