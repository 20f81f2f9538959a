import numpy as np
import pytest

from porspread.linearity import endpoint_linearity, worst


def test_ideal_decreasing_transfer_is_linear():
    current = 0.3125e-6 * (510 - np.arange(256))
    dnl, inl = endpoint_linearity(current)
    assert worst(dnl) == pytest.approx(0.0, abs=1e-9)
    assert worst(inl) == pytest.approx(0.0, abs=1e-9)


def test_one_wide_step_reads_its_dnl():
    codes = np.arange(256, dtype=float)
    codes[128:] += 0.6  # transition 127 -> 128 is 1.6 LSB
    dnl, inl = endpoint_linearity(codes)
    step = 255.6 / 255
    assert dnl[127] == pytest.approx(1.6 / step - 1, rel=1e-9)
    assert worst(dnl) == pytest.approx(1.6 / step - 1, rel=1e-9)
    assert worst(inl) == pytest.approx(0.6 * 127 / 255 / step, rel=1e-6)


def test_bow_reads_its_inl_and_sign_does_not_matter():
    codes = np.arange(256, dtype=float)
    bow = 0.8 * np.sin(np.pi * codes / 255)
    for sign in (1, -1):
        _, inl = endpoint_linearity(codes + sign * bow)
        assert worst(inl) == pytest.approx(0.8, abs=0.01)


def test_worst_picks_largest_magnitude_in_either_order():
    assert worst([0.1, -0.4, 0.3]) == pytest.approx(0.4)
    assert worst([-0.1, 0.4, -0.3]) == pytest.approx(0.4)
    assert worst([0.4, -0.1]) == worst([-0.1, 0.4])


@pytest.mark.parametrize("values", [[], [1.0, 2.0], [1.0, np.nan, 3.0], [1.0, 1.0, 1.0]])
def test_garbled_transfer_fails(values):
    with pytest.raises(ValueError):
        endpoint_linearity(values)
