import numpy as np
import pytest

from sevmir_meas import figures


def test_core_current_from_replica():
    # one string is 2.5 kOhm when ten of them drop 25 mV at 100 uA
    assert figures.core_current(0.1, 0.025) == pytest.approx(40e-6, rel=1e-12)


def test_core_current_rejects_dead_replica():
    with pytest.raises(ValueError):
        figures.core_current(0.1, 0.0)


def test_supply_current_excludes_source():
    # 156 uA of the macro's own plus the 120 uA that the 3x source delivers
    assert figures.supply_current(-276e-6, 120e-6) == pytest.approx(156e-6, rel=1e-12)


def test_supply_current_sign():
    # a swapped probe sign would give 396 uA
    assert figures.supply_current(-276e-6, 120e-6) < 200e-6


def test_ratio_errors_known_currents():
    core = 40e-6
    outputs = {"1x": 40.4e-6, "2x": 79.2e-6, "half": 20e-6, "3x": 120e-6}
    errors, worst = figures.ratio_errors(outputs, core)
    assert errors["1x"] == pytest.approx(1.0, abs=1e-9)
    assert errors["2x"] == pytest.approx(-1.0, abs=1e-9)
    assert errors["half"] == pytest.approx(0.0, abs=1e-9)
    assert errors["3x"] == pytest.approx(0.0, abs=1e-9)
    assert abs(worst) == pytest.approx(1.0, abs=1e-9)


def test_ratio_errors_worst_in_both_orders():
    # +3 against -2.5, then -3 against +2.5
    core = 40e-6
    first = {"1x": 41.2e-6, "2x": 78.0e-6, "half": 20e-6, "3x": 120e-6}
    second = {"1x": 38.8e-6, "2x": 82.0e-6, "half": 20e-6, "3x": 120e-6}
    assert figures.ratio_errors(first, core)[1] == pytest.approx(3.0, abs=1e-9)
    assert figures.ratio_errors(second, core)[1] == pytest.approx(-3.0, abs=1e-9)


def test_ratio_errors_need_every_output():
    with pytest.raises(ValueError):
        figures.ratio_errors({"1x": 40e-6}, 40e-6)


def test_peak_ratio_of_overshoot():
    # 40 uA final, 118 uA peak
    wave = [0, 118e-6, 60e-6, 41e-6, 40e-6]
    assert figures.peak_ratio(wave) == pytest.approx(2.95, rel=1e-12)


def test_peak_ratio_without_overshoot_is_one():
    assert figures.peak_ratio([0, 20e-6, 40e-6]) == pytest.approx(1.0)


def test_peak_ratio_rejects_dead_output():
    with pytest.raises(ValueError):
        figures.peak_ratio([0, 1e-9, 2e-9])


def test_largest_peak_ratio_in_both_orders():
    # 2.5x against 1.5x, either way round
    high = [0, 100e-6, 40e-6]
    low = [0, 30e-6, 20e-6]
    assert figures.largest_peak_ratio([high, low]) == pytest.approx(2.5, rel=1e-12)
    assert figures.largest_peak_ratio([low, high]) == pytest.approx(2.5, rel=1e-12)


def test_largest_peak_ratio_rejects_one_dead_output():
    with pytest.raises(ValueError):
        figures.largest_peak_ratio([[0, 100e-6, 40e-6], [0, 1e-9, 2e-9]])


def test_largest_peak_ratio_needs_outputs():
    with pytest.raises(ValueError):
        figures.largest_peak_ratio([])
