#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py    two-channel filter through the stock ORFS flow
# ------------------------------------------------------------------------------

import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW      = Path(__file__).resolve().parent
ROOT      = FLOW.parent
CONFIG    = FLOW / "config.mk"
TIMING    = FLOW / "corner_timing.tcl"
CORES     = 2
TOOLS     = ("make", "yosys", "openroad", "klayout")
LOG_LINES = 30

# Counts that depend on the corner add up over both corners. The others
# describe the layout or the constraints and are the same at every corner,
# so the larger of the two is taken.
CORNER_COUNTS = ("max_slew_violations", "max_cap_violations", "max_fanout_violations")
DESIGN_COUNTS = ("antenna_violations", "unrouted_nets", "constraint_issues")
SLACKS        = ("setup_slack_ns", "hold_slack_ns")

# OpenSTA reports about 1e30 where no path is timed.
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report reading
# ------------------------------------------------------------------------------

def read_count(text, where):
    if not (text.isascii() and text.isdigit()):
        raise FlowError(f"{where}: '{text}' is not a count")
    return int(text)


def read_slack(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a slack") from None
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
        raise FlowError(f"{where}: slack {text} means that no path was timed")
    return value


def read_corner(path, corner):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing, so the {corner} corner was not timed")

    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines or lines[-1] != "end":
        raise FlowError(f"{path} stops before its end line, so the report is truncated")

    fields = {}
    for line in lines[:-1]:
        key, _, value = line.partition(" ")
        fields[key] = value.strip()

    if fields.get("corner") != corner:
        raise FlowError(f"{path} is for corner '{fields.get('corner')}', not {corner}")

    report = {}
    for key in SLACKS + CORNER_COUNTS + DESIGN_COUNTS:
        if key not in fields:
            raise FlowError(f"{path} has no {key}")
        where = f"{path}, {key}"
        report[key] = read_slack(fields[key], where) if key in SLACKS else read_count(fields[key], where)
    return report


def read_route_drc(path):
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read the router's metrics {path}: {error}") from None

    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}, {key}: '{value}' is not a count")
    return value


def read_figures(timing, corners, route_metrics):
    reports = {corner: read_corner(Path(timing) / f"{corner}.rpt", corner) for corner in corners}
    drc = read_route_drc(route_metrics)

    figures = {
        "violations": drc
            + sum(report[key] for report in reports.values() for key in CORNER_COUNTS)
            + sum(max(report[key] for report in reports.values()) for key in DESIGN_COUNTS),
        "setup_slack_ns": min(report["setup_slack_ns"] for report in reports.values()),
        "hold_slack_ns":  min(report["hold_slack_ns"] for report in reports.values()),
    }
    for corner, report in reports.items():
        figures[f"setup_slack_{corner}_ns"] = report["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"]  = report["hold_slack_ns"]

    breakdown = {"route_drc": drc}
    for key in CORNER_COUNTS + DESIGN_COUNTS:
        breakdown[key] = [reports[corner][key] for corner in corners]
    return figures, breakdown


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def stop(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "flow"


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        stop(f"missing tool: {', '.join(missing)}")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            stop(f"{name} is not set")


# A parent make (make test, make signoff) passes its flags and jobserver in the
# environment. They are dropped so that ORFS runs with its own settings.
def flow_environment():
    return {name: value for name, value in os.environ.items()
            if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}


def make_command(work_home, *targets):
    return ["make", "--no-print-directory", "-C", os.environ["FLOW_HOME"],
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}",
            f"NUM_CORES={CORES}", *targets]


def show_tail(log):
    lines = log.read_text(errors="replace").splitlines()[-LOG_LINES:]
    print("\n".join(lines), file=sys.stderr)


def flow_variables(work_home, names):
    result = subprocess.run(make_command(work_home, *(f"print-{name}" for name in names)),
                            env=flow_environment(), capture_output=True, text=True)
    if result.returncode != 0:
        stop(f"cannot read the flow's settings: {result.stderr.strip()}")

    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        stop(f"the flow's settings lack {', '.join(missing)}")
    return values


def run_flow(work_home, log):
    with open(log, "w") as output:
        status = subprocess.run(make_command(work_home, "finish"), env=flow_environment(),
                                stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        show_tail(log)
        stop(f"ORFS ended with status {status}, see {log}")


def time_corner(settings, results, timing, corner):
    environment = dict(os.environ,
                       DEGLITCH_CORNER=corner,
                       DEGLITCH_LIBERTY=settings[f"{corner.upper()}_LIB_FILES"],
                       DEGLITCH_RC_RULES=settings[f"{corner.upper()}_RC_RULES"],
                       DEGLITCH_ODB=str(results / "6_final.odb"),
                       DEGLITCH_SDC=settings["SDC_FILE"],
                       DEGLITCH_SPEF=str(timing / f"{corner}.spef"),
                       DEGLITCH_PATHS=str(timing / f"{corner}_paths.rpt"),
                       DEGLITCH_REPORT=str(timing / f"{corner}.rpt"))
    log = timing / f"{corner}.log"
    with open(log, "w") as output:
        status = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(TIMING)],
                                env=environment, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        show_tail(log)
        stop(f"sign-off timing at {corner} ended with status {status}, see {log}")


def design_size(path):
    try:
        metrics = json.loads(path.read_text())
        cells = (metrics["finish__design__instance__count__stdcell"]
                 - metrics.get("finish__design__instance__count__class:tap_cell", 0))
        cell_area = (metrics["finish__design__instance__area__stdcell"]
                     - metrics.get("finish__design__instance__area__class:tap_cell", 0))
        return cells, cell_area, metrics["finish__design__die__area"]
    except (OSError, ValueError, KeyError) as error:
        stop(f"cannot read cell count and area from {path}: {error}")


def main():
    check_tools()
    started = time.monotonic()

    work      = work_folder()
    work_home = work / "orfs"
    timing    = work / "timing"
    for stale in (work_home, timing):
        shutil.rmtree(stale, ignore_errors=True)
    timing.mkdir(parents=True)
    work_home.mkdir(parents=True)

    settings = flow_variables(work_home, ["CORNERS", "RESULTS_DIR", "LOG_DIR", "SDC_FILE"])
    corners  = settings["CORNERS"].split()
    settings.update(flow_variables(work_home, [f"{corner.upper()}_{kind}" for corner in corners
                                               for kind in ("LIB_FILES", "RC_RULES")]))
    for corner in corners:
        if len(settings[f"{corner.upper()}_LIB_FILES"].split()) != 1:
            stop(f"{corner.upper()}_LIB_FILES must name exactly one Liberty file")

    run_flow(work_home, work / "orfs.log")
    results = Path(settings["RESULTS_DIR"])
    logs    = Path(settings["LOG_DIR"])

    for corner in corners:
        time_corner(settings, results, timing, corner)

    try:
        figures, breakdown = read_figures(timing, corners, logs / "5_2_route.json")
    except FlowError as error:
        stop(str(error))
    cells, cell_area, die_area = design_size(logs / "6_report.json")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {cells} cells of {cell_area:.1f} um2, die {die_area:g} um2, "
          f"CPU {usage.ru_utime + usage.ru_stime:.0f} s, wall {time.monotonic() - started:.0f} s",
          file=sys.stderr)
    print("flow: counts (" + ", ".join(corners) + "): "
          + ", ".join(f"{key} {value}" for key, value in breakdown.items()), file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {cell_area:.1f}")
    print(f"die_area_um2 = {die_area:g}")


if __name__ == "__main__":
    main()
