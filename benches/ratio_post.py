"""Worst signed ratio error of each output over its compliance window.

With --against 1x the errors are taken against the same macro's ISNK1X on its load, as for the
trimmed variant, whose outputs no longer follow the core current."""

import argparse
import os
import sys
from pathlib import Path

# One BLAS thread: numpy's start-up on every core costs more than this whole script.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sevmir_meas import compliance, figures, rawfile, settle  # noqa: E402

SWEEP_START = 50e-6
HEADROOM = 0.45

# figure, macro instance, output node, probe, ratio, sink or source
OUTPUTS = [
    ("err_1x_pct", "xdut1", "a1", "vp1", 1.0, "sink"),
    ("err_2x_pct", "xdut2", "b2", "vp2", 2.0, "sink"),
    ("err_half_pct", "xdut3", "ch", "vph", 0.5, "sink"),
    ("err_3x_pct", "xdut4", "d3", "vp3", 3.0, "source"),
]

# ISNK1X probe of each swept macro in the trimmed variant's bench
ONE_X_PROBES = {"xdut2": "vp1b", "xdut3": "vp1c", "xdut4": "vp1d"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--against", choices=["core", "1x"], default="core")
    against = parser.parse_args().against
    plot = rawfile.read_one(Path(os.environ["SIGNOFF_DIR"]) / "ratio.raw")
    time = plot.vector("time").real
    sweep = time >= SWEEP_START
    vdd = plot.vector("v(vdd)").real[-1]

    def reference(macro):
        if against == "1x":
            return plot.vector(f"i({ONE_X_PROBES[macro]})").real
        return figures.core_current(plot.vector(f"v({macro}.xcore.vr)").real, plot.vector("v(rep)").real)

    outputs = [row for row in OUTPUTS if against == "core" or row[1] in ONE_X_PROBES]
    for figure, macro, node, probe, ratio, kind in outputs:
        current = plot.vector(f"i({probe})").real
        error = compliance.ratio_error_pct(current[sweep], reference(macro)[sweep], ratio)
        low, high = (HEADROOM, vdd) if kind == "sink" else (0.0, vdd - HEADROOM)
        worst = compliance.window_worst(plot.vector(f"v({node})").real[sweep], error, low, high)
        print(f"{figure} = {worst:.6g}")

    # largest change of any output over the 2 us before the sweeps start
    probes = [probe for _, _, _, probe, _, _ in outputs]
    if against == "1x":
        probes += [ONE_X_PROBES[macro] for _, macro, _, _, _, _ in outputs]
    waves = [plot.vector(f"i({probe})").real for probe in probes]
    print(f"drift_pct = {settle.drift_before(time, waves, SWEEP_START):.6g}")


if __name__ == "__main__":
    main()
