"""Figures of the trim load bench: ISNK1X after each code loaded through the trim register."""

import os
import sys
from pathlib import Path

# One BLAS thread: numpy's start-up on every core costs more than this whole script.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sevmir_meas import rawfile, settle  # noqa: E402

# the deck's readings, each at the end of its code's slot
CODES = (0, 32, 63)
READINGS = (60e-6, 85e-6, 110e-6)
WIDTH = 6

# A buffer's output is a clean bit within 1% of VDD of a rail.
LEVEL_TOLERANCE = 0.01


def fail(message):
    print(f"trim load: {message}", file=sys.stderr)
    sys.exit(1)


def loaded_code(plot, time, when):
    """The code on TRIM0 to TRIM5 at a reading, or None where a pin is not near a rail."""
    supply = float(np.interp(when, time, plot.vector("v(vdd)").real))
    code = 0
    for bit in range(WIDTH):
        level = float(np.interp(when, time, plot.vector(f"v(t{bit})").real)) / supply
        if min(abs(level), abs(level - 1)) > LEVEL_TOLERANCE:
            return None
        code += round(level) << bit
    return code


def main():
    try:
        plot = rawfile.read_one(Path(os.environ["SIGNOFF_DIR"]) / "trim_load.raw")
    except rawfile.RawFileError as error:
        fail(error)
    time = plot.vector("time").real
    current = plot.vector("i(vp1)").real
    static = plot.vector("i(vr1)").real
    if time[-1] < READINGS[-1] * (1 - 1e-6):
        fail(f"the run ends at {time[-1] * 1e6:.4g} us")

    # A register that never ran or never loaded leaves the pins at one code, so each code is checked.
    for code, reading in zip(CODES, READINGS):
        seen = loaded_code(plot, time, reading)
        if seen != code:
            fail(f"code {code} expected at {reading * 1e6:g} us, the pins give {seen}")
    low, mid, high = [float(np.interp(reading, time, current)) for reading in READINGS]
    drift = max(settle.drift_before(time, [current], reading) for reading in READINGS)
    reference = float(np.interp(READINGS[1], time, static))

    print(f"i_code0_ua = {low * 1e6:.6g}")
    print(f"i_code32_ua = {mid * 1e6:.6g}")
    print(f"i_code63_ua = {high * 1e6:.6g}")
    print(f"i_static32_ua = {reference * 1e6:.6g}")
    print(f"err_mid_pct = {(mid / reference - 1) * 100:.6g}")
    print(f"order_ua = {min(low - mid, mid - high) * 1e6:.6g}")
    print(f"drift_pct = {drift:.6g}")


if __name__ == "__main__":
    main()
