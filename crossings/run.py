"""Runs each block's shortest bench once at every crossing and writes doc/crossings_results.rst."""
import csv
import datetime
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossings"
RESULTS = ROOT / "doc" / "crossings_results.rst"

# corner name, process, vdd, temp, passives and hbt
CROSSINGS = [
    ("ss_1v35_cold", "ss", 1.35, -20, "wcs"),
    ("ss_1v35_hot", "ss", 1.35, 85, "wcs"),
    ("ss_1v65_cold", "ss", 1.65, -20, "wcs"),
    ("ss_1v65_hot", "ss", 1.65, 85, "wcs"),
    ("ff_1v35_cold", "ff", 1.35, -20, "bcs"),
    ("ff_1v35_hot", "ff", 1.35, 85, "bcs"),
    ("ff_1v65_cold", "ff", 1.65, -20, "bcs"),
    ("ff_1v65_hot", "ff", 1.65, 85, "bcs"),
    ("tt_passives_wcs", "tt", 1.5, 27, "wcs"),
    ("tt_passives_bcs", "tt", 1.5, 27, "bcs"),
    ("ss_passives_bcs", "ss", 1.35, -20, "bcs"),
    ("ff_passives_wcs", "ff", 1.65, 85, "wcs"),
]

# the controller's supply follows the process, as at the corners of CI
VDD_D = {"ss": 1.08, "tt": 1.2, "ff": 1.32}

HOT = ("ss_1v35_hot", "ss_1v65_hot", "ff_1v35_hot", "ff_1v65_hot")

# block, configuration, bench, iref scale where the bench's rows bind, crossings (None: all).
# The startup bench costs about 10 CPU-minutes a run, so it runs where the loop gain is least. The
# regulated benches run at -5 %, where the wake and the search are slowest; reg_switch, about
# 20 CPU-minutes a run, runs at the four hot crossings.
BENCHES = [
    ("vco_core", "vco_core", "core", 1.0, None),
    ("vco_core", "vco", "stress", 1.05, None),
    ("tail_rid, bias_dac", "vco", "tail_noise", 1.0, None),
    ("bias_dac", "vco", "startup", 0.95, HOT),
    ("cml_buf", "vco", "osc", 0.95, None),
    ("amp_det, amp_cmp", "vco", "detector", 1.0, None),
    ("level_up, level_dn", "vco", "levels", 1.0, None),
    ("regulated mode", "vco", "reg_wake", 0.95, None),
    ("regulated mode", "vco", "reg_switch", 0.95, HOT),
]

VERDICT = re.compile(r"^row (\S+), ([^:]+): .* at (.+)$")


def write_configs():
    # each crossing configuration is the signed-off one with the crossings added as corners
    for name in {config for _, config, _, _, _ in BENCHES}:
        lines = [f'include = "signoff/{name}.toml"']
        for corner, process, vdd, temp, passives in CROSSINGS:
            lines += ["", "[[corner]]", f'name = "{corner}"', f'process = "{process}"', f"vdd = {vdd}",
                      f"temp = {temp}"] + [f'{kind} = "{passives}"' for kind in ("res", "cap", "hbt")]
            lines += [f"params = {{vdd_d = {VDD_D[process]}}}"]
        (OUT / f"{name}.toml").write_text("\n".join(lines) + "\n")


def command_of(config, bench, scale, corner):
    command = ["signoff", "sim", f"build/crossings/{config}.toml", bench, "--corner", corner,
               "--samples", "0", "--out", f"build/crossings/{bench}_{corner}"]
    if scale != 1.0:
        command += ["--at", f"iref_scale={scale}"]
    return command


def run(job):
    _, config, bench, scale, corner = job
    result = subprocess.run(command_of(config, bench, scale, corner), cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr + f"\nexit {result.returncode}\n"
    (OUT / f"{bench}_{corner}.log").write_text(log)


def report(job):
    # a row counts only with its figure in values.csv and signoff's verdict line in the log
    block, config, bench, scale, corner = job
    folder = OUT / f"{bench}_{corner}"
    log = OUT / f"{bench}_{corner}.log"
    text = log.read_text() if log.is_file() else ""
    verdicts = {}
    for line in text.splitlines():
        found = VERDICT.match(line)
        if found:
            verdicts[(found[1], found[3].strip())] = found[2]
    exits = re.findall(r"^exit (\d+)$", text, re.M)

    rows = []
    values = folder / "spec" / "values.csv"
    if values.is_file():
        with values.open() as handle:
            for row in csv.DictReader(handle):
                verdict = verdicts.get((row["row"], row["where"]), "no verdict line")
                rows.append((row["row"], row["where"], f"{row['value']} {row['unit']}", verdict))
    if not rows:
        rows.append(("(none)", corner, "no figure", "no result"))
    if exits and exits[-1] != "0":
        rows = [(name, where, figure, f"run failed (exit {exits[-1]})") for name, where, figure, _ in rows]
    return block, bench, " ".join(command_of(config, bench, scale, corner)), rows


def main():
    report_only = "--report" in sys.argv[1:]
    only = {name for name in sys.argv[1:] if not name.startswith("--")}
    jobs = [(block, config, bench, scale, name)
            for block, config, bench, scale, where in BENCHES if not only or bench in only
            for name, *_ in CROSSINGS if where is None or name in where]
    OUT.mkdir(parents=True, exist_ok=True)
    write_configs()
    if not report_only:
        with ThreadPoolExecutor(int(os.environ.get("CROSSING_JOBS", "6"))) as pool:
            list(pool.map(run, jobs))

    date = datetime.date.today().isoformat()
    lines = [f".. generated by crossings/run.py from the runs of {date}; make crossings renews it", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Block", "     - Bench", "     - Row",
             "     - Where", "     - Figure", "     - Verdict", "     - Command"]
    bad = 0
    for block, bench, command, rows in map(report, jobs):
        for name, where, figure, verdict in rows:
            bad += not verdict.startswith("met")
            lines += [f"   * - {block}", f"     - {bench}", f"     - {name}", f"     - {where}",
                      f"     - {figure}", f"     - {verdict}", f"     - ``{command}``"]
    RESULTS.write_text("\n".join(lines) + "\n")
    print(f"{len(jobs)} runs, {bad} rows not met or not run; table in {RESULTS.relative_to(ROOT)}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
