#!/usr/bin/env python3
"""Place and route cal_fsm with the stock OpenROAD flow and print its figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "cal_fsm"
CONFIG = DESIGN / "config.mk"

FLOW_MINUTES = 20
SESSION_MINUTES = 5

NUMBER = r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?"

# a slack this large means that no constrained path was found
SLACK_LIMIT_NS = 1e6


class FlowError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{where}: not a number: {text!r}")
    return float(text)


def single(lines, pattern, where):
    found = [match for match in (re.fullmatch(pattern, line.strip()) for line in lines) if match]
    if len(found) != 1:
        raise FlowError(f"{where}: expected one line matching {pattern!r}, found {len(found)}")
    return found[0]


def parse_timing(text, corner):
    """Setup and hold slack in ns from one corner's session."""
    where = f"timing at {corner}"
    lines = text.splitlines()

    named = single(lines, r"corner (\S+)", where).group(1)
    if named != corner:
        raise FlowError(f"{where}: report is for corner {named}")
    single(lines, r"time 1ns", where)

    stripped = [line.strip() for line in lines]
    if "check_setup begin" not in stripped or "check_setup end" not in stripped:
        raise FlowError(f"{where}: check_setup section missing")
    begin = stripped.index("check_setup begin")
    end = stripped.index("check_setup end")
    complaints = [line for line in stripped[begin + 1:end] if line]
    if end < begin or complaints:
        raise FlowError(f"{where}: check_setup reports {complaints[:3]}")

    slacks = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        value = number(single(lines, rf"worst slack {side} (\S+)", where).group(1), where)
        if abs(value) >= SLACK_LIMIT_NS:
            raise FlowError(f"{where}: no constrained {name} path (slack {value})")
        slacks[name] = value
    return slacks


def worst_slacks(by_corner, corners):
    """Worst setup and hold over the corners, each given once."""
    missing = [corner for corner in corners if corner not in by_corner]
    if missing or not corners:
        raise FlowError(f"no timing for corner(s) {missing or corners}")
    return {name: min(by_corner[corner][name] for corner in corners) for name in ("setup", "hold")}


def parse_routing(report, log):
    """Violations left by detailed routing; the report and the log must agree."""
    count = 0
    for line in report.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line.startswith("srcs:") or line.startswith("bbox =")):
            raise FlowError(f"routing report: unexpected line {line!r}")

    totals = re.findall(r"Number of violations = (\S+?)\.?\s*$", log, re.MULTILINE)
    if not totals:
        raise FlowError("routing log: no violation count")
    last = number(totals[-1], "routing log")
    if last != count:
        raise FlowError(f"routing report lists {count} violations, its log {last:g}")
    return count


def parse_layout(text):
    """Die and core size, cell counts and antenna violations of the final layout."""
    lines = text.splitlines()
    figures = {}
    for name in ("die", "core"):
        match = single(lines, rf"{name}_um (\S+) (\S+)", "layout")
        width, height = (number(value, "layout") for value in match.groups())
        if width <= 0 or height <= 0:
            raise FlowError(f"layout: empty {name} ({width} x {height})")
        figures[f"{name}_width_um"] = width
        figures[f"{name}_height_um"] = height
        figures[f"{name}_area_um2"] = width * height

    match = single(lines, r"cells (\d+) fill (\d+) tap (\d+)", "layout")
    cells, fill, tap = (int(value) for value in match.groups())
    if fill + tap > cells:
        raise FlowError(f"layout: {fill} fill and {tap} tap cells of {cells}")
    figures["cells"] = cells
    figures["logic_cells"] = cells - fill - tap
    figures["fill_cells"] = fill
    figures["tap_cells"] = tap

    figures["antenna_violations"] = int(single(lines, r"antenna_nets (\d+)", "layout").group(1))
    return figures


def run_logged(command, log, minutes, env=None):
    with open(log, "w") as stream:
        try:
            # yosys-abc can hang where TERM is unset or dumb and TMPDIR is long, so it gets a short TMPDIR
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    env=dict(env or os.environ, TMPDIR="/tmp"), timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {minutes} min, see {log}")
        except OSError as error:
            raise FlowError(f"{command[0]} could not start: {error}")
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log}:\n" + "\n".join(tail))


def flow_variables(make, names):
    command = make + [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise FlowError(f"flow variables unreadable:\n{result.stderr[-2000:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        values[name.strip()] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"flow variables not set: {missing}")
    return values


def openroad(script, log, env):
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
               log, SESSION_MINUTES, env)
    return read_report(log)


# Slacks come from openroad sessions of our own on 6_final.odb, one for each corner with only that
# corner's Liberty loaded, the SDC's 5 % derates and the flow's parasitics. The flow's extraction has
# one RC corner, so both sessions read the same SPEF. Routing violations are taken from the flow's
# final detailed-routing report, antenna violations from check_antennas on the final layout.
def run(out):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    out = Path(out).resolve()
    work = out / "work"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]

    start = time.monotonic()
    run_logged(make, out / "make.log", FLOW_MINUTES)
    seconds = time.monotonic() - start

    names = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "CAL_FSM_SDC"]
    variables = flow_variables(make, names)
    corners = variables["CORNERS"].split()
    liberty = flow_variables(make, [f"{corner.upper()}_LIB_FILES" for corner in corners])
    results = Path(variables["RESULTS_DIR"])
    env = dict(os.environ, CAL_FSM_RESULTS=str(results), CAL_FSM_SDC=variables["CAL_FSM_SDC"])

    by_corner = {}
    for corner in corners:
        files = liberty[f"{corner.upper()}_LIB_FILES"].split()
        if len(files) != 1:
            raise FlowError(f"corner {corner} has {len(files)} Liberty files, the timing session reads one")
        corner_env = dict(env, CAL_FSM_CORNER=corner, CAL_FSM_LIBERTY=files[0])
        text = openroad(DESIGN / "timing.tcl", out / f"timing_{corner}.rpt", corner_env)
        by_corner[corner] = parse_timing(text, corner)
    worst = worst_slacks(by_corner, corners)

    layout_env = dict(env, CAL_FSM_ANTENNAS=str(out / "antennas.rpt"))
    layout = parse_layout(openroad(DESIGN / "layout.tcl", out / "layout.rpt", layout_env))
    routing = parse_routing(read_report(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"),
                            read_report(Path(variables["LOG_DIR"]) / "5_2_route.log"))

    figures = {
        "violations": routing + layout["antenna_violations"],
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
    }
    for corner in corners:
        figures[f"setup_slack_{corner}_ns"] = by_corner[corner]["setup"]
        figures[f"hold_slack_{corner}_ns"] = by_corner[corner]["hold"]
    figures["routing_violations"] = routing
    figures.update(layout)
    figures["flow_seconds"] = seconds
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    if not args.out:
        parser.error("give --out or set SIGNOFF_DIR")
    try:
        figures = run(args.out)
    except (FlowError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
