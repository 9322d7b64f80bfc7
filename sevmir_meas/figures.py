"""Core current, supply current and ratio errors from the benches' probes."""

import numpy as np

from . import compliance

REPLICA_CURRENT = 100e-6
REPLICA_STRINGS = 10

# output name and its ratio to the core current
RATIOS = {"1x": 1.0, "2x": 2.0, "half": 0.5, "3x": 3.0}


def core_current(v_resistor, v_replica, current=REPLICA_CURRENT, strings=REPLICA_STRINGS):
    """Core current from the core resistor's top node and the bench replica.

    The replica is `strings` copies of the core resistor in parallel, driven by
    `current`, so one string is strings * v_replica / current.
    """
    v_resistor = np.asarray(v_resistor, dtype=float)
    v_replica = np.asarray(v_replica, dtype=float)
    if not current > 0 or not strings > 0:
        raise ValueError("replica current and string count must be positive")
    if not np.all(v_replica > 0):
        raise ValueError("replica voltage must be positive")
    return v_resistor * current / (strings * v_replica)


def supply_current(i_vdd_branch, i_source):
    """Macro supply current less the current that ISRC3X delivers.

    i_vdd_branch is ngspice's branch current of the VDD source, which is
    negative while the source delivers current. i_source is the ISRC3X probe,
    positive out of the macro.
    """
    return -np.asarray(i_vdd_branch, dtype=float) - np.asarray(i_source, dtype=float)


def ratio_errors(outputs, core):
    """Ratio error in percent of each output, and the worst of them with its sign.

    outputs maps the names of RATIOS to output currents.
    """
    if set(outputs) != set(RATIOS):
        raise ValueError(f"outputs must be exactly {sorted(RATIOS)}, got {sorted(outputs)}")
    errors = {name: float(compliance.ratio_error_pct(outputs[name], core, RATIOS[name])) for name in RATIOS}
    return errors, compliance.worst_signed(list(errors.values()))


def peak_ratio(current, least_final=1e-6):
    """Largest value of an output current over its last value, the final current.

    An output that ends under least_final never started, and raises ValueError
    rather than give a meaningless ratio.
    """
    current = np.asarray(current, dtype=float).ravel()
    if current.size < 2 or not np.all(np.isfinite(current)):
        raise ValueError("an output waveform needs at least 2 finite points")
    final = current[-1]
    if final < least_final:
        raise ValueError(f"final current {final:g} A is under {least_final:g} A")
    return float(current.max() / final)


def largest_peak_ratio(currents, least_final=1e-6):
    """Largest peak_ratio of several output waveforms.

    Any output that never started raises ValueError, so a dead output gives no figure.
    """
    if not currents:
        raise ValueError("no output waveforms")
    return max(peak_ratio(current, least_final) for current in currents)
