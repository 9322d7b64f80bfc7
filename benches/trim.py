"""Trim search of sevmir_trim at one corner and seed, and its check at the temperature and supply ends."""

import os
import sys
from pathlib import Path

# One BLAS thread: numpy's start-up on every core costs more than this whole search.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from sevmir_meas import figures, ngspice, settle  # noqa: E402

TARGET = 40e-6
MID_CODE = 32
LAST_CODE = 63
# The diode is three 50/1 fingers (75 LSBs' worth) and the bits, so the output goes as 1/(75 + code).
DAC_OFFSET = 75
LEAST_OUTPUT = 5e-6

TRIM_TEMP, TRIM_VDD = 27.0, 1.8
END_TEMPS = (-40.0, 125.0)
END_SUPPLIES = (1.62, 1.98)

# timing (s): a 10 us ramp and 50 us to settle, then 25 us at each later code or supply
T_RAMP = 10e-6
T_FIRST = 60e-6
T_STEP = 25e-6
T_EDGE = 10e-9
T_SUPPLY_EDGE = 1e-6

# Every run uses this one netlist, so that a seed draws the same mismatch in each of them.
# Only the temperature and the PWL values change.
DECK = """sevmir_trim trim search, {what}
.include {header}
.include {netlist}
.include {root}/spice/sevmir_trim.spice
.include {root}/benches/loads.spice
.temp {temp}
vdd vdd 0 pwl({supply})
vddl vddl 0 pwl({supply})
vcmn vcmn 0 pwl(0 0 {ramp} 1.25)
vcasn low 0 0.2
vcasp high 0 pwl({high})
vpd pdin 0 0
rpd pdin pd 5k
{bits}
xdut vdd 0 pd snk1 snk2 snkh src3 vcn vcp t0 t1 t2 t3 t4 t5 sevmir_trim
vp1 t1x snk1 0
vp2 t2x snk2 0
vph thx snkh 0
vp3 src3 t3x 0
xl1 t1x vddl vcmn sevmir_pairn w=20
xl2 t2x vddl vcmn sevmir_pairn w=40
xlh thx vddl vcmn sevmir_pairn w=10
xl3 t3x 0 sevmir_pairp w=100
xcn vcn vddl low sevmir_cascn
xcp vcp vddl high sevmir_cascp
.options method=gear
.tran 0.2u {end} 0 0.2u
.control
set num_threads=1
save i(vp1) i(vp3) i(vdd)
run
write run.raw i(vp1) i(vp3) i(vdd)
.endc
.end
"""


class BenchError(Exception):
    pass


def pwl(points):
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def steps(values, start, edge=T_EDGE):
    """PWL points that hold values[0] from start and step to each next value every T_STEP."""
    points = [(start, values[0])]
    for index, value in enumerate(values[1:]):
        when = T_FIRST + index * T_STEP
        points += [(when, values[index]), (when + edge, value)]
    return points


def bit_sources(codes):
    """Each bit as a 0/1 waveform times VDD, so that it keeps CMOS levels through the ramp and steps."""
    lines = []
    for bit in range(6):
        levels = [float((code >> bit) & 1) for code in codes]
        lines.append(f"vc{bit} c{bit} 0 pwl({pwl(steps(levels, 0.0))})")
        lines.append(f"b{bit} t{bit} 0 v = v(vdd) * v(c{bit})")
    return "\n".join(lines)


def simulate(folder, what, temp, codes, supplies, header, netlist):
    """One transient that powers up at codes[0] and supplies[0], then steps both every T_STEP.

    Returns ISNK1X and the supply current less the outputs at the end of each step, and the
    largest drift of ISNK1X over the 2 us before each reading.
    """
    ramp = [(0.0, 0.0)] + steps(supplies, T_RAMP, T_SUPPLY_EDGE)
    high = [(0.0, 0.0)] + steps([v - 0.2 for v in supplies], T_RAMP, T_SUPPLY_EDGE)
    readings = [T_FIRST + index * T_STEP for index in range(len(codes))]
    deck = DECK.format(what=what, header=header, netlist=netlist, root=ROOT, temp=temp,
                       ramp=T_RAMP, supply=pwl(ramp), high=pwl(high), bits=bit_sources(codes),
                       end=readings[-1])
    try:
        plot = ngspice.run_transient(folder, deck, readings[-1], what)
    except ngspice.RunError as error:
        raise BenchError(str(error)) from None
    time = plot.vector("time").real
    # The probe carries ISNK1X from its load into the macro.
    current = plot.vector("i(vp1)").real

    supply = figures.supply_current(plot.vector("i(vdd)").real, plot.vector("i(vp3)").real)

    values = [float(np.interp(reading, time, current)) for reading in readings]
    supplies = [float(np.interp(reading, time, supply)) for reading in readings]
    drift = max(settle.drift_before(time, [current], reading) for reading in readings)
    if min(values) < LEAST_OUTPUT:
        raise BenchError(f"{what}: ISNK1X is {min(values) * 1e6:.3g} uA, the macro did not start")
    return values, supplies, drift


def law_code(current, code):
    """The code that brings ISNK1X to the target, from the DAC's law I = K / (DAC_OFFSET + code)."""
    return current * (DAC_OFFSET + code) / TARGET - DAC_OFFSET


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        out = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"trim bench: signoff's environment is missing {error}", file=sys.stderr)
        return 2

    runs = 0
    try:
        # one power-up at the mid code, and the code from the DAC's law
        (mid,), _, drift = simulate(out / "mid", "mid code at 27 C", TRIM_TEMP, [MID_CODE],
                                    [TRIM_VDD], header, netlist)
        runs += 1
        exact = law_code(mid, MID_CODE)
        guess = int(np.clip(np.rint(exact), 1, LAST_CODE - 1))

        # that code and its two neighbours in one transient; the one nearest the target is kept
        neighbours = [guess - 1, guess, guess + 1]
        values, supplies, step_drift = simulate(out / "neighbours", "codes at 27 C", TRIM_TEMP,
                                                neighbours, [TRIM_VDD] * 3, header, netlist)
        runs += 1
        drift = max(drift, step_drift)
        best = int(np.argmin([abs(value - TARGET) for value in values]))
        code, trimmed, supply = neighbours[best], values[best], supplies[best]
        lsb = (values[0] - values[2]) / 2 / values[1]

        # the ends, each powered up at the low supply and stepped to the high one
        readings = [trimmed]
        for temp in END_TEMPS:
            values, _, step_drift = simulate(out / f"end_{temp:g}C", f"code {code} at {temp:g} C",
                                             temp, [code, code], list(END_SUPPLIES), header, netlist)
            runs += 1
            drift = max(drift, step_drift)
            readings += values
    except BenchError as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1

    worst = max(readings, key=lambda value: abs(value - TARGET))
    # A target beyond the DAC's range leaves the search at an end code, with no spare.
    print(f"code = {code}")
    print(f"code_law = {exact:.4g}")
    print(f"spare_codes = {min(code, LAST_CODE - code)}")
    print(f"i_trim_ua = {trimmed * 1e6:.6g}")
    print(f"trim_err_pct = {(trimmed / TARGET - 1) * 100:.6g}")
    print(f"i_worst_ua = {worst * 1e6:.6g}")
    print(f"dev_worst_pct = {(worst / TARGET - 1) * 100:.6g}")
    print(f"i_low_ua = {min(readings) * 1e6:.6g}")
    print(f"i_high_ua = {max(readings) * 1e6:.6g}")
    print(f"lsb_pct = {lsb * 100:.6g}")
    # each end against the trimmed current, cold then hot, each at the low and the high supply
    ends = [(temp, level) for temp in END_TEMPS for level in END_SUPPLIES]
    for (temp, level), value in zip(ends, readings[1:]):
        side = "cold" if temp < TRIM_TEMP else "hot"
        print(f"dev_{side}_{level * 100:.0f}_pct = {(value / trimmed - 1) * 100:.6g}")
    print(f"i_supply_ua = {supply * 1e6:.6g}")
    print(f"drift_pct = {drift:.6g}")
    print(f"runs = {runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
