#!/usr/bin/env python3
# sevmir_trimreg through the OpenROAD flow on sky130hd, and its figures

import fcntl
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "sevmir_trimreg"
WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
STAGE = "sky130hd/sevmir_trimreg/base"
RESULTS = WORK / "results" / STAGE
REPORTS = WORK / "reports" / STAGE
LOGS = WORK / "logs" / STAGE

# The 5% derate is applied here only, and the flow repairs hold with HOLD_SLACK_MARGIN instead.
# The flow extracts one set of parasitics, with the platform's nominal rules, and both corners read it.
STA = """\
read_liberty {lib}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
set_timing_derate -cell_delay -late 1.05
set_timing_derate -cell_delay -early 0.95
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def need(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path


# The flow is run from build/flow with make -f, not make -C FLOW_HOME, because its
# extraction writes a file into the working folder.
def orfs(*targets, log=None):
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
               f"WORK_HOME={WORK}", "NUM_CORES=2", *targets]
    return subprocess.run(command, cwd=WORK, stdout=log or subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)


def flow_variable(name):
    result = orfs(f"print-{name}")
    match = re.search(rf"^{name}: (\S+)\s*$", result.stdout, re.M)
    if result.returncode or not match:
        fail(f"the flow does not give {name}")
    return match.group(1)


def slacks(corner, lib):
    script = WORK / f"sta_{corner}.tcl"
    script.write_text(STA.format(lib=need(Path(lib)), results=RESULTS, sdc=DESIGN / "constraint.sdc"))
    with open(WORK / f"sta_{corner}.log", "w") as log:
        result = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "2", str(script)],
                                cwd=WORK, stdout=log, stderr=subprocess.STDOUT)
    text = (WORK / f"sta_{corner}.log").read_text()
    found = {}
    for check, kind in (("max", "setup"), ("min", "hold")):
        match = re.search(rf"^worst slack {check} (\S+)$", text, re.M)
        value = float(match.group(1)) if match else math.nan
        if result.returncode or not math.isfinite(value):
            fail(f"no {kind} slack at the {corner} corner, see {WORK / f'sta_{corner}.log'}")
        found[kind] = value
    return found


def metric(path, key):
    metrics = json.loads(need(path).read_text())
    if not isinstance(metrics.get(key), (int, float)):
        fail(f"{key} is not a number in {path}")
    return metrics[key]


# full run
# signoff starts the bench once for each corner, all at once, so the runs take turns on a lock
# that is never deleted, to avoid clearing the folder under another run.
WORK.mkdir(parents=True, exist_ok=True)
lock = open(WORK / "flow.lock", "w")
fcntl.flock(lock, fcntl.LOCK_EX)
for entry in WORK.iterdir():
    if entry.is_dir():
        shutil.rmtree(entry)
    elif entry.name != "flow.lock":
        entry.unlink()
start = time.monotonic()
with open(WORK / "flow.log", "w") as log:
    result = orfs("finish", log=log)
wall = time.monotonic() - start
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
if result.returncode:
    fail(f"the flow stopped (exit {result.returncode}), see {WORK / 'flow.log'}")
for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
    need(RESULTS / name)

# timing at each corner
figures = {}
for corner in ("slow", "fast"):
    for kind, value in slacks(corner, flow_variable(f"{corner.upper()}_LIB_FILES")).items():
        figures[f"{kind}_slack_{corner}_ns"] = value

# Detailed routing leaves an empty DRC report when it is clean, so its entries are counted
# and compared with the count in the stage's metrics.
drc_entries = sum(line.startswith("violation type") for line in need(REPORTS / "5_route_drc.rpt").open())
drc_count = metric(LOGS / "5_2_route.json", "detailedroute__route__drc_errors")
if drc_entries != drc_count:
    fail(f"5_route_drc.rpt lists {drc_entries} violations and the metrics {drc_count}")
figures["drc_violations"] = drc_count

need(REPORTS / "drt_antennas.log")
figures["antenna_violations"] = metric(LOGS / "5_2_route.json", "detailedroute__antenna__violating__nets")

# cells, taps included and fillers left out
figures["area_um2"] = metric(LOGS / "6_report.json", "finish__design__instance__area__stdcell")
figures["cells"] = metric(LOGS / "6_report.json", "finish__design__instance__count__stdcell")

figures["flow_cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
figures["flow_wall_s"] = round(wall, 1)

for name, value in figures.items():
    print(f"{name} = {value}")
