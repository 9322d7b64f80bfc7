import numpy as np
import pytest

from sevmir_meas import compliance

# sweep of 10 mV steps from 0 to 1.8 V
V = np.round(np.arange(181) * 0.01, 10)

# error profile in %, with +1.7 at the top end and -2.3 mid-window
KNOTS_V = [0.0, 0.44, 0.45, 0.9, 1.35, 1.8]
KNOTS_ERR = [0.0, -2.8, 0.5, -2.3, 0.4, 1.7]
ERR = np.interp(V, KNOTS_V, KNOTS_ERR)
I_REF = 20e-6 * (1 + 0.1 * V)
I_OUT = 2.0 * I_REF * (1 + ERR / 100)


def test_ratio_error_recovers_profile():
    err = compliance.ratio_error_pct(I_OUT, I_REF, 2.0)
    assert np.allclose(err, ERR, rtol=0, atol=1e-9)


def test_window_worst():
    err = compliance.ratio_error_pct(I_OUT, I_REF, 2.0)
    assert compliance.window_worst(V, err, 0.45, 1.8) == pytest.approx(-2.3, abs=1e-9)
    assert compliance.window_worst(V, err, 1.35, 1.8) == pytest.approx(1.7, abs=1e-9)


def test_worst_just_outside_window():
    err = compliance.ratio_error_pct(I_OUT, I_REF, 2.0)
    assert compliance.window_worst(V, err, 0.45, 1.8) == pytest.approx(-2.3, abs=1e-9)
    assert compliance.window_worst(V, err, 0.44, 1.8) == pytest.approx(-2.8, abs=1e-9)


@pytest.mark.parametrize("values, worst", [
    ([2.0, -3.0], -3.0),
    ([-3.0, 2.0], -3.0),
    ([3.0, -2.0], 3.0),
    ([-2.0, 3.0], 3.0),
    ([1.0, -2.5, 2.0], -2.5),
])
def test_worst_signed(values, worst):
    assert compliance.worst_signed(values) == worst


def test_worst_signed_rejects_bad_input():
    with pytest.raises(ValueError):
        compliance.worst_signed([])
    with pytest.raises(ValueError):
        compliance.worst_signed([1.0, np.nan])


def test_sweep_short_of_window_raises():
    short = V <= 1.7
    with pytest.raises(ValueError):
        compliance.window_worst(V[short], ERR[short], 0.45, 1.8)

    late = V >= 0.5
    with pytest.raises(ValueError):
        compliance.window_worst(V[late], ERR[late], 0.45, 1.8)


def test_sweep_within_tolerance_passes():
    almost = V <= 1.797
    v = np.append(V[almost], 1.797)
    err = np.append(ERR[almost], 0.0)
    assert compliance.window_worst(v, err, 0.45, 1.8) == pytest.approx(-2.3, abs=1e-9)


def test_window_needs_two_points():
    with pytest.raises(ValueError):
        compliance.window_worst([0.0, 0.9, 1.8], [0.0, 1.0, 2.0], 0.4, 1.0)


def test_ratio_error_rejects_bad_reference():
    with pytest.raises(ValueError):
        compliance.ratio_error_pct([40e-6], [20e-6], 0.0)
    with pytest.raises(ValueError):
        compliance.ratio_error_pct([40e-6, 40e-6], [20e-6, 0.0], 2.0)
    with pytest.raises(ValueError):
        compliance.ratio_error_pct([40e-6], [-20e-6], 2.0)
