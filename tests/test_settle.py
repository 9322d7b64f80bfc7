import numpy as np
import pytest

from sevmir_meas import settle

FINAL = 50e-6
THRESHOLD = 0.9 * FINAL


def startup(t):
    """Core current ramping from 0 to FINAL over the first 2 us."""
    return np.interp(t, [0.0, 2e-6], [0.0, FINAL])


def test_settled_before_event():
    t = np.linspace(0, 10e-6, 101)
    assert settle.settling_time(t, startup(t), 5e-6) == 0.0


def test_dip_after_event():
    # drops to 20 uA at 6 us and recovers linearly by 8 us
    t = np.linspace(0, 10e-6, 41)
    i = np.interp(t, [0.0, 2e-6, 5e-6, 6e-6, 8e-6], [0.0, FINAL, FINAL, 20e-6, FINAL])
    crossing = 6e-6 + (THRESHOLD - 20e-6) / (FINAL - 20e-6) * 2e-6

    assert settle.settling_time(t, i, 5e-6) == pytest.approx(crossing - 5e-6, abs=1e-12)


def test_never_started():
    t = np.linspace(1e-6, 21e-6, 81)
    i = np.full_like(t, 10e-6)
    assert settle.settling_time(t, i, 5e-6) == pytest.approx(20e-6, abs=1e-15)


def test_crossing_between_samples():
    # samples at 1.5 us and 2 us bracket the 1.8 us crossing
    t = np.array([0.0, 0.5e-6, 1.5e-6, 2e-6, 4e-6, 10e-6])
    i = startup(t)
    assert settle.settling_time(t, i, 0.0) == pytest.approx(1.8e-6, abs=1e-12)


def test_below_threshold_at_event():
    t = np.array([0.0, 0.5e-6, 1.5e-6, 2e-6, 4e-6, 10e-6])
    assert settle.settling_time(t, startup(t), 1e-6) == pytest.approx(0.8e-6, abs=1e-12)


def test_crossing_time():
    assert settle.crossing_time(1e-3, 1.8) == pytest.approx(0.9e-3, abs=1e-15)
    assert settle.crossing_time(10e-6, 1.62) == pytest.approx(10e-6, abs=1e-18)
    with pytest.raises(ValueError):
        settle.crossing_time(1e-3, 1.5)
    with pytest.raises(ValueError):
        settle.crossing_time(0.0, 1.8)


@pytest.mark.parametrize("t, i, t_event", [
    ([0.0, 2e-6, 1e-6], [0.0, 1e-5, 5e-5], 0.0),
    ([0.0, 1e-6, 1e-6], [0.0, 1e-5, 5e-5], 0.0),
    ([0.0, 1e-6, 2e-6], [0.0, 5e-5], 0.0),
    ([0.0], [5e-5], 0.0),
    ([0.0, 1e-6, 2e-6], [0.0, 1e-5, 5e-5], 3e-6),
    ([0.0, 1e-6, 2e-6], [0.0, 1e-5, 5e-5], -1e-6),
    ([0.0, 1e-6, 2e-6], [0.0, np.nan, 5e-5], 0.0),
])
def test_settling_rejects_bad_input(t, i, t_event):
    with pytest.raises(ValueError):
        settle.settling_time(t, i, t_event)


def test_all_below():
    assert settle.all_below([1e-12, -2e-12], 1e-9)
    assert settle.all_below(np.array([1e-12, -5e-10]), 1e-9)
    assert settle.all_below([1e-12, np.array([2e-12, -3e-12])], 1e-9)
    assert not settle.all_below([1e-12, np.array([2e-12, -3e-6])], 1e-9)
    assert not settle.all_below(2e-9, 1e-9)
    with pytest.raises(ValueError):
        settle.all_below([], 1e-9)
    with pytest.raises(ValueError):
        settle.all_below([np.nan], 1e-9)


def settling(t, final, tau):
    """Output rising to final with one time constant."""
    return final * (1 - np.exp(-t / tau))


def test_drift_of_exponential():
    # 2 us before the end of a 3 us time constant at 30 us
    t = np.linspace(0, 30e-6, 3001)
    i = settling(t, 40e-6, 3e-6)
    expected = 100 * (np.exp(-28 / 3) - np.exp(-10)) / (1 - np.exp(-10))
    assert settle.drift_pct(t, i) == pytest.approx(expected, rel=1e-3)
    assert settle.drift_pct(t, i, window=4e-6) > 1.9 * expected


def test_drift_is_a_magnitude_of_the_largest_change():
    # a falling output and an overshoot inside the window, window start between samples
    t = np.array([0.0, 1e-6, 2.5e-6, 3.5e-6, 4e-6])
    falling = np.array([60e-6, 52e-6, 50.5e-6, 50.2e-6, 50e-6])
    assert settle.drift_pct(t, falling) == pytest.approx(100 * (51e-6 - 50e-6) / 50e-6, rel=1e-9)
    overshoot = np.array([0.0, 40e-6, 44e-6, 41e-6, 40e-6])
    assert settle.drift_pct(t, overshoot) == pytest.approx(10.0, rel=1e-9)


def test_drift_of_flat_output_is_zero():
    t = np.linspace(0, 10e-6, 11)
    assert settle.drift_pct(t, np.full_like(t, -120e-6)) == 0.0


def test_largest_drift_in_both_orders():
    t = np.linspace(0, 30e-6, 3001)
    fast = settling(t, 40e-6, 1e-6)
    slow = settling(t, 120e-6, 3e-6)
    worst = settle.drift_pct(t, slow)
    assert worst > 100 * settle.drift_pct(t, fast)
    assert settle.largest_drift_pct(t, [fast, slow]) == worst
    assert settle.largest_drift_pct(t, [slow, fast]) == worst


@pytest.mark.parametrize("t, i, window", [
    ([0.0, 1e-6, 3e-6], [0.0, 1e-5, 5e-5], 4e-6),
    ([0.0, 2e-6, 1e-6], [0.0, 1e-5, 5e-5], 1e-6),
    ([0.0, 1e-6, 2e-6], [0.0, 5e-5], 1e-6),
    ([0.0], [5e-5], 1e-6),
    ([0.0, 1e-6, 2e-6], [0.0, np.nan, 5e-5], 1e-6),
    ([0.0, 1e-6, 2e-6], [0.0, 1e-5, 0.0], 1e-6),
    ([0.0, 1e-6, 2e-6], [0.0, 1e-5, 5e-5], 0.0),
])
def test_drift_rejects_bad_input(t, i, window):
    with pytest.raises(ValueError):
        settle.drift_pct(t, i, window)


def test_largest_drift_needs_waveforms():
    with pytest.raises(ValueError):
        settle.largest_drift_pct(np.linspace(0, 1e-5, 11), [])


def test_drift_before_a_reading_between_samples():
    t = np.linspace(0, 10e-6, 101)
    i = 50e-6 * (1 - np.exp(-t / 1e-6))
    when = 6.05e-6
    held = np.append(t[t < when], when)
    cut = np.append(i[t < when], np.interp(when, t, i))
    assert settle.drift_before(t, [i, -i], when) == pytest.approx(settle.drift_pct(held, cut))


def test_drift_before_a_reading_outside_the_run():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError):
        settle.drift_before(t, [np.ones_like(t)], 12e-6)


def test_drift_before_a_reading_at_the_end_of_the_run():
    t = np.linspace(0, 10e-6, 101)
    i = 50e-6 * (1 - np.exp(-t / 1e-6))
    assert settle.drift_before(t, [i], 10e-6 * (1 + 1e-12)) == pytest.approx(settle.drift_pct(t, i))
