import math
from pathlib import Path

import numpy as np
import pytest

from bench_loader import load_bench
from porspread import jitter

CASES = Path(__file__).parent / "cases" / "noise_summary"


def close(expected, rel=1e-6):
    # pytest's default absolute tolerance of 1e-12 would pass any picosecond figure
    return pytest.approx(expected, rel=rel, abs=0)


def test_known_transition():
    # 100 fF ramped by 100 uA over 0.6 ns with 1e-23 A^2/Hz gives 0.55 ps
    sigma = math.sqrt(jitter.transition_variance(1e-23, 0.6e-9, 100e-6))
    assert sigma == close(0.548e-12, rel=0.01)


def test_factor_of_two_in_current_is_seen():
    base = jitter.transition_variance(1e-23, 0.6e-9, 100e-6)
    assert jitter.transition_variance(1e-23, 0.6e-9, 200e-6) == close(base / 4)
    assert jitter.transition_variance(2e-23, 0.6e-9, 100e-6) == close(base * 2)


def test_thirty_two_transitions_add_in_power():
    one = jitter.transition_variance(1e-23, 0.6e-9, 100e-6)
    parts = {f"t{k}": math.sqrt(one) for k in range(32)}
    assert jitter.total(parts) == close(math.sqrt(32 * one))
    assert jitter.total(parts) == close(3.10e-12, rel=0.01)


def test_band_rms_of_white_density():
    frequency = np.logspace(3, 8, 200)
    density = np.full_like(frequency, 1e-16)
    expected = math.sqrt(1e-16 * (20e6 - 12e3))
    assert jitter.band_rms(frequency, density) == close(expected, rel=1e-6)


def test_band_rms_of_flicker_density():
    frequency = np.logspace(3, 8, 4001)
    density = 1e-12 / frequency
    expected = math.sqrt(1e-12 * math.log(20e6 / 12e3))
    assert jitter.band_rms(frequency, density) == close(expected, rel=1e-3)


def test_coherent_term():
    assert jitter.coherent_jitter(10e-9, 1e-4) == close(1e-12)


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


def test_stage_averages_its_two_sides():
    sigma = 0.6e-12
    stage = math.sqrt(jitter.line_variance(1, sigma**2, sigma**2))
    assert stage == close(sigma / math.sqrt(2), rel=1e-12)


def test_line_of_sixteen_stages():
    # 0.73 ps rising and 0.56 ps falling give 1.84 ps, not the 3.68 ps of the series sum
    line = math.sqrt(jitter.line_variance(16, 0.73e-12**2, 0.56e-12**2))
    assert line == close(1.84e-12, rel=0.01)
    assert line != close(3.68e-12, rel=0.1)


def test_factor_of_two_in_line_variance_is_seen():
    variance = jitter.line_variance(16, 1e-25, 2e-25)
    assert variance == close(16 * 3e-25 / 4, rel=1e-9)
    assert variance != close(16 * 3e-25 / 2, rel=0.1)
    assert jitter.line_variance(32, 1e-25, 2e-25) == close(2 * variance, rel=1e-9)


@pytest.mark.parametrize("arguments", [
    (1e-25, 16, 2e-25),
    (1e-25, 2e-25, 16),
    (16.0, 1e-25, 2e-25),
    (0, 1e-25, 2e-25),
    (16, -1e-25, 2e-25),
    (16, 1e-25, float("nan")),
])
def test_swapped_or_garbled_line_arguments_fail(arguments):
    with pytest.raises(ValueError):
        jitter.line_variance(*arguments)


def test_noise_groups_add_sources_not_device_totals():
    bench = load_bench("jitter")
    groups = bench.group_rms((CASES / "bias.log").read_text())
    mbias = math.sqrt(7.5601414150e-13**2 + 5.5777829418e-17**2 + 4.3784109139e-13**2
                      + 6.1364090532e-20**2 + 2.3036847512e-13**2 + 1.6159117655e-16**2
                      + 1.1514120340e-14**2)
    rn = math.sqrt(1.6703858773e-18**2 + 5.2360006522e-13**2 + 2 * 3.2423656e-14**2)
    assert groups["line_bias"] == close(math.hypot(mbias, rn), rel=1e-6)
    assert groups["dac"] == close(1.824021e-13, rel=1e-6)
    assert groups["mirror"] == close(math.sqrt(1.8195368403e-14**2 + 1.9149268698e-16**2 + 3.9437979404e-14**2
                                               + 9.2608276432e-19**2 + 2.2042092162e-14**2
                                               + 1.2841619535e-16**2 + 1.4156472485e-17**2), rel=1e-6)


def test_noise_source_outside_the_groups_fails():
    bench = load_bench("jitter")
    text = (CASES / "bias.log").read_text() + "onoise_total_n.xoutput.xmsense1n.nsg13_lv_nmos_idid = 1e-13\n"
    with pytest.raises(bench.spice.SimulationError):
        bench.group_rms(text)


def test_sampled_stack_charge():
    # 186 fF at 85 C holds sqrt(kTC) = 30.3 aC, which at 150 uA is 0.202 ps
    sigma = math.sqrt(jitter.sampled_variance(186e-15, 358.15, 150e-6))
    assert sigma == close(0.2022e-12, rel=0.002)
    assert jitter.sampled_variance(372e-15, 358.15, 150e-6) == close(2 * sigma**2)


@pytest.mark.parametrize("arguments", [(-1e-15, 300.0, 1e-4), (1e-13, 0.0, 1e-4), (1e-13, 300.0, 0.0)])
def test_bad_sampled_charge_fails(arguments):
    with pytest.raises(ValueError):
        jitter.sampled_variance(*arguments)
