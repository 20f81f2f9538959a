"""DNL and INL of a DAC transfer with an endpoint fit."""

import numpy as np


def endpoint_linearity(values):
    """DNL and INL in LSB of a transfer sampled at every code, after an endpoint fit.

    The step is the straight line through the first and last codes, so a decreasing
    transfer works as well as an increasing one. Returns (dnl, inl) arrays.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise ValueError("transfer needs three finite values or more")
    step = (values[-1] - values[0]) / (values.size - 1)
    if step == 0:
        raise ValueError("transfer has no range")
    dnl = np.diff(values) / step - 1.0
    inl = (values - (values[0] + step * np.arange(values.size))) / step
    return dnl, inl


def worst(values):
    """Largest magnitude of an array, keeping no sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(np.max(np.abs(values)))
