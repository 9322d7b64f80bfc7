"""Ratio error of an output over its compliance window."""

import numpy as np


def ratio_error_pct(i_out, i_ref, ratio):
    i_out = np.asarray(i_out, dtype=float)
    i_ref = np.asarray(i_ref, dtype=float)
    if not ratio > 0:
        raise ValueError(f"ratio must be positive, got {ratio}")
    if not np.all(i_ref > 0):
        raise ValueError("reference current must be positive at every point")
    return 100 * (i_out / (ratio * i_ref) - 1)


def worst_signed(values):
    """Return the value of largest magnitude with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values")
    if np.isnan(values).any():
        raise ValueError("values contain NaN")
    return float(values[np.argmax(np.abs(values))])


def window_worst(v, err, low, high, tolerance=0.005):
    """Return the worst signed error over the points with low <= v <= high.

    The sweep must reach both ends of the window within tolerance, because
    a sweep that stopped short would otherwise hide the worst end.
    """
    v = np.asarray(v, dtype=float).ravel()
    err = np.asarray(err, dtype=float).ravel()
    if v.shape != err.shape:
        raise ValueError(f"{v.size} sweep points but {err.size} errors")
    if v.size == 0 or np.isnan(v).any():
        raise ValueError("sweep is empty or contains NaN")
    if low > high:
        raise ValueError(f"window {low} to {high} is reversed")

    # sweep coverage
    if v.min() > low + tolerance or v.max() < high - tolerance:
        raise ValueError(f"sweep {v.min():g} to {v.max():g} V does not cover "
                         f"the window {low:g} to {high:g} V")

    inside = (v >= low) & (v <= high)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 sweep points in the window {low:g} to {high:g} V")
    return worst_signed(err[inside])
