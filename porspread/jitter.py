"""Added-jitter estimate of the delay line from .noise, split by source.

ngspice has no periodic noise analysis, so each figure here is an estimate. A transition
that a current I carries for a ramp time t_r, with drain-current noise density S_I at its
mid-transition bias, moves its edge by a variance of S_I * t_r / (2 I^2). Transitions add in
power. Noise on the shared biases moves every edge of the line together, so it adds
coherently as D * dI/I over the band that the line can follow.
"""

import math

import numpy as np

BAND_LOW_HZ = 12e3
BAND_HIGH_HZ = 20e6


def transition_variance(current_noise, ramp_time, current):
    """Edge-time variance in s^2 of one transition (A^2/Hz, s, A)."""
    if not (current_noise >= 0 and ramp_time > 0 and current > 0):
        raise ValueError("transition needs noise >= 0, ramp time > 0 and current > 0")
    return current_noise * ramp_time / (2.0 * current**2)


def band_rms(frequency, density, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """RMS of a power spectral density over [low, high], trapezoidal on the given points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("spectrum needs equal arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("spectrum holds values that are not finite")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError("spectrum must rise in frequency and hold no negative density")
    if frequency[0] > low or frequency[-1] < high:
        raise ValueError("spectrum does not span the band")
    grid = np.unique(np.concatenate([[low, high], frequency[(frequency > low) & (frequency < high)]]))
    values = np.interp(grid, frequency, density)
    return math.sqrt(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))


def coherent_jitter(delay, relative_rms):
    """Edge-time rms in s of a delay D that moves with a relative current error dI/I."""
    if not (delay > 0 and relative_rms >= 0):
        raise ValueError("coherent term needs delay > 0 and dI/I >= 0")
    return delay * relative_rms


def total(parts):
    """Root sum of squares of independent rms parts (a dict of name to seconds)."""
    if not parts:
        raise ValueError("no jitter parts")
    values = list(parts.values())
    if any(not (math.isfinite(v) and v >= 0) for v in values):
        raise ValueError("jitter parts must be finite and not negative")
    return math.sqrt(sum(v * v for v in values))
