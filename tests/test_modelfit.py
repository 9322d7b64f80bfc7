import numpy as np
import pytest

from sevmir_meas import modelfit

# Synthetic parameters near the macro's, with a clear sign on each.
CORE = {"i0": 40e-6, "tc1": 2.9e-3, "tc2": -1.4e-6, "kvdd": 2.5e-3}
TEMPS = np.repeat([-40.0, 27.0, 125.0], 3)
SUPPLIES = np.tile([1.62, 1.8, 1.98], 3)


def core_data(p=CORE):
    return modelfit.core_model(p, TEMPS, SUPPLIES)


def test_core_fit_recovers_parameters():
    p = modelfit.fit_core(TEMPS, SUPPLIES, core_data())
    assert p["i0"] == pytest.approx(CORE["i0"], rel=1e-6)
    assert p["tc1"] == pytest.approx(CORE["tc1"], rel=1e-3)
    assert p["tc2"] == pytest.approx(CORE["tc2"], rel=1e-2)
    assert p["kvdd"] == pytest.approx(CORE["kvdd"], rel=1e-2)


def test_core_fit_follows_sign_of_supply_term():
    flipped = dict(CORE, kvdd=-CORE["kvdd"])
    p = modelfit.fit_core(TEMPS, SUPPLIES, core_data(flipped))
    assert p["kvdd"] == pytest.approx(-CORE["kvdd"], rel=1e-2)


def test_core_fit_sees_doubled_current():
    p = modelfit.fit_core(TEMPS, SUPPLIES, 2 * core_data())
    assert p["i0"] == pytest.approx(80e-6, rel=1e-6)


def output_data(nk, dk, vk, m, rout, vref=0.9):
    v, core = [], []
    for temp, vdd in zip(TEMPS, SUPPLIES):
        grid = np.arange(0.05, vdd - 1e-9, 0.05)
        v.append(grid)
        core.append(np.full(grid.size, modelfit.core_model(CORE, temp, vdd)))
    v, core = np.concatenate(v), np.concatenate(core)
    p = {"dk": dk, "vk": vk, "m": m, "rout": rout}
    return v, modelfit.output_model(p, v, core, nk, vref), core


@pytest.mark.parametrize("nk, dk", [(1.0, 0.004), (2.0, -0.25), (0.5, 0.02), (3.0, -0.001)])
def test_output_fit_recovers_parameters(nk, dk):
    v, current, core = output_data(nk, dk, vk=0.065, m=3.0, rout=10e6 / nk)
    p = modelfit.fit_output(v, current, core, nk, 0.9, 0.45)
    assert p["dk"] == pytest.approx(dk, abs=1e-4)
    assert p["rout"] == pytest.approx(10e6 / nk, rel=0.02)
    assert p["vk"] == pytest.approx(0.065, abs=0.006)
    assert p["m"] == pytest.approx(3.0, abs=0.3)


def test_output_fit_sees_wrong_ratio():
    # an output built of three units where four were meant reads as dk = -25%
    v, current, core = output_data(2.0, 0.0, vk=0.065, m=3.0, rout=5e6)
    p = modelfit.fit_output(v, 0.75 * current, core, 2.0, 0.9, 0.45)
    assert p["dk"] == pytest.approx(-0.25, abs=1e-3)


def test_output_fit_rejects_falling_current():
    v, current, core = output_data(1.0, 0.0, vk=0.065, m=3.0, rout=10e6)
    falling = current - 2 * (v - 0.9) / 10e6
    with pytest.raises(modelfit.ModelFitError):
        modelfit.fit_output(v, falling, core, 1.0, 0.9, 0.45)


def test_linear_fit_recovers_slopes():
    value = 0.82 + 0.2e-3 * (TEMPS - 27) - 0.016 * (SUPPLIES - 1.8)
    a, b, c = modelfit.fit_linear(TEMPS, SUPPLIES, value)
    assert (a, b, c) == pytest.approx((0.82, 0.2e-3, -0.016), rel=1e-6)


def test_ratio_fit():
    core = core_data()
    assert modelfit.fit_ratio(core, 4.05 * core) == pytest.approx(4.05, rel=1e-9)


@pytest.mark.parametrize("bad", [
    {"current": []},                                   # missing
    {"current": core_data()[:5]},                      # lengths differ
    {"current": np.append(core_data()[:8], np.nan)},   # not finite
    {"current": ["40u"] * 9},                          # garbled
    {"current": -core_data()},                         # dead core
    {"temp": np.full(9, 27.0)},                        # one temperature
])
def test_core_fit_rejects_bad_input(bad):
    args = {"temp": TEMPS, "vdd": SUPPLIES, "current": core_data()}
    args.update(bad)
    with pytest.raises(modelfit.ModelFitError):
        modelfit.fit_core(**args)


def test_output_fit_rejects_bad_input():
    v, current, core = output_data(1.0, 0.0, vk=0.065, m=3.0, rout=10e6)
    with pytest.raises(modelfit.ModelFitError):
        modelfit.fit_output(v, current[:-1], core, 1.0, 0.9, 0.45)
    with pytest.raises(modelfit.ModelFitError):
        modelfit.fit_output(v[v < 0.4], current[v < 0.4], core[v < 0.4], 1.0, 0.9, 0.45)
    with pytest.raises(modelfit.ModelFitError):
        modelfit.fit_output(v, np.where(v > 1, np.inf, current), core, 1.0, 0.9, 0.45)
