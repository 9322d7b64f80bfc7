"""Settling time of the core, ISNK1X and the outputs, and the outputs' peak, after power-up or power-down release."""

import argparse
import os
import re
import sys
from pathlib import Path

# One BLAS thread: numpy's start-up on every core costs more than this whole script.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sevmir_meas import figures, rawfile, settle  # noqa: E402

RELEASE = 80e-6
LEAKAGE_LIMIT = 1e-6
LEAKAGE_WINDOW = (70e-6, 80e-6)
PROBES = ("vp1", "vp2", "vph", "vp3")
OUTPUT_DEAD = 1e-6
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg]?)", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE[match[2]]


def core_current(plot):
    return figures.core_current(plot.vector("v(xdut.xcore.vr)").real, plot.vector("v(rep)").real)


def print_outputs(plot, time, event, window):
    """Print the largest output's peak over its final current, within the window, and the
    time from the event until ISNK1X, and then the last output, is within 90% of its final current."""
    # A macro that never started has no peak, and its settling time fails its own row.
    waves = {probe: plot.vector(f"i({probe})").real for probe in PROBES}
    try:
        print(f"peak_ratio = {figures.largest_peak_ratio([wave[window] for wave in waves.values()]):.6g}")
    except ValueError as error:
        print(f"no peak_ratio: {error}", file=sys.stderr)
    times = {probe: settle.settling_time(time, wave, event, dead_below=OUTPUT_DEAD) for probe, wave in waves.items()}
    print(f"t_1x_us = {times['vp1'] * 1e6:.6g}")
    print(f"t_outputs_us = {max(times.values()) * 1e6:.6g}")


def powerup(folder):
    plot = rawfile.read_one(folder / "powerup.raw")
    time = plot.vector("time").real
    vdd = plot.vector("v(vdd)").real[-1]
    tramp = spice_number(os.environ["SIGNOFF_TRAMP"])
    crossing = settle.crossing_time(tramp, vdd)
    print_outputs(plot, time, crossing, slice(None))
    return settle.settling_time(time, core_current(plot), crossing)


def pdrelease(folder):
    plot = rawfile.read_one(folder / "pdrelease.raw")
    time = plot.vector("time").real
    current = core_current(plot)

    # A power-down that leaves anything running fails with the run length.
    held = (time >= LEAKAGE_WINDOW[0]) & (time <= LEAKAGE_WINDOW[1])
    supply = figures.supply_current(plot.vector("i(vdd)").real, plot.vector("i(vp3)").real)
    outputs = [plot.vector(f"i({probe})").real[held] for probe in PROBES]
    leaks = {"core": current[held], "supply": supply[held]}
    for name, values in leaks.items():
        print(f"pd_{name}_leak_ua = {np.abs(values).max() * 1e6:.6g}")
    print(f"pd_output_leak_ua = {max(np.abs(values).max() for values in outputs) * 1e6:.6g}")
    if not settle.all_below([current[held], supply[held], *outputs], LEAKAGE_LIMIT):
        return float(time[-1] - time[0])
    print_outputs(plot, time, RELEASE, time >= RELEASE)
    return settle.settling_time(time, current, RELEASE)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("event", choices=["powerup", "pdrelease"])
    event = parser.parse_args().event
    folder = Path(os.environ["SIGNOFF_DIR"])
    seconds = powerup(folder) if event == "powerup" else pdrelease(folder)
    print(f"t_settle_us = {seconds * 1e6:.6g}")


if __name__ == "__main__":
    main()
