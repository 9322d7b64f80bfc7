"""Settling of the core current after power-up or power-down release."""

import numpy as np


def settling_time(t, i, t_event, fraction=0.9, dead_below=16e-6):
    """Return the time from t_event until i last rises through fraction of its final value.

    i is the core current magnitude and its last sample is taken as final.
    A core whose final current is under dead_below never started, and the
    whole run length is returned so that it fails any settling limit.
    """
    t = np.asarray(t, dtype=float).ravel()
    i = np.asarray(i, dtype=float).ravel()
    if t.size != i.size:
        raise ValueError(f"{t.size} time points but {i.size} current points")
    if t.size < 2:
        raise ValueError("fewer than 2 points")
    if np.isnan(t).any() or np.isnan(i).any():
        raise ValueError("waveform contains NaN")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    if not t[0] <= t_event <= t[-1]:
        raise ValueError(f"event at {t_event:g} s is outside the run {t[0]:g} to {t[-1]:g} s")
    if not 0 < fraction <= 1:
        raise ValueError(f"fraction must be in (0, 1], got {fraction}")

    final = i[-1]
    if final < dead_below:
        return float(t[-1] - t[0])

    # waveform from the event on
    later = t > t_event
    times = np.concatenate(([t_event], t[later]))
    currents = np.concatenate(([np.interp(t_event, t, i)], i[later]))

    threshold = fraction * final
    below = np.flatnonzero(currents < threshold)
    if below.size == 0:
        return 0.0

    # upward crossing after the last low sample
    last = below[-1]
    t0, t1 = times[last], times[last + 1]
    i0, i1 = currents[last], currents[last + 1]
    crossing = t0 + (threshold - i0) * (t1 - t0) / (i1 - i0)
    return float(crossing - t_event)


def crossing_time(tramp, vdd, level=1.62):
    """Return when a linear ramp from 0 to vdd over tramp crosses level."""
    if tramp <= 0:
        raise ValueError(f"ramp time must be positive, got {tramp}")
    if vdd < level:
        raise ValueError(f"supply {vdd} V never reaches {level} V")
    return tramp * level / vdd


def all_below(values, limit):
    """Return True when every current magnitude in values is below limit."""
    if np.isscalar(values) or isinstance(values, np.ndarray):
        values = [values]
    magnitudes = [np.abs(np.asarray(value, dtype=float)).ravel() for value in values]
    if not magnitudes or sum(item.size for item in magnitudes) == 0:
        raise ValueError("no currents to check")
    magnitudes = np.concatenate(magnitudes)
    if np.isnan(magnitudes).any():
        raise ValueError("currents contain NaN")
    return bool(np.all(magnitudes < limit))
