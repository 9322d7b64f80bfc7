"""Model bench: fits model/sevmir.va to the macro at one corner and compares the two."""

import os
import sys
from pathlib import Path

# One BLAS thread: numpy's start-up on every core costs more than the fit.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from sevmir_meas import modelfit, ngspice, settle  # noqa: E402
from sevmir_meas.figures import core_current  # noqa: E402

# Nine fit runs, three temperatures by three supplies, and check runs between them. Each run
# starts the macro with every output at vref, sweeps each sink's voltage and the source's
# drop below VDD from 0 to VDD, and then asserts PD.
FIT_TEMPS = (-40.0, 27.0, 125.0)
FIT_SUPPLIES = (1.62, 1.8, 1.98)
CHECKS = ((70.0, 1.7), (-10.0, 1.9))
VREF = 0.9
# nominal multiples of the core current: ISNK1X, ISNK2X, ISNKH, ISRC3X
OUTPUTS = (("1x", "vs1", 1.0), ("2x", "vs2", 2.0), ("half", "vsh", 0.5), ("3x", "vs3", 3.0))
LEAST_CORE = 16e-6
COMPLIANCE = 0.45

# timing of each run (s): start-up with outputs at vref, sweep, back to vref, PD
# The outputs are read at vref at 50 us, once ISRC3X has settled through its gate filters.
T_HOLD = 50e-6
T_SWEEP = (60e-6, 260e-6)
T_PD = 270e-6
T_END = 310e-6

DECK = """sevmir model bench, {what} at {temp} C and {vdd} V
{head}
.temp {temp}
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vdd})
vcasn low 0 0.2
vcasp high 0 pwl(0 0 10u {vcasp})
vpd pdin 0 pwl(0 0 {t_pd} 0 {t_pd1} {vdd})
rpd pdin pd 5k
{dut}
* each sink's voltage, and the source's drop below VDD: vref, then 0 to VDD, then vref
vs1 snk1 0 {sweep}
vs2 snk2 0 {sweep}
vsh snkh 0 {sweep}
vs3 vdd src3 {sweep}
xcn vcn vddl low sevmir_cascn
xcp vcp vddl high sevmir_cascp
ib 0 rep 100u
xrep rep sevmir_rreplica
.options method=gear
.tran 0.1u {t_end} 0 0.5u
.control
set num_threads=1
{osdi}
save {saves}
run
write run.raw {saves}
.endc
.end
"""

TRANSISTOR_HEAD = """.include {header}
.include {netlist}
.include {root}/spice/sevmir.spice
.include {root}/benches/loads.spice
.include {root}/benches/wires.spice"""
TRANSISTOR_DUT = """xdut vdd 0 pd snk1 snk2 snkh src3 vcn vcp sevmir
xwires vdd 0 xdut.vbn xdut.vbp vcp vcn xdut.vcm pd xdut.pdb sevmir_wires"""
TRANSISTOR_SAVES = "v(xdut.xcore.vr) v(rep) i(vdd) i(vs1) i(vs2) i(vsh) i(vs3) v(vcn) v(vcp)"

MODEL_HEAD = """.include {header}
.include {root}/benches/loads.spice
.model sevmir_fit sevmir {params}"""
MODEL_DUT = "n1 vdd 0 pd snk1 snk2 snkh src3 vcn vcp sevmir_fit"
MODEL_SAVES = "i(vdd) i(vs1) i(vs2) i(vsh) i(vs3) v(vcn) v(vcp) v(rep)"


class BenchError(Exception):
    pass


def sweep(vdd):
    t0, t1 = T_SWEEP
    return (f"pwl(0 {VREF} {T_HOLD} {VREF} {T_HOLD + 5e-6} 0 {t0} 0 {t1} {vdd} "
            f"{t1 + 5e-6} {VREF})")


def run_folder(what, temp, vdd):
    return f"{what}_{temp:g}C_{vdd:g}V"


def simulate(folder, what, temp, vdd, head, dut, saves, osdi=""):
    deck = DECK.format(what=what, temp=temp, vdd=vdd, vcasp=round(vdd - 0.2, 4), head=head,
                       dut=dut, sweep=sweep(vdd), saves=saves, osdi=osdi,
                       t_pd=T_PD, t_pd1=T_PD + 1e-6, t_end=T_END)
    try:
        return ngspice.run_transient(folder, deck, T_END, f"{what} at {temp} C, {vdd} V")
    except ngspice.RunError as error:
        raise BenchError(str(error)) from None


def at(plot, name, t):
    return float(np.interp(t, plot.vector("time"), plot.vector(name)))


def output_current(plot, probe, t):
    # Every probe sits so that the output's current leaves its positive node.
    return -np.interp(t, plot.vector("time"), plot.vector(f"i({probe})"))


def sweep_times(vdd, volts):
    t0, t1 = T_SWEEP
    return t0 + (t1 - t0) * np.asarray(volts) / vdd


def grids(vdd):
    """Output voltages used by the fit, and the ones midway between them in the compliance range."""
    fit = np.arange(0.05, vdd - 1e-9, 0.05)
    check = fit[:-1] + 0.025
    return fit, check[check >= COMPLIANCE]


def figures_of(plot, temp, vdd, transistor):
    fit_v, check_v = grids(vdd)
    run = {"temp": temp, "vdd": vdd}
    if transistor:
        run["core"] = float(core_current(at(plot, "v(xdut.xcore.vr)", T_HOLD),
                                         at(plot, "v(rep)", T_HOLD)))
    run["supply"] = -at(plot, "i(vdd)", T_HOLD)
    run["vcn"] = at(plot, "v(vcn)", T_HOLD)
    run["vcp"] = vdd - at(plot, "v(vcp)", T_HOLD)
    run["leak"] = max(abs(float(output_current(plot, probe, T_END))) for _, probe, _ in OUTPUTS)
    run["drift"] = settle.drift_before(plot.vector("time").real,
                                       [plot.vector(f"i({probe})").real for _, probe, _ in OUTPUTS], T_HOLD)
    for name, probe, _ in OUTPUTS:
        run[f"hold_{name}"] = float(output_current(plot, probe, T_HOLD))
        run[f"fit_{name}"] = output_current(plot, probe, sweep_times(vdd, fit_v))
        run[f"check_{name}"] = output_current(plot, probe, sweep_times(vdd, check_v))
    run["fit_v"], run["check_v"] = fit_v, check_v
    return run


def param_card(p):
    return " ".join(f"{name}={value:.8g}" for name, value in p.items())


def fit(runs):
    fits = [r for r in runs if r["kind"] == "fit"]
    temp = [r["temp"] for r in fits]
    vdd = [r["vdd"] for r in fits]
    core = modelfit.fit_core(temp, vdd, [r["core"] for r in fits])
    p = dict(core)
    p["vref"] = VREF
    suffix = {"1x": "1", "2x": "2", "half": "h", "3x": "3"}
    for name, _, nk in OUTPUTS:
        v, i, c = [], [], []
        for r in fits:
            v.append(r["fit_v"])
            i.append(r[f"fit_{name}"])
            c.append(np.full(r["fit_v"].size, modelfit.core_model(core, r["temp"], r["vdd"])))
        out = modelfit.fit_output(np.concatenate(v), np.concatenate(i), np.concatenate(c),
                                  nk, VREF, COMPLIANCE)
        for key in ("dk", "vk", "m", "rout"):
            p[f"{key}{suffix[name]}"] = out[key]
    p["vcn0"], p["vcnt"], p["vcnv"] = modelfit.fit_linear(temp, vdd, [r["vcn"] for r in fits])
    p["vcp0"], p["vcpt"], p["vcpv"] = modelfit.fit_linear(temp, vdd, [r["vcp"] for r in fits])
    p["kq"] = modelfit.fit_ratio([modelfit.core_model(core, r["temp"], r["vdd"]) for r in fits],
                                 [r["supply"] for r in fits])
    # the largest output leakage with PD high, spread over the whole supply
    p["gleak"] = max(max(r["leak"] for r in fits) / max(vdd), 1e-15)
    return p


def main():
    # err_1x_pct is the largest ISNK1X error at points the fit did not use: voltages midway
    # between fitted ones from 0.45 V up, in every run, and the vref plateau of the check runs.
    # The ratio figures are the compiled model's own, against its ISNK1X, at the corner's
    # temperature and supply.
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        out = Path(os.environ["SIGNOFF_DIR"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model bench: signoff's environment is missing or wrong: {error}", file=sys.stderr)
        return 2
    osdi = ROOT / "build" / "model" / "sevmir.osdi"
    source = ROOT / "model" / "sevmir.va"
    if not osdi.is_file() or osdi.stat().st_mtime < source.stat().st_mtime:
        print(f"model bench: {osdi} is missing or older than {source}; run 'make model'",
              file=sys.stderr)
        return 2

    conditions = [("fit", t, v) for t in FIT_TEMPS for v in FIT_SUPPLIES]
    conditions += [("check", t, v) for t, v in CHECKS]
    if (corner_temp, corner_vdd) not in [(t, v) for _, t, v in conditions]:
        conditions.append(("check", corner_temp, corner_vdd))

    try:
        head = TRANSISTOR_HEAD.format(header=header, netlist=netlist, root=ROOT)
        runs = []
        for kind, temp, vdd in conditions:
            plot = simulate(out / run_folder("transistors", temp, vdd), "transistors", temp, vdd,
                            head, TRANSISTOR_DUT, TRANSISTOR_SAVES)
            run = figures_of(plot, temp, vdd, transistor=True)
            run["kind"] = kind
            if run["core"] < LEAST_CORE:
                raise BenchError(f"transistors at {temp} C, {vdd} V: core current "
                                 f"{run['core'] * 1e6:.3g} uA, the zero-current state")
            runs.append(run)

        p = fit(runs)
        card = param_card(p)
        head = MODEL_HEAD.format(header=header, root=ROOT, params=card)
        worst = 0.0
        ratios = {}
        for run in runs:
            temp, vdd = run["temp"], run["vdd"]
            plot = simulate(out / run_folder("model", temp, vdd), "model", temp, vdd, head,
                            MODEL_DUT, MODEL_SAVES, osdi=f"pre_osdi {osdi}")
            model = figures_of(plot, temp, vdd, transistor=False)
            errors = np.abs(model["check_1x"] / run["check_1x"] - 1)
            if run["kind"] == "check":
                errors = np.append(errors, abs(model["hold_1x"] / run["hold_1x"] - 1))
            worst = max(worst, float(np.max(errors)))
            if (temp, vdd) == (corner_temp, corner_vdd):
                for name, _, nk in OUTPUTS[1:]:
                    ratios[name] = model[f"hold_{name}"] / (nk * model["hold_1x"]) - 1
    except (BenchError, modelfit.ModelFitError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    if len(ratios) != len(OUTPUTS) - 1:
        print("model bench: the model was not run at the corner's own condition", file=sys.stderr)
        return 1

    (out / "sevmir_fit.model").write_text(f".model sevmir_fit sevmir {card}\n")
    print(f"err_1x_pct = {worst * 100:.6g}")
    # largest change of any transistor output over the 2 us before the vref reading
    print(f"drift_pct = {max(run['drift'] for run in runs):.6g}")
    for name, value in ratios.items():
        print(f"ratio_{name}_pct = {value * 100:.6g}")
    print(f"i0_ua = {p['i0'] * 1e6:.6g}")
    print(f"tc1_ppm = {p['tc1'] * 1e6:.6g}")
    print(f"tc2_ppm = {p['tc2'] * 1e6:.6g}")
    print(f"kvdd_pct = {p['kvdd'] * 100:.6g}")
    for suffix in ("1", "2", "h", "3"):
        print(f"dk{suffix}_pct = {p['dk' + suffix] * 100:.6g}")
        print(f"vk{suffix}_v = {p['vk' + suffix]:.6g}")
        print(f"m{suffix} = {p['m' + suffix]:.6g}")
        print(f"rout{suffix}_mohm = {p['rout' + suffix] / 1e6:.6g}")
    for name in ("vcn0", "vcp0"):
        print(f"{name}_v = {p[name]:.6g}")
    for name in ("vcnt", "vcpt"):
        print(f"{name}_mv_per_c = {p[name] * 1e3:.6g}")
    for name in ("vcnv", "vcpv"):
        print(f"{name}_v_per_v = {p[name]:.6g}")
    print(f"kq = {p['kq']:.6g}")
    print(f"gleak_ns = {p['gleak'] * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
