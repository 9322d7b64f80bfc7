"""Figures of the function bench, or of a deck run like it, taken at the end of the run.

The first argument names the raw file (function.raw when it is left out). With --against 1x the
ratio errors are taken against ISNK1X, as for the trimmed variant, whose outputs no longer
follow the core current."""

import argparse
import os
import sys
from pathlib import Path

# One BLAS thread: numpy's start-up on every core costs more than this whole script.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sevmir_meas import figures, rawfile, settle  # noqa: E402

PROBES = {"1x": "vp1", "2x": "vp2", "half": "vph", "3x": "vp3"}
NODES = {"vbn_v": "v(xdut.vbn)", "vbp_v": "v(xdut.vbp)", "vcn_v": "v(vcn)", "vcp_v": "v(vcp)", "vcm_v": "v(xdut.vcm)"}
# The variant's bank takes VBPT in place of VBP.
TRIM_NODES = {**{name: node for name, node in NODES.items() if name != "vbp_v"}, "vbpt_v": "v(xdut.vbpt)"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", nargs="?", default="function")
    parser.add_argument("--against", choices=["core", "1x"], default="core")
    args = parser.parse_args()
    plot = rawfile.read_one(Path(os.environ["SIGNOFF_DIR"]) / f"{args.raw}.raw")

    def last(name):
        return plot.vector(name).real[-1]

    # With the whole macro extracted, signoff names the core's node xdut.xcore_vr.
    vr = "v(xdut.xcore.vr)" if "v(xdut.xcore.vr)" in plot else "v(xdut.xcore_vr)"

    core = figures.core_current(last(vr), last("v(rep)"))
    outputs = {name: last(f"i({probe})") for name, probe in PROBES.items()}
    reference = core if args.against == "core" else outputs["1x"]
    errors, worst = figures.ratio_errors(outputs, reference)
    supply = figures.supply_current(last("i(vdd)"), outputs["3x"])

    print(f"i_core_ua = {core * 1e6:.6g}")
    print(f"i_1x_ua = {outputs['1x'] * 1e6:.6g}")
    for name, error in errors.items():
        if args.against == "1x" and name == "1x":
            continue
        print(f"err_{name}_pct = {error:.6g}")
    print(f"err_worst_pct = {worst:.6g}")
    print(f"i_supply_ua = {supply * 1e6:.6g}")

    # largest change of any output over the last 2 us
    waves = [plot.vector(f"i({probe})").real for probe in PROBES.values()]
    print(f"drift_pct = {settle.largest_drift_pct(plot.vector('time').real, waves):.6g}")
    for figure, node in (NODES if args.against == "core" else TRIM_NODES).items():
        print(f"{figure} = {last(node):.6g}")


if __name__ == "__main__":
    main()
