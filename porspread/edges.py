"""Edge times, delays, duty and reversals of clock waveforms."""

import numpy as np


class WaveformError(ValueError):
    """A waveform or edge list that cannot be measured."""


def crossings(time, voltage, level):
    """Rising and falling crossing times of `level`, linearly interpolated.

    Returns two arrays (rising, falling). A waveform that is empty, not finite, of unequal
    length or not increasing in time raises WaveformError.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 3:
        raise WaveformError("waveform needs equal time and value arrays of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise WaveformError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("waveform time does not increase")

    above = voltage > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[change], time[change + 1]
    v0, v1 = voltage[change], voltage[change + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    rising = above[change + 1]
    return at[rising], at[~rising]


def check_edges(rising, falling):
    """Raise WaveformError unless rising and falling edges strictly alternate."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.size == 0 or falling.size == 0:
        raise WaveformError("no complete clock cycle")
    merged = np.concatenate([rising, falling])
    polarity = np.concatenate([np.ones(rising.size), np.zeros(falling.size)])
    order = np.argsort(merged, kind="stable")
    if not np.all(np.isfinite(merged)) or np.any(np.diff(merged[order]) <= 0):
        raise WaveformError("edge times are not finite and distinct")
    if np.any(np.diff(polarity[order]) == 0):
        raise WaveformError("rising and falling edges do not alternate")


def paired_delays(input_edges, output_edges):
    """Delay of each output edge from its own input edge, paired by count.

    Both lists start at the first edge after the operating point, so edge k of the output
    belongs to edge k of the input even where the delay exceeds a period. Output edges
    beyond the last input edge are an error, since they cannot have been caused by it.
    """
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if output_edges.size == 0:
        raise WaveformError("no output edge")
    if output_edges.size > input_edges.size:
        raise WaveformError("more output edges than input edges")
    delay = output_edges - input_edges[: output_edges.size]
    if np.any(delay <= 0):
        raise WaveformError("an output edge precedes its input edge")
    return delay


def duty_cycle(rising, falling):
    """Mean duty cycle in percent over whole periods, from rising edge to rising edge."""
    check_edges(rising, falling)
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.size < 2:
        raise WaveformError("duty needs two rising edges")
    start, stop = rising[0], rising[-1]
    inside = falling[(falling > start) & (falling < stop)]
    high = inside - rising[:-1]
    return 100.0 * np.sum(high) / (stop - start)


def reversals(delays, tolerance):
    """Count edges whose delay falls more than `tolerance` below the previous edge's.

    Pass the delays of one polarity only (rising with rising, falling with falling), because
    the two polarities differ by the duty error.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2 or not np.all(np.isfinite(delays)):
        raise WaveformError("reversal count needs two finite delays or more")
    return int(np.count_nonzero(np.diff(delays) < -tolerance))
