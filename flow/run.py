#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ("make", "yosys", "openroad")
FIGURES = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns", "cells")
NUMBER = r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def route_violations(log_text):
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log_text)
    if not counts:
        raise FlowError("the route log holds no violation count")
    return int(counts[-1])


def read_figure(text, name):
    found = [line.strip() for line in text.splitlines() if line.startswith(name + " ")]
    if len(found) != 1:
        raise FlowError(f"expected one line '{name} = X', found {len(found)}")
    match = re.fullmatch(rf"{re.escape(name)} = ({NUMBER})", found[0])
    if not match:
        raise FlowError(f"unreadable line: {found[0]!r}")
    return float(match.group(1))


def environment():
    for name in ("PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError("missing tool: " + ", ".join(missing))
    lib = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    libs = {
        "SLOW_LIB": lib / "sg13g2_stdcell_slow_1p08V_125C.lib",
        "FAST_LIB": lib / "sg13g2_stdcell_fast_1p32V_m40C.lib",
    }
    for path in libs.values():
        if not path.is_file():
            raise FlowError(f"missing kit file {path}")
    return {name: str(path) for name, path in libs.items()}


def main():
    libs = environment()
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"

    # a stale run would let make skip steps and report old results
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    env = dict(os.environ, NUM_CORES="2")
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", "finish"]
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, env=env, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        sys.stdout.write((work / "flow.log").read_text()[-3000:])
        raise FlowError(f"the flow stopped, see {work / 'flow.log'}")

    results = work / "results" / "ihp-sg13g2" / "amp_ctrl" / "base"
    route_log = work / "logs" / "ihp-sg13g2" / "amp_ctrl" / "base" / "5_2_route.log"
    for path in (results / "6_final.odb", results / "6_final.sdc", results / "6_final.spef", route_log):
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name}")

    env.update(libs, RESULTS_DIR=str(results))
    report = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "report.tcl")],
                            env=env, capture_output=True, text=True)
    (work / "report.log").write_text(report.stdout + report.stderr)
    if report.returncode != 0:
        sys.stdout.write(report.stdout[-3000:] + report.stderr[-3000:])
        raise FlowError("the timing report failed")

    figures = {"route_violations": route_violations(route_log.read_text())}
    for name in FIGURES:
        figures[name] = read_figure(report.stdout, name)

    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow could not run: {error}")
        sys.exit(1)
