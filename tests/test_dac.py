import numpy as np
import pytest

from porspread import dac
from porspread.spice import SimulationError

UNIT = 4.8e-6


def log(fallback=False, leave_out=None):
    lines = ["point_0 = 1.52e-04"]
    for element in dac.ELEMENTS:
        if element == leave_out:
            continue
        size = 16 if element in dac.UNITS else 2 ** int(element[-1])
        lines.append(f"element_{element} = {UNIT * size / 16:.10e}")
    if fallback:
        lines.append("Warning: source stepping failed")
    lines.append("point_255 = 7.6e-05")
    return "\n".join(lines) + "\n"


def test_steered_elements_follow_the_code():
    assert dac.steered(0) == []
    assert dac.steered(17) == ["xunit1", "xbit0"]
    assert dac.steered(255) == dac.ELEMENTS


def test_transfer_sums_the_steered_elements():
    current, superposition = dac.transfer(log())
    lsb = UNIT / 16
    assert current[0] == pytest.approx(1.52e-4)
    assert np.diff(current) == pytest.approx(np.full(255, -lsb))
    assert superposition == pytest.approx(1.52e-4 - 255 * lsb - 7.6e-5)


def test_missing_element_fails():
    with pytest.raises(SimulationError, match="xbit2"):
        dac.transfer(log(leave_out="xbit2"))


def test_transient_fallback_fails():
    with pytest.raises(SimulationError, match="did not converge"):
        dac.transfer(log(fallback=True))
