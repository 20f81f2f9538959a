"""The Python twin of the generator against the RTL under Icarus."""

import shutil
import subprocess
from pathlib import Path

import pytest

from porspread import modgen

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def trace_build(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to check the twin against the RTL")
    binary = tmp_path_factory.mktemp("trace") / "trace.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "modgen_trace",
                    str(ROOT / "rtl" / "modgen.sv"), str(ROOT / "tests" / "rtl" / "modgen_trace.sv")],
                   check=True)
    return binary


def rtl_codes(binary, rate, hold_code, cycles):
    result = subprocess.run(["vvp", "-n", str(binary), f"+rate={rate}", f"+hold={hold_code}",
                             f"+cycles={cycles}"], capture_output=True, text=True, check=True)
    assert "trace done" in result.stdout
    return [int(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("code ")]


@pytest.mark.parametrize("rate, hold_code, cycles", [
    (0, 0, 6000), (1, 0, 3000), (2, 0, 1200), (3, 0, 600), (0, 255, 3000), (3, 37, 800)])
def test_twin_follows_rtl(trace_build, rate, hold_code, cycles):
    expected = rtl_codes(trace_build, rate, hold_code, cycles)
    assert len(expected) == cycles
    assert modgen.codes(rate, cycles, hold_code) == expected


def test_profile_spans_every_code():
    sequence = modgen.codes(0, 2000)
    assert min(sequence) == 0 and max(sequence) == 255
    assert max(abs(b - a) for a, b in zip(sequence, sequence[1:])) == 1
