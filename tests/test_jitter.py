import math

import numpy as np
import pytest

from porspread import jitter


def test_known_transition():
    # 100 fF ramped by 100 uA over 0.6 ns with 1e-23 A^2/Hz gives 0.55 ps
    sigma = math.sqrt(jitter.transition_variance(1e-23, 0.6e-9, 100e-6))
    assert sigma == pytest.approx(0.548e-12, rel=0.01)


def test_factor_of_two_in_current_is_seen():
    base = jitter.transition_variance(1e-23, 0.6e-9, 100e-6)
    assert jitter.transition_variance(1e-23, 0.6e-9, 200e-6) == pytest.approx(base / 4)
    assert jitter.transition_variance(2e-23, 0.6e-9, 100e-6) == pytest.approx(base * 2)


def test_thirty_two_transitions_add_in_power():
    one = jitter.transition_variance(1e-23, 0.6e-9, 100e-6)
    parts = {f"t{k}": math.sqrt(one) for k in range(32)}
    assert jitter.total(parts) == pytest.approx(math.sqrt(32 * one))
    assert jitter.total(parts) == pytest.approx(3.10e-12, rel=0.01)


def test_band_rms_of_white_density():
    frequency = np.logspace(3, 8, 200)
    density = np.full_like(frequency, 1e-16)
    expected = math.sqrt(1e-16 * (20e6 - 12e3))
    assert jitter.band_rms(frequency, density) == pytest.approx(expected, rel=1e-6)


def test_band_rms_of_flicker_density():
    frequency = np.logspace(3, 8, 4001)
    density = 1e-12 / frequency
    expected = math.sqrt(1e-12 * math.log(20e6 / 12e3))
    assert jitter.band_rms(frequency, density) == pytest.approx(expected, rel=1e-3)


def test_coherent_term():
    assert jitter.coherent_jitter(10e-9, 1e-4) == pytest.approx(1e-12)


@pytest.mark.parametrize("frequency, density", [
    ([1e3, 1e5], [1e-16, 1e-16]),
    ([1e3, 1e8, 1e5], [1e-16, 1e-16, 1e-16]),
    ([1e3, 1e8], [1e-16, -1e-16]),
    ([1e3, 1e8], [1e-16, np.nan]),
    ([1e3], [1e-16]),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(ValueError):
        jitter.band_rms(frequency, density)


def test_bad_transition_fails():
    with pytest.raises(ValueError):
        jitter.transition_variance(1e-23, 0.6e-9, 0.0)
    with pytest.raises(ValueError):
        jitter.total({})
    with pytest.raises(ValueError):
        jitter.total({"line": float("nan")})
