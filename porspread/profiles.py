"""Exclusion bands at the 5th harmonic and the figures that judge a profile's notch."""

import numpy as np

from porspread.edges import WaveformError

# profile pin values
PINS = {"triangle": 0, "flat": 1, "A": 2, "B": 3, "C": 4}
BAND_PINS = {"A": 2, "B": 3, "C": 4}

# offsets from the 5th harmonic, in Hz, edges included
BANDS = {"A": (-250e3, -100e3), "B": (-75e3, 75e3), "C": (100e3, 250e3)}

# A band must lie between the outermost lines within this much of the largest one, or the
# notch would read the empty skirt outside the spread.
SPREAD_DB = 20.0


def line_power(offsets, amplitudes):
    """Line offsets (Hz) and powers after checking that they form one even FFT grid."""
    offsets = np.asarray(offsets, dtype=float)
    amplitudes = np.asarray(amplitudes)
    if offsets.ndim != 1 or offsets.size < 8 or offsets.shape != amplitudes.shape:
        raise WaveformError("line offsets and amplitudes differ in length or are too few")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(amplitudes))):
        raise WaveformError("a line offset or amplitude is not a number")
    spacing = np.diff(offsets)
    if np.any(spacing <= 0) or np.ptp(spacing) > 1e-6 * spacing[0]:
        raise WaveformError("line offsets are not evenly spaced")
    power = np.abs(amplitudes) ** 2
    if np.max(power) <= 0:
        raise WaveformError("the spectrum has no line")
    return offsets, power


def spread_span(offsets, power):
    """Lowest and highest offsets of lines within SPREAD_DB of the largest line."""
    strong = offsets[power >= np.max(power) * 10 ** (-SPREAD_DB / 10)]
    return float(strong[0]), float(strong[-1])


def in_band(offsets, band, spacing):
    low, high = BANDS[band]
    margin = 1e-6 * spacing
    return (offsets >= low - margin) & (offsets <= high + margin)


def notch_db(offsets, amplitudes, band):
    """Largest line inside the band against the largest line of the spread, in dB below.

    A line that falls on a band edge counts as inside. The band must lie within the spread.
    """
    offsets, power = line_power(offsets, amplitudes)
    low, high = BANDS[band]
    spread_low, spread_high = spread_span(offsets, power)
    if low < spread_low or high > spread_high:
        raise WaveformError(f"band {band} ({low / 1e3:g} to {high / 1e3:g} kHz) is not inside the "
                            f"spread ({spread_low / 1e3:g} to {spread_high / 1e3:g} kHz)")
    inside = in_band(offsets, band, offsets[1] - offsets[0])
    return float(10 * np.log10(np.max(power) / np.max(power[inside])))
