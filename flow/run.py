#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py  --  stock OpenROAD flow and final reports of sar_ctrl
# ----------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
THREADS = 2
RUN_FOLDERS = ("logs", "objects", "reports", "results")
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", "slew_violations",
                  "capacitance_violations", "fanout_violations")


class FlowError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} is not set to a folder")
    return Path(value)


def run(command, log, env=None):
    with open(log, "w") as out:
        code = subprocess.call(command, stdout=out, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, env=env)
    if code != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-25:]
        raise FlowError(f"{command[0]} exited with {code}, see {log}:\n" + "\n".join(tail))


def required(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


# ---------------------------------------------------------------- flow
def run_flow(work, flow_home):
    for folder in RUN_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-C", str(flow_home),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}",
               "finish"]
    run(command, work / "flow.log")


# The detailed router writes one 'violation type' entry for each marker, and
# an empty report when the layout is clean.
def drc_violations(report):
    text = required(report).read_text()
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


# ---------------------------------------------------------------- reports
def corner_report(corner, work, results, kit_lib):
    env = dict(os.environ,
               REPORT_CORNER=corner,
               REPORT_LIB=str(required(kit_lib / CORNER_LIBS[corner])),
               REPORT_ODB=str(required(results / "6_final.odb")),
               REPORT_SPEF=str(required(results / "6_final.spef")),
               REPORT_SDC=str(required(FLOW / "constraint.sdc")))
    log = work / f"report_{corner}.log"
    run(["openroad", "-no_init", "-exit", "-threads", "1", str(FLOW / "report.tcl")], log, env)

    figures = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"figure (\w+) (\S+)", line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise FlowError(f"{log}: unreadable figure '{line.strip()}'")
            figures[match.group(1)] = value
    return figures


def pick(figures, name, corner):
    if name not in figures:
        raise FlowError(f"the {corner} report has no {name}")
    return figures[name]


# ---------------------------------------------------------------- main
def main():
    start = time.monotonic()
    flow_home = environment("FLOW_HOME")
    kit_lib = environment("PDK_ROOT") / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results/ihp-sg13g2/sar_ctrl/base"
    reports = work / "reports/ihp-sg13g2/sar_ctrl/base"

    run_flow(work, flow_home)
    drc = drc_violations(reports / "5_route_drc.rpt")

    timing = {}
    for corner in ("slow", "fast"):
        figures = corner_report(corner, work, results, kit_lib)
        timing[corner] = {name: pick(figures, name, corner) for name in TIMING_FIGURES}
        if corner == "slow":
            antenna = int(pick(figures, "antenna_nets", corner))
    power = pick(corner_report("typ", work, results, kit_lib), "logic_power_uw", "typ")

    electrical = 0
    for corner, figures in timing.items():
        counts = [int(figures[name]) for name in TIMING_FIGURES[2:]]
        electrical += sum(counts)
        print(f"{corner:5s} setup {figures['setup_slack_ns']:8.4f} ns  "
              f"hold {figures['hold_slack_ns']:8.4f} ns  "
              f"slew/capacitance/fanout violations {counts[0]}/{counts[1]}/{counts[2]}")
    print(f"routing DRC violations {drc}, antenna violations {antenna}")

    times = os.times()
    print(f"setup_slack_ns = {min(f['setup_slack_ns'] for f in timing.values()):.4f}")
    print(f"hold_slack_ns = {min(f['hold_slack_ns'] for f in timing.values()):.4f}")
    print(f"violations = {drc + antenna + electrical}")
    print(f"logic_power_uw = {power:.3f}")
    print(f"cpu_s = {times.children_user + times.children_system:.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
