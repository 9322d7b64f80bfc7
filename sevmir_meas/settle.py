"""Settling of the core current after power-up or power-down release."""

import numpy as np


def _waveform(t, i):
    """Return t and i as flat float arrays, or raise ValueError if they are no waveform."""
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
    return t, i


def settling_time(t, i, t_event, fraction=0.9, dead_below=16e-6):
    """Return the time from t_event until i last rises through fraction of its final value.

    i is the core current magnitude and its last sample is taken as final.
    A core whose final current is under dead_below never started, and the
    whole run length is returned so that it fails any settling limit.
    """
    t, i = _waveform(t, i)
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


def drift_pct(t, i, window=2e-6):
    """Return the largest change of i over the last window of the run, in percent of its last value.

    The change is taken against the last sample, at every sample inside the window and at the
    window's start (interpolated), and returned as a magnitude. An output whose last value is
    zero has no relative drift and raises ValueError.
    """
    t, i = _waveform(t, i)
    if not window > 0:
        raise ValueError(f"window must be positive, got {window}")
    start = t[-1] - window
    if start < t[0]:
        raise ValueError(f"the run ({t[-1] - t[0]:g} s) is shorter than the window ({window:g} s)")

    final = i[-1]
    if final == 0:
        raise ValueError("last value is zero")
    inside = np.concatenate(([np.interp(start, t, i)], i[t > start]))
    return float(100 * np.abs(inside - final).max() / abs(final))


def largest_drift_pct(t, waves, window=2e-6):
    """Return the largest drift_pct of several waveforms on one time axis."""
    if not waves:
        raise ValueError("no waveforms")
    return max(drift_pct(t, wave, window) for wave in waves)


def drift_before(t, waves, when, window=2e-6):
    """Return the largest drift_pct of the waveforms over the window that ends at the reading time.

    The waveforms are cut at when, with their value there interpolated, so that a reading between
    two time points is judged against the value that it reads.
    """
    t = np.asarray(t, dtype=float).ravel()
    # A reading at the end of the run may lie a rounding error past its last time point.
    if t[-1] < when <= t[-1] * (1 + 1e-9):
        when = t[-1]
    if not t[0] < when <= t[-1]:
        raise ValueError(f"reading at {when:g} s is outside the run {t[0]:g} to {t[-1]:g} s")
    held = t < when
    times = np.append(t[held], when)
    cut = [np.append(np.asarray(wave, dtype=float).ravel()[held], np.interp(when, t, wave))
           for wave in waves]
    return largest_drift_pct(times, cut, window)
