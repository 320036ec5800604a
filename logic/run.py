#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ("yosys", "iverilog", "vvp")
SHOWN = 10


class RunError(Exception):
    pass


def read_count(text, name):
    found = [line for line in text.splitlines() if line.startswith(name + " ")]
    if len(found) != 1:
        raise RunError(f"expected one line '{name} = N', found {len(found)}")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", found[0].strip())
    if not match:
        raise RunError(f"unreadable line: {found[0]!r}")
    return int(match.group(1))


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RunError("PDK_ROOT is not set")
    stdcell = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    paths = {
        "liberty": stdcell / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
        "cells": stdcell / "verilog" / "sg13g2_stdcell.v",
        "primitives": stdcell / "verilog" / "sg13g2_udp.v",
    }
    for path in paths.values():
        if not path.is_file():
            raise RunError(f"missing kit file {path}")
    return paths


def run(command, log, folder):
    with open(folder / log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT, text=True)
    text = (folder / log).read_text()
    if result.returncode != 0:
        sys.stdout.write(text[-3000:])
        raise RunError(f"{command[0]} failed, see {folder / log}")
    return text


def synthesise(rtl, kit, folder):
    netlist = folder / "amp_ctrl_netlist.v"
    script = "; ".join([
        f"read_slang {rtl}",
        "synth -top amp_ctrl -flatten",
        f"dfflibmap -liberty {kit['liberty']}",
        f"abc -liberty {kit['liberty']}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean",
        f"stat -liberty {kit['liberty']}",
        f"write_verilog -noattr -noexpr {netlist}",
    ])
    run(["yosys", "-p", script], "yosys.log", folder)
    if not netlist.is_file():
        raise RunError("yosys wrote no netlist")
    return netlist


def simulate(bench, design, name, folder):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(bench), *map(str, design)], f"{name}_compile.log", folder)
    return run(["vvp", "-n", str(image)], f"{name}.log", folder)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "run")
    folder.mkdir(parents=True, exist_ok=True)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise RunError("missing tool: " + ", ".join(missing))

    kit = kit_paths()
    rtl = ROOT / "rtl" / "amp_ctrl.sv"
    netlist = synthesise(rtl, kit, folder)
    views = {"rtl": [rtl], "netlist": [netlist, kit["cells"], kit["primitives"]]}

    failures = 0
    unknown_outputs = 0
    for view, design in views.items():
        bench = simulate(ROOT / "logic" / "amp_ctrl_tb.sv", design, f"{view}_bench", folder)
        reset = simulate(ROOT / "logic" / "amp_ctrl_reset_tb.sv", design, f"{view}_reset", folder)
        findings = [line for line in (bench + reset).splitlines() if line.startswith(("FAIL", "unknown "))]
        for line in findings[:SHOWN]:
            print(f"{view}: {line}")
        if len(findings) > SHOWN:
            print(f"{view}: {len(findings) - SHOWN} more in {folder}")
        view_failures = read_count(bench, "failures")
        view_unknown = read_count(reset, "unknown_outputs")
        print(f"{view}: {view_failures} failures, {view_unknown} unknown outputs")
        failures += view_failures
        unknown_outputs += view_unknown

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"logic bench could not run: {error}")
        sys.exit(1)
