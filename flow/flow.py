#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py    Routes the trim search and reports its slack
# ----------------------------------------------------------------------------
"""Command bench: runs the kit's OpenROAD flow scripts on trim_search.

The flow works in $SIGNOFF_DIR/orfs, or in build/flow without it, and runs
from synthesis to the final report on two threads. The routed netlist is
then timed in sta at the slow and fast corners, one Liberty a run, with
the flow's extracted parasitics and a 5 % derate. Prints route_violations
and the setup and hold slack of each corner, in ns.
"""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "trim_search"
PLATFORM = "ihp-sg13g2"
THREADS = 2
TOOLS = ("make", "yosys", "openroad", "sta", "klayout")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
VIOLATION = re.compile(r"^violation type:", re.M)
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)


class FlowError(Exception):
    pass


# ---- Report parsing --------------------------------------------------------

def route_violations(text):
    """Violations in detailed routing's DRC report; empty means none."""
    lines = [line for line in text.splitlines() if line.strip()]
    if lines and not lines[0].startswith("violation type:"):
        raise FlowError(f"DRC report: unreadable first line {lines[0]!r}")
    for line in lines:
        if not (line.startswith("violation type:") or line[0] in " \t"):
            raise FlowError(f"DRC report: unreadable line {line!r}")
    return len(VIOLATION.findall(text))


def worst_slack(text, side):
    """Least 'worst slack' of one side (max for setup, min for hold)."""
    found = [value for kind, value in SLACK.findall(text) if kind == side]
    if not found:
        raise FlowError(f"sta log: no worst {side} slack")
    values = []
    for value in found:
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"sta log: unreadable {side} slack {value!r}")
        # INF means that no path was timed
        if not math.isfinite(number):
            raise FlowError(f"sta log: {side} slack {value}, no path timed")
        values.append(number)
    return min(values)


# ---- Runs ------------------------------------------------------------------

def run(command, log, cwd, env):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=out,
                              stderr=subprocess.STDOUT)
    if done.returncode:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited {done.returncode}, log {log}:\n"
                        + "\n".join(tail))


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def orfs(work, rtl, env):
    """Runs the flow to its final report, in the work folder."""
    makefile = pathlib.Path(env["FLOW_HOME"]) / "Makefile"
    command = ["make", "-j1", "-f", str(makefile),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"VERILOG_FILES={rtl}", f"NUM_CORES={THREADS}", "finish"]
    run(command, work / "flow.log", work, env)


def corner(work, name, env):
    """Slack of the routed design with one corner's Liberty loaded."""
    results = work / "results" / PLATFORM / DESIGN / "base"
    lib = pathlib.Path(env["PDK_ROOT"]) / PLATFORM / "libs.ref" / \
        "sg13g2_stdcell" / "lib" / LIBERTY[name]
    files = {"FLOW_LIBERTY": lib, "FLOW_NETLIST": results / "6_final.v",
             "FLOW_SPEF": results / "6_final.spef",
             "FLOW_SDC": FLOW / "constraint.sdc"}
    for path in files.values():
        read(path)
    env = dict(env, **{key: str(path) for key, path in files.items()})
    log = work / f"sta_{name}.log"
    run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit",
         str(FLOW / "corner.tcl")], log, work, env)
    text = read(log)
    return worst_slack(text, "max"), worst_slack(text, "min")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / f"{DESIGN}.sv"))
    args = parser.parse_args()

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError("missing tools: " + " ".join(missing))
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["PDK"] = PLATFORM
    if not (pathlib.Path(env["FLOW_HOME"]) / "Makefile").is_file():
        raise FlowError(f"no flow in {env['FLOW_HOME']}")
    rtl = pathlib.Path(args.rtl).resolve()
    read(rtl)

    if os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build" / "flow"
    # Start afresh, because the flow's make skips steps whose files exist
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    # Give KLayout and Python a home of their own, since CI's is empty
    env["HOME"] = str(work / "home")

    orfs(work, rtl, env)
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    figures = {"route_violations": route_violations(
        read(reports / "5_route_drc.rpt"))}
    for name in LIBERTY:
        setup, hold = corner(work, name, env)
        figures[f"setup_slack_{name}_ns"] = setup
        figures[f"hold_slack_{name}_ns"] = hold
    for key, value in figures.items():
        print(f"{key} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
