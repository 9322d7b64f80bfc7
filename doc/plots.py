"""Generates the datasheet's PNG plots in doc/ and doc/characteristics.rst (make plots)."""

import argparse
import csv
import datetime
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sevmir_meas import rawfile  # noqa: E402
from sevmir_meas.figures import core_current  # noqa: E402

DOC = ROOT / "doc"
OSDI = ROOT / "build" / "model" / "sevmir.osdi"
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"]
# the corners' temperature and supply, for the model bench's own run at each
CORNER_AT = {"tt": (27, 1.8), "ss_cold": (-40, 1.62), "ff_hot": (125, 1.62),
             "ss_hot": (125, 1.98), "ff_cold": (-40, 1.98)}
OUTPUTS = [("ISNK1X", "vs1", 1.0), ("ISNK2X", "vs2", 2.0), ("ISNKH", "vsh", 0.5),
           ("ISRC3X", "vs3", 3.0)]
SWEEP = (40e-6, 240e-6)
HOLD = 29e-6
SIZE = (6.4, 3.6)
DPI = 100

MODEL_DECK = """sevmir model curve
.model sevmir_fit sevmir {params}
vdd vdd 0 {vdd}
vpd pd 0 0
vs1 snk1 0 0.9
vs2 snk2 0 0.9
vsh snkh 0 0.9
vs3 vdd src3 0.9
n1 vdd 0 pd snk1 snk2 snkh src3 vcn vcp sevmir_fit
rcn vcn 0 1g
rcp vcp 0 1g
.temp {temp}
.control
pre_osdi {osdi}
set num_threads=1
dc {sweep}
wrdata {out} i(vs1)
.endc
.end
"""


def fitted(run, corner):
    card = (run / "spec" / "model" / corner / "sevmir_fit.model").read_text().split()
    return " ".join(card[3:])


def model_curve(params, sweep, temp=27, vdd=1.8):
    """ISNK1X of the compiled model at 0.9 V along a .dc sweep, as (x, current)."""
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "curve.txt"
        deck = Path(folder) / "curve.sp"
        deck.write_text(MODEL_DECK.format(params=params, vdd=vdd, temp=temp, osdi=OSDI,
                                          sweep=sweep, out=out))
        subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True)
        data = np.loadtxt(out)
    return data[:, 0], -data[:, 1]


def transistor_run(run, corner, temp, vdd):
    path = run / "spec" / "model" / corner / f"transistors_{temp:g}C_{vdd:g}V" / "run.raw"
    return [p for p in rawfile.read(path) if "transient" in p.plotname.lower()][-1]


def held(plot, name):
    return float(np.interp(HOLD, plot.vector("time"), plot.vector(name)))


def plot_temperature(run):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        t, i = model_curve(fitted(run, corner), "temp -40 125 1")
        line, = ax.plot(t, i * 1e6, label=corner)
        points = [(temp, -held(transistor_run(run, corner, temp, 1.8), "i(vs1)"))
                  for temp in (-40, 27, 125)]
        ax.plot(*zip(*[(x, y * 1e6) for x, y in points]), "o", color=line.get_color(), ms=4)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("ISNK1X at 0.9 V (uA)")
    ax.set_title("Output current over temperature, VDD 1.8 V: model (lines), transistors (points)",
                 fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, title="process and passives", title_fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "core_temperature.png", dpi=DPI)
    plt.close(fig)


def plot_supply(run):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        v, i = model_curve(fitted(run, corner), "vdd 1.62 1.98 0.01")
        mid = np.interp(1.8, v, i)
        line, = ax.plot(v, (i / mid - 1) * 100, label=corner)
        ref = -held(transistor_run(run, corner, 27, 1.8), "i(vs1)")
        points = [(vdd, (-held(transistor_run(run, corner, 27, vdd), "i(vs1)") / ref - 1) * 100)
                  for vdd in (1.62, 1.8, 1.98)]
        ax.plot(*zip(*points), "o", color=line.get_color(), ms=4)
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("ISNK1X change from 1.8 V (%)")
    ax.set_title("Output current over supply, 27 C: model (lines), transistors (points)",
                 fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, title="process and passives", title_fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "core_supply.png", dpi=DPI)
    plt.close(fig)


def plot_ratio(run):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner, style in (("tt", "-"), ("ss_cold", "--")):
        temp, vdd = CORNER_AT[corner]
        plot = transistor_run(run, corner, temp, vdd)
        time = plot.vector("time")
        core = core_current(held(plot, "v(xdut.xcore.vr)"), held(plot, "v(rep)"))
        volts = np.arange(0.1, vdd - 1e-9, 0.005)
        times = SWEEP[0] + (SWEEP[1] - SWEEP[0]) * volts / vdd
        for color, (name, probe, nk) in zip(("C0", "C1", "C2", "C3"), OUTPUTS):
            current = -np.interp(times, time, plot.vector(f"i({probe})"))
            ax.plot(volts, (current / (nk * core) - 1) * 100, style, color=color,
                    label=f"{name}, {corner}")
    ax.axvline(0.45, color="k", lw=0.8)
    ax.axhspan(-3, 3, color="0.9", zorder=0)
    ax.set_ylim(-4, 2)
    ax.set_xlabel("sink voltage, or the source's drop below VDD (V)")
    ax.set_ylabel("ratio error against the core (%)")
    ax.set_title("Ratio error over the output range, transistors (tt: 27 C, 1.8 V; "
                 "ss_cold: -40 C, 1.62 V);\nthe three sinks lie on one curve", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(DOC / "ratio_compliance.png", dpi=DPI)
    plt.close(fig)


def plot_powerup(run):
    path = run / "spec" / "powerup" / "tt_tramp_10u" / "powerup.raw"
    plot = rawfile.read_one(path)
    time = plot.vector("time").real * 1e6
    fig, axes = plt.subplots(1, 2, figsize=(SIZE[0], SIZE[1]), sharey=True)
    for ax, (t0, t1) in zip(axes, ((0, 30), (9.8, 10.8))):
        keep = (time >= t0) & (time <= t1)
        for name, probe in (("ISNK1X", "vp1"), ("ISNK2X", "vp2"), ("ISNKH", "vph"),
                            ("ISRC3X", "vp3")):
            ax.plot(time[keep], plot.vector(f"i({probe})").real[keep] * 1e6, label=name)
        twin = ax.twinx()
        twin.plot(time[keep], plot.vector("v(vdd)").real[keep], "k:", label="VDD")
        twin.set_ylim(0, 2)
        if ax is axes[1]:
            twin.set_ylabel("VDD (V), dotted")
        else:
            twin.set_yticklabels([])
        ax.set_xlabel("time (us)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("output current (uA)")
    axes[0].legend(fontsize=7, loc="upper left")
    fig.suptitle("Power-up with a 10 us ramp at tt, outputs on their loads (powerup bench)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(DOC / "powerup.png", dpi=DPI)
    plt.close(fig)


def limits():
    rows = {}
    for path in ("signoff/sevmir.limits.toml", "signoff/sevmir.toml",
                 "signoff/sevmir_core.limits.toml"):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def view(name):
    if name.startswith("model"):
        return "model, fitted to the extracted core at each corner"
    if name == "core_drawn":
        return "extracted start-up and core"
    return "extracted start-up and core, schematic bias generator and bank"


def number(value):
    return f"{value:.4g}"


def table(runs):
    rows = limits()
    values = {}
    for run in runs:
        with open(run / "spec" / "values.csv", newline="") as handle:
            for entry in csv.DictReader(handle):
                values.setdefault(entry["row"], []).append(
                    (entry["where"], float(entry["value"]), entry["unit"]))
    stamp = datetime.datetime.fromtimestamp((runs[0] / "spec" / "values.csv").stat().st_mtime)
    lines = [
        ".. Generated by doc/plots.py (make plots) from "
        + " and ".join(f"{run.relative_to(ROOT)}/spec/values.csv" for run in runs)
        + ". Do not edit.",
        "",
        f"From ``signoff run signoff/sevmir.toml`` and ``signoff run signoff/sevmir_core.toml``"
        f" of {stamp:%Y-%m-%d}. Least and greatest are over the five corners (and over the"
        " seeds for the mismatch rows, whose values are the mean less and plus 3 sigma at"
        " each process), typical is the tt corner.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Least",
        "     - Typical (tt)",
        "     - Greatest",
        "     - Unit",
        "     - View",
    ]
    for name, entries in values.items():
        row = rows[name]
        limit = " to ".join(number(row[k]) for k in ("min", "max") if k in row)
        if "min" in row and "max" not in row:
            limit = f"at least {number(row['min'])}"
        if "max" in row and "min" not in row:
            limit = f"at most {number(row['max'])}"
        if row.get("stretch"):
            limit += " (stretch)"
        numbers = [v for _, v, _ in entries]
        typical = [v for where, v, _ in entries if where.split()[0].split(",")[0] == "tt"]
        typ = ""
        if typical:
            typ = number(typical[0]) if len(typical) == 1 else \
                f"{number(min(typical))} to {number(max(typical))}"
        lines += [
            f"   * - {row.get('about', name)} (``{name}``)",
            f"     - {limit}",
            f"     - {number(min(numbers))}",
            f"     - {typ}",
            f"     - {number(max(numbers))}",
            f"     - {entries[0][2]}",
            f"     - {view(name)}",
        ]
    (DOC / "characteristics.rst").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/sevmir",
                        help="folder of a signoff run of signoff/sevmir.toml")
    parser.add_argument("--core-run", default="build/signoff/sevmir_core",
                        help="folder of a signoff run of signoff/sevmir_core.toml")
    args = parser.parse_args()
    run, core_run = ROOT / args.run, ROOT / args.core_run
    for needed in (run / "spec" / "values.csv", core_run / "spec" / "values.csv", OSDI):
        if not needed.is_file():
            sys.exit(f"plots: {needed} is missing; run make model and make signoff first")
    table([run, core_run])
    plot_temperature(run)
    plot_supply(run)
    plot_ratio(run)
    plot_powerup(run)
    stamp = datetime.datetime.fromtimestamp((run / "spec" / "values.csv").stat().st_mtime)
    print(f"plots: made from the run of {stamp:%Y-%m-%d %H:%M}")


if __name__ == "__main__":
    main()
