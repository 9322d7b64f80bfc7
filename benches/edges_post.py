"""Ratio errors of ISNK1X and ISRC3X at their compliance edges, at the end of the edges bench."""

import os
import sys
from pathlib import Path

# One BLAS thread: numpy's start-up on every core costs more than this whole script.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sevmir_meas import compliance, figures, rawfile, settle  # noqa: E402


def main():
    plot = rawfile.read_one(Path(os.environ["SIGNOFF_DIR"]) / "edges.raw")

    def last(name):
        return plot.vector(name).real[-1]

    # With the whole macro extracted, signoff names the core's node xdut.xcore_vr.
    vr = "v(xdut.xcore.vr)" if "v(xdut.xcore.vr)" in plot else "v(xdut.xcore_vr)"

    core = figures.core_current(last(vr), last("v(rep)"))
    # Both held sources carry the output current against their own sign.
    errors = {
        "1x": float(compliance.ratio_error_pct(-last("i(vs1)"), core, figures.RATIOS["1x"])),
        "3x": float(compliance.ratio_error_pct(-last("i(vs3)"), core, figures.RATIOS["3x"])),
    }
    print(f"i_core_ua = {core * 1e6:.6g}")
    for name, error in errors.items():
        print(f"err_{name}_pct = {error:.6g}")
    print(f"err_worst_pct = {compliance.worst_signed(list(errors.values())):.6g}")

    # largest change of either output over the last 2 us
    waves = [plot.vector(name).real for name in ("i(vs1)", "i(vs3)")]
    print(f"drift_pct = {settle.largest_drift_pct(plot.vector('time').real, waves):.6g}")


if __name__ == "__main__":
    main()
