"""Fits of the sevmir behavioural model (model/sevmir.va) to block simulations."""

import numpy as np

T_NOM = 27.0
VDD_NOM = 1.8

# Search grids of the nonlinear parameters; the others are solved exactly for each point.
KVDD_GRID = np.linspace(-0.5, 0.5, 2001)
VK_GRID = np.linspace(0.02, 0.6, 117)
M_GRID = np.linspace(1.0, 16.0, 61)


class ModelFitError(Exception):
    pass


def _arrays(n_min, **named):
    """Return the named inputs as float arrays of one length, at least n_min long."""
    arrays = {}
    length = None
    for name, value in named.items():
        try:
            array = np.asarray(value, dtype=float).ravel()
        except (TypeError, ValueError) as error:
            raise ModelFitError(f"{name}: not a list of numbers ({error})") from None
        if not np.all(np.isfinite(array)):
            raise ModelFitError(f"{name}: holds a value that is not finite")
        if length is None:
            length = array.size
        elif array.size != length:
            raise ModelFitError(f"{name}: {array.size} values where the others have {length}")
        arrays[name] = array
    if length is None or length < n_min:
        raise ModelFitError(f"{length or 0} points, at least {n_min} needed")
    return arrays


def core_model(p, temp, vdd):
    dt = np.asarray(temp, dtype=float) - T_NOM
    return (p["i0"] * (1 + p["tc1"] * dt + p["tc2"] * dt * dt)
            * (1 + p["kvdd"] * (np.asarray(vdd, dtype=float) - VDD_NOM)))


def fit_core(temp, vdd, current):
    """Fit i0, tc1, tc2 and kvdd to core currents at several temperatures and supplies."""
    a = _arrays(4, temp=temp, vdd=vdd, current=current)
    if np.unique(a["temp"]).size < 3:
        raise ModelFitError("the core fit needs at least three temperatures")
    if np.unique(a["vdd"]).size < 2:
        raise ModelFitError("the core fit needs at least two supplies")
    if not np.all(a["current"] > 0):
        raise ModelFitError("core current must be positive")
    dt = a["temp"] - T_NOM
    dv = a["vdd"] - VDD_NOM
    scale = np.max(a["current"])
    y = a["current"] / scale
    basis = np.column_stack([np.ones_like(dt), dt, dt * dt])
    w = 1 / y

    def best_of(grid):
        # For each kvdd, I / (1 + kvdd dV) is a quadratic in dT: solve it, keep the least
        # residual in relative terms.
        best = None
        for kvdd in grid:
            supply = 1 + kvdd * dv
            coef, *_ = np.linalg.lstsq(basis * (supply * w)[:, None], y * w, rcond=None)
            residual = np.sum(((basis @ coef) * supply - y) ** 2 * w * w)
            if best is None or residual < best[0]:
                best = (residual, kvdd, coef)
        return best

    _, kvdd, _ = best_of(KVDD_GRID)
    step = KVDD_GRID[1] - KVDD_GRID[0]
    _, kvdd, (c0, c1, c2) = best_of(np.linspace(kvdd - step, kvdd + step, 201))
    if c0 <= 0:
        raise ModelFitError("the fitted core current at 27 C is not positive")
    return {"i0": c0 * scale, "tc1": c1 / c0, "tc2": c2 / c0, "kvdd": kvdd}


def knee(v, vk, m):
    x = np.asarray(v, dtype=float) / vk
    return x / (1 + np.abs(x) ** m) ** (1 / m)


def output_model(p, v, core, nk, vref):
    v = np.asarray(v, dtype=float)
    return knee(v, p["vk"], p["m"]) * (nk * np.asarray(core) * (1 + p["dk"]) + (v - vref) / p["rout"])


def fit_output(v, current, core, nk, vref, compliance):
    """Fit dk, vk, m and rout of one output.

    v, current and core are one value per point: the output's voltage (a sink's, or
    the source's drop below VDD), its current, and the core current of the model at
    that point's temperature and supply. Each point is weighed by its nominal current.
    dk and rout are solved from the points at or above the compliance voltage, where
    the knee is near 1, and vk and m from all points with dk and rout held; the two
    steps are repeated so that each sees the other's result.
    """
    a = _arrays(8, v=v, current=current, core=core)
    if not np.all(a["core"] > 0):
        raise ModelFitError("core current must be positive")
    if nk <= 0:
        raise ModelFitError("the nominal ratio must be positive")
    inside = a["v"] >= compliance
    if np.unique(a["v"][inside]).size < 2:
        raise ModelFitError("at least two output voltages at or above the compliance voltage needed")
    nominal = nk * a["core"]
    w = 1 / nominal
    vk, m = VK_GRID[0], M_GRID[-1]
    for _ in range(4):
        # dk and g, linear: current = k nominal + dk (k nominal) + g k (v - vref)
        k = knee(a["v"][inside], vk, m)
        n = nominal[inside]
        basis = np.column_stack([k * n, k * (a["v"][inside] - vref)]) * w[inside, None]
        target = (a["current"][inside] - k * n) * w[inside]
        (dk, g), *_ = np.linalg.lstsq(basis, target, rcond=None)
        # vk and m on the whole range, searched on their grids
        level = nominal * (1 + dk) + g * (a["v"] - vref)
        x = a["v"][None, None, :] / VK_GRID[:, None, None]
        m_grid = M_GRID[None, :, None]
        k_all = x / (1 + np.abs(x) ** m_grid) ** (1 / m_grid)
        residual = np.sum(((k_all * level - a["current"]) * w) ** 2, axis=2)
        i, j = np.unravel_index(np.argmin(residual), residual.shape)
        vk, m = VK_GRID[i], M_GRID[j]
    if g <= 0:
        raise ModelFitError(f"the fitted output conductance is not positive ({g:.3g} S)")
    return {"dk": float(dk), "vk": float(vk), "m": float(m), "rout": float(1 / g)}


def fit_linear(temp, vdd, value):
    """Fit a + b dT + c (VDD - 1.8 V) to a voltage at several temperatures and supplies."""
    a = _arrays(3, temp=temp, vdd=vdd, value=value)
    if np.unique(a["temp"]).size < 2 or np.unique(a["vdd"]).size < 2:
        raise ModelFitError("a linear fit needs at least two temperatures and two supplies")
    basis = np.column_stack([np.ones_like(a["temp"]), a["temp"] - T_NOM, a["vdd"] - VDD_NOM])
    coef, *_ = np.linalg.lstsq(basis, a["value"], rcond=None)
    return tuple(float(c) for c in coef)


def fit_ratio(core, current):
    """Least-squares k of current = k core, for a supply current against the core's."""
    a = _arrays(1, core=core, current=current)
    if not np.all(a["core"] > 0):
        raise ModelFitError("core current must be positive")
    return float(np.sum(a["core"] * a["current"]) / np.sum(a["core"] ** 2))
