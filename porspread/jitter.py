"""Added-jitter estimate of the delay line from .noise, split by source.

ngspice has no periodic noise analysis, so each figure here is an estimate. A transition
that a current I carries for a ramp time t_r, with drain-current noise density S_I at its
mid-transition bias, moves its edge by a variance of S_I * t_r / (2 I^2). The two sides of a
differential stage switch together, one rising and one falling, and the keeper and the output
stage average them, so a stage's error is the mean of the two. Noise on the shared biases
moves every edge of the line together, so it adds coherently as D * dI/I over the band that
the line can follow.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
BAND_LOW_HZ = 12e3
BAND_HIGH_HZ = 20e6
# a transition variance of 1 ns^2 or more means seconds and squared seconds were mixed up
MAX_VARIANCE = 1e-18


def transition_variance(current_noise, ramp_time, current):
    """Edge-time variance in s^2 of one transition (A^2/Hz, s, A)."""
    if not (current_noise >= 0 and ramp_time > 0 and current > 0):
        raise ValueError("transition needs noise >= 0, ramp time > 0 and current > 0")
    return current_noise * ramp_time / (2.0 * current**2)


def line_variance(stages, rise_variance, fall_variance):
    """Edge-time variance in s^2 of a differential line of `stages` averaging stages.

    Each stage's error is the mean of one rising and one falling transition, so the line
    gives stages * (rise + fall) / 4 from the variances of one transition of each kind.
    """
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise ValueError("the stage count must be a whole number of one or more")
    for variance in (rise_variance, fall_variance):
        if not (math.isfinite(variance) and 0 <= variance < MAX_VARIANCE):
            raise ValueError("transition variances must be finite, not negative and below 1 ns^2")
    return stages * (rise_variance + fall_variance) / 4.0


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


def sampled_variance(capacitance, kelvin, current):
    """Edge-time variance in s^2 from the kT/C charge held on a stack node when its transition starts."""
    if not (capacitance >= 0 and kelvin > 0 and current > 0):
        raise ValueError("sampled charge needs capacitance >= 0, temperature > 0 K and current > 0")
    return BOLTZMANN * kelvin * capacitance / current**2
