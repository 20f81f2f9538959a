"""The model's spectrum and delay law on clocks whose answers are known."""

import numpy as np
import pytest

from porspread import model
from porspread.edges import WaveformError

CYCLES = model.MODULATION_CYCLES


def triangle_delays(swing, periods=2):
    """Delays of a clock whose period follows a linear triangle, swinging by `swing`."""
    count = np.arange((periods + 1) * CYCLES)
    phase = (count % CYCLES) / CYCLES
    triangle = np.where(phase < 0.5, -1 + 4 * phase, 3 - 4 * phase)
    delays = np.cumsum(triangle)
    delays = delays - delays.min()
    return (delays * swing / np.ptp(delays))[CYCLES:]


def plan_corner(delay_range):
    """The plan's law: current (510 - c) units, 5 ns at code 0, 100 ns filter."""
    current = 0.31e-6 * (510 - np.arange(256))
    corner = model.fit(current, [0, 255], [5e-9, 10e-9], 100e-9, jitter=0.0)
    return corner.with_range(delay_range)


def test_unmodulated_tone_reads_zero():
    rising, falling = model.edge_times(np.full(2 * CYCLES, 3.7e-9))
    assert model.reduction_db(rising, falling) == pytest.approx(0.0, abs=1e-9)
    assert model.peak_detector_db(rising, falling) == pytest.approx(0.0, abs=1e-9)


def test_linear_triangle_at_five_ns():
    rising, falling = model.edge_times(triangle_delays(5e-9))
    assert model.reduction_db(rising, falling) == pytest.approx(8.25, abs=0.2)


def test_peak_detector_reads_far_less():
    rising, falling = model.edge_times(triangle_delays(5e-9))
    assert 2.5 <= model.peak_detector_db(rising, falling) <= 3.5


def test_factor_of_two_in_range_is_caught():
    rising, falling = model.edge_times(triangle_delays(10e-9))
    assert abs(model.reduction_db(rising, falling) - 8.25) > 1.0

    corner = plan_corner(5e-9)
    codes = np.array([48, 96, 160, 208])
    doubled = corner.with_range(10e-9).delay(codes)
    assert model.agreement_pct(corner, codes, corner.delay(codes)) == pytest.approx(0.0, abs=1e-9)
    assert model.agreement_pct(corner, codes, doubled) > 3.0


@pytest.mark.parametrize("delay_range, expected", [(4e-9, 7.8), (5e-9, 8.5)])
def test_bent_profile_gives_the_budget(delay_range, expected):
    rising, falling = model.profile_edges(plan_corner(delay_range))
    assert model.reduction_db(rising, falling) == pytest.approx(expected, abs=0.1)


def test_missing_edge_fails():
    rising, falling = model.edge_times(triangle_delays(5e-9))
    with pytest.raises(WaveformError):
        model.reduction_db(np.delete(rising, 700), np.delete(falling, 700))
    # one edge lost from each list keeps the lengths but leaves a one-period jump
    with pytest.raises(WaveformError):
        model.reduction_db(np.append(np.delete(rising, 700), rising[-1] + model.PERIOD),
                           np.append(np.delete(falling, 700), falling[-1] + model.PERIOD))


@pytest.mark.parametrize("garble", ["swap", "nan", "partial", "empty"])
def test_garbled_edges_fail(garble):
    rising, falling = model.edge_times(triangle_delays(5e-9))
    if garble == "swap":
        rising[300], falling[300] = falling[300], rising[300]
    elif garble == "nan":
        falling[10] = np.nan
    elif garble == "partial":
        rising, falling = rising[:-500], falling[:-500]
    else:
        rising, falling = rising[:0], falling[:0]
    with pytest.raises(WaveformError):
        model.reduction_db(rising, falling)


def test_fit_recovers_the_law():
    current = 1e-6 * (300 - 0.7 * np.arange(256))
    codes = np.array([0, 128, 255])
    corner = model.fit(current, codes, 2e-9 + 1.5e-15 / current[codes], 120e-9)
    assert corner.fixed_delay == pytest.approx(2e-9, rel=1e-9)
    assert corner.charge == pytest.approx(1.5e-15, rel=1e-9)
    assert corner.with_range(4e-9).delay_range == pytest.approx(4e-9, rel=1e-12)


def test_fit_refuses_bad_current():
    with pytest.raises(ValueError):
        model.fit(np.zeros(256), [0, 255], [1e-9, 2e-9], 1e-7)
    with pytest.raises(ValueError):
        model.fit(np.ones(10), [0, 255], [1e-9, 2e-9], 1e-7)


def test_filter_is_first_order():
    corner = plan_corner(5e-9)
    sequence = [0] * 5 + [255] * 400
    delays = model.filtered_delays(corner, sequence)
    current = corner.charge / (delays - corner.fixed_delay)
    settled = (current - current[-1]) / (current[0] - current[-1])
    # ten cycles of 10 ns after the step is one time constant
    assert settled[4] == pytest.approx(1.0)
    assert settled[14] == pytest.approx(np.exp(-1), rel=1e-9)


def test_jitter_is_seeded():
    delays = np.full(CYCLES, 5e-9)
    first = model.edge_times(delays, 3e-12, seed=4)
    again = model.edge_times(delays, 3e-12, seed=4)
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert np.std(first[0] - delays - np.arange(CYCLES) * model.PERIOD) == pytest.approx(3e-12, rel=0.1)


def test_record_round_trip():
    corner = plan_corner(5e-9)
    again = model.Corner.from_record({**corner.record(), "word": 7})
    assert np.array_equal(again.current, corner.current)
    assert (again.fixed_delay, again.charge, again.tau, again.jitter) == (
        corner.fixed_delay, corner.charge, corner.tau, corner.jitter)


def test_departure_passes_through_held_delays():
    current = 1e-6 * (300 - 0.7 * np.arange(256))
    codes = np.array([0, 32, 80, 128, 176, 224, 255])
    bend = 40e-12 * np.sin(np.pi * codes / 255)
    delays = 2e-9 + 1.5e-12 / current[codes] + bend
    law = model.fit(current, codes, delays, 120e-9)
    corner = model.fit(current, codes, delays, 120e-9, departure=True)
    assert model.agreement_pct(corner, codes, delays) == pytest.approx(0.0, abs=1e-9)
    assert model.agreement_pct(law, codes, delays) > 0.2
    # half-way between held codes the spline follows the smooth bend
    between = np.array([56, 152])
    truth = 2e-9 + 1.5e-12 / current[between] + 40e-12 * np.sin(np.pi * between / 255)
    assert model.agreement_pct(corner, between, truth) < 0.05


def test_exact_law_leaves_no_departure():
    current = 1e-6 * (300 - 0.7 * np.arange(256))
    codes = np.array([0, 64, 128, 192, 255])
    corner = model.fit(current, codes, 2e-9 + 1.5e-12 / current[codes], 120e-9, departure=True)
    assert np.max(np.abs(corner.departure)) < 1e-18


def test_departure_scales_with_range_and_follows_current():
    current = 1e-6 * (300 - 0.7 * np.arange(256))
    codes = np.array([0, 64, 128, 192, 255])
    delays = 2e-9 + 1.5e-12 / current[codes] + np.array([0, 30, -20, 10, 0]) * 1e-12
    corner = model.fit(current, codes, delays, 120e-9, departure=True)
    doubled = corner.with_range(2 * corner.delay_range)
    assert doubled.delay_range == pytest.approx(2 * corner.delay_range, rel=1e-12)
    assert np.allclose(doubled.departure, 2 * corner.departure)
    assert np.allclose(corner.delay_at_current(current[codes]), corner.delay(codes), rtol=0, atol=1e-18)
    again = model.Corner.from_record(corner.record())
    assert np.array_equal(again.departure, corner.departure)


def test_departure_needs_the_end_codes():
    current = 1e-6 * (300 - 0.7 * np.arange(256))
    codes = np.array([16, 64, 128, 192, 255])
    with pytest.raises(ValueError):
        model.fit(current, codes, 2e-9 + 1.5e-12 / current[codes], 120e-9, departure=True)


def test_current_must_fall_with_code():
    current = 1e-6 * (300 - 0.7 * np.arange(256))
    current[100] = current[99]
    with pytest.raises(ValueError):
        model.fit(current, [0, 255], [1e-9, 2e-9], 1e-7)
