import numpy as np
import pytest

from porspread.edges import (WaveformError, check_edges, crossings, duty_cycle, paired_delays,
                             reversals)

PERIOD = 10e-9


def clock(start, high, period, cycles, edge=100e-12, step=5e-12, low=0.0, top=1.2):
    """Trapezoid clock: rising edge starts at start + k*period, flat top `high` long."""
    time = np.arange(0.0, start + cycles * period, step)
    phase = np.mod(time - start, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - edge - high) / edge, 0, 1)
    wave = low + (top - low) * (rise - fall)
    wave[time < start] = low
    return time, wave


def test_bare_source_reads_fifty_percent():
    # 100 ps edges with a 4.9 ns flat top is high for exactly 5.0 ns at mid-level
    time, wave = clock(1e-9, 4.9e-9, PERIOD, 6)
    rising, falling = crossings(time, wave, 0.6)
    assert duty_cycle(rising, falling) == pytest.approx(50.0, abs=0.005)


def test_five_ns_flat_top_reads_fifty_one_percent():
    time, wave = clock(1e-9, 5.0e-9, PERIOD, 6)
    rising, falling = crossings(time, wave, 0.6)
    assert duty_cycle(rising, falling) == pytest.approx(51.0, abs=0.005)


def test_crossings_interpolate_mid_edge():
    time, wave = clock(1e-9, 4.9e-9, PERIOD, 3)
    rising, falling = crossings(time, wave, 0.6)
    assert rising == pytest.approx([1.05e-9, 11.05e-9, 21.05e-9], abs=1e-15)
    assert falling == pytest.approx([6.05e-9, 16.05e-9, 26.05e-9], abs=1e-15)


def test_inverted_clock_swaps_edges():
    time, wave = clock(1e-9, 3.9e-9, PERIOD, 4)
    rising, falling = crossings(time, 1.2 - wave, 0.6)
    # the inverted clock is high for 6 ns of each 10 ns
    assert duty_cycle(rising, falling) == pytest.approx(60.0, abs=0.01)


def test_delay_longer_than_a_period_pairs_by_count():
    delay = 12.3e-9
    t_in, v_in = clock(1e-9, 4.9e-9, PERIOD, 8)
    t_out, v_out = clock(1e-9 + delay, 4.9e-9, PERIOD, 6)
    in_rise, _ = crossings(t_in, v_in, 0.6)
    out_rise, _ = crossings(t_out, v_out, 0.6)
    assert paired_delays(in_rise, out_rise) == pytest.approx(np.full(6, delay), abs=1e-15)


def test_output_edge_before_input_fails():
    with pytest.raises(WaveformError):
        paired_delays([2e-9, 12e-9], [1e-9, 13e-9])


def test_more_output_than_input_edges_fails():
    with pytest.raises(WaveformError):
        paired_delays([1e-9], [2e-9, 12e-9])


@pytest.mark.parametrize("time, wave", [
    ([], []),
    ([0, 1e-9, 2e-9], [0, np.nan, 1.2]),
    ([0, 2e-9, 1e-9, 3e-9], [0, 1.2, 0, 1.2]),
    ([0, 1e-9, 2e-9], [0, 1.2]),
])
def test_garbled_waveform_fails(time, wave):
    with pytest.raises(WaveformError):
        crossings(time, wave, 0.6)


def test_edges_that_do_not_alternate_fail():
    with pytest.raises(WaveformError):
        check_edges([1e-9, 2e-9, 11e-9], [6e-9])
    with pytest.raises(WaveformError):
        duty_cycle([1e-9, 11e-9], [])


def ramp_delays(count=40, start=5e-9, step=20e-12):
    return start + step * np.arange(count)


def test_monotonic_ramp_with_duty_offset_has_no_reversal():
    # rising and falling differ by 30 ps of duty error; each polarity is compared with itself
    rising = ramp_delays()
    falling = ramp_delays() - 30e-12
    assert reversals(rising, 0.1e-12) == 0
    assert reversals(falling, 0.1e-12) == 0
    interleaved = np.ravel(np.column_stack([rising, falling]))
    # comparing consecutive edges of opposite polarity reports a reversal at every falling edge
    assert reversals(interleaved, 0.1e-12) == rising.size


def test_planted_dip_counts_once():
    delays = ramp_delays()
    delays[20:] -= 21e-12  # one step up of 20 ps replaced by a dip of 1 ps
    assert reversals(delays, 0.1e-12) == 1


def test_ramp_across_one_period_has_no_reversal():
    # delays pass 10 ns, where pairing with the latest input edge would drop them by a period
    t_in = 1e-9 + PERIOD * np.arange(60)
    delays = 9.5e-9 + 20e-12 * np.arange(50)
    out = t_in[:50] + delays
    measured = paired_delays(t_in, out)
    assert measured.max() > PERIOD
    assert reversals(measured, 0.1e-12) == 0


def test_reversal_of_garbled_list_fails():
    with pytest.raises(WaveformError):
        reversals([5e-9, np.nan, 5.1e-9], 0.1e-12)
    with pytest.raises(WaveformError):
        reversals([5e-9], 0.1e-12)
