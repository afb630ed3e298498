#!/usr/bin/env python3
# ==============================================================================
# flow.py : control logic through the stock flow, slack and violations
# ==============================================================================
"""Runs flow/run.sh into a fresh work folder, times the routed database in
OpenSTA at the flow's slow and fast corners, one corner a session, with the
SDC's 5 % derate and the flow's extracted parasitics, reads the detailed
router's final report, and prints setup_slack_ns, hold_slack_ns,
route_violations, cells and cpu_s. Under signoff it works in $SIGNOFF_DIR,
standalone in --folder.
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
TIMING = ROOT / "flow" / "timing.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")

LIBERTY = re.compile(r"^read_liberty -corner (\S+) (\S+)\s*$", re.M)
SLACK = re.compile(r"^(setup_slack_ns|hold_slack_ns) = (\S+)\s*$", re.M)
ITERATION = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
VIOLATION = re.compile(r"^\s*violation type: \S.*$")
SOURCES = re.compile(r"^\s+srcs:.*$")
BOX = re.compile(r"^\s+bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+$")


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def parse_liberty(log):
    """Liberty file of each corner, from the read_liberty lines of a flow log."""
    found = {}
    for corner, path in LIBERTY.findall(log):
        found.setdefault(corner, []).append(path)
    if sorted(found) != sorted(CORNERS):
        raise ValueError(f"flow log reads corners {sorted(found)}, {sorted(CORNERS)} expected")
    for corner, paths in found.items():
        if len(paths) != 1:
            raise ValueError(f"flow log reads {len(paths)} Liberty files at corner {corner}, one expected")
    return {corner: paths[0] for corner, paths in found.items()}


def parse_slack(log):
    """Setup and hold slack in ns of one timing session's log."""
    slack = {}
    for name, text in SLACK.findall(log):
        if name in slack:
            raise ValueError(f"timing log holds {name} twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"timing log holds {name} = {text}, no number") from None
        if not math.isfinite(value):
            raise ValueError(f"timing log holds {name} = {text}")
        slack[name] = value
    missing = {"setup_slack_ns", "hold_slack_ns"} - set(slack)
    if missing:
        raise ValueError(f"timing log lacks {sorted(missing)}")
    return slack


def parse_violations(report, log):
    """Violation count of the detailed router's final report, which must match
    the router log's last iteration."""
    lines = [line for line in report.splitlines() if line.strip()]
    if len(lines) % 3:
        raise ValueError(f"router report has {len(lines)} lines, not three a violation")
    for index in range(0, len(lines), 3):
        for line, pattern in zip(lines[index:index + 3], (VIOLATION, SOURCES, BOX)):
            if not pattern.match(line):
                raise ValueError(f"router report line not understood: {line.strip()}")
    count = len(lines) // 3

    iterations = ITERATION.findall(log)
    if not iterations:
        raise ValueError("router log holds no violation count")
    if int(iterations[-1]) != count:
        raise ValueError(f"router report lists {count} violations, its log {iterations[-1]}")
    return count


def parse_cells(metrics):
    """Standard cells of the final report, fill excluded."""
    key = "finish__design__instance__count__stdcell"
    if key not in metrics:
        raise ValueError(f"final report metrics lack {key}")
    return int(metrics[key])


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def one(pattern, where):
    """The one path matching a glob pattern."""
    found = sorted(where.glob(pattern))
    if len(found) != 1:
        raise RuntimeError(f"{len(found)} matches of {pattern} under {where}, one expected")
    return found[0]


def read(path):
    """Text of a file the run must have left."""
    if not path.is_file():
        raise RuntimeError(f"missing {path}")
    return path.read_text()


def run_flow(work, log):
    """The stock flow from synthesis to the final report, in a fresh folder."""
    if work.exists():
        shutil.rmtree(work)
    with open(log, "w") as stream:
        result = subprocess.run([str(RUN), str(work)], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"flow failed (exit {result.returncode}), see {log}")


def time_corner(corner, liberty, odb, spef, log):
    """Setup and hold slack of the routed database at one corner."""
    environment = dict(os.environ, TIMING_LIBERTY=liberty, TIMING_ODB=str(odb),
                       TIMING_SPEF=str(spef), TIMING_SDC=str(SDC))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(TIMING)]
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"timing at {corner} failed (exit {result.returncode}), see {log}")
    return parse_slack(read(log))


def measure(folder):
    """Figures of one fresh flow run in the folder."""
    work = folder / "orfs"
    run_flow(work, folder / "flow.log")

    # Outputs of the run
    results = one(f"results/{PLATFORM}/*/base", work)
    logs = work / "logs" / PLATFORM / results.parent.name / "base"
    reports = work / "reports" / PLATFORM / results.parent.name / "base"
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise RuntimeError(f"missing {path}")

    # Timing, one corner a session
    libraries = parse_liberty(read(logs / "6_report.log"))
    slack = {corner: time_corner(corner, libraries[corner], odb, spef, folder / f"timing_{corner}.log")
             for corner in CORNERS}

    # Router and cells
    violations = parse_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    cells = parse_cells(json.loads(read(logs / "6_report.json")))
    return slack, violations, cells


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "flow"))
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", args.folder)).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    start = os.times()
    try:
        slack, violations, cells = measure(folder)
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"flow bench: {error}")
    end = os.times()
    cpu = (end.children_user - start.children_user + end.children_system - start.children_system +
           end.user - start.user + end.system - start.system)

    for corner in CORNERS:
        print(f"corner {corner}: setup {slack[corner]['setup_slack_ns']:.3f} ns, "
              f"hold {slack[corner]['hold_slack_ns']:.3f} ns")
    print(f"setup_slack_ns = {min(slack[corner]['setup_slack_ns'] for corner in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(slack[corner]['hold_slack_ns'] for corner in CORNERS):.3f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
