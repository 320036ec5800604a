import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sweeps"
CONFIG = "build/sweeps/vco.toml"
CORNERS = ("tt", "slow", "fast")

# the startup deck gets a bench of its own, because signoff sim runs the slow-hot crossing
# of the signed-off startup rows as well, at every corner
BENCHES = {
    "tuning": {"deck": "sweeps/tuning.sp", "minutes": 40},
    "tail_sweep": {"deck": "sweeps/tail_sweep.sp", "minutes": 5},
    "startup_sweep": {"deck": "benches/startup.sp", "post": "python3 benches/startup_post.py", "minutes": 30},
    "pn_sweep": {"command": "python3 -m model.sweep",
                 "cell": ["vco_core", "tail_rid", "bias_dac", "cml_buf", "amp_det", "amp_cmp", "level_up", "level_dn",
                          "code_sel", "sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_tiehi", "sg13g2_tielo", "sg13g2_inv_1"],
                 "minutes": 40},
}


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return str(value)


def write_config():
    lines = ['include = "signoff/vco.toml"']
    for name, keys in BENCHES.items():
        lines += ["", "[[bench]]", f'name = "{name}"'] + [f"{key} = {toml_value(value)}" for key, value in keys.items()]
    (OUT / "vco.toml").write_text("\n".join(lines) + "\n")


def command_of(bench, corner):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
            "--out", f"build/sweeps/{bench}_{corner}"]


def run(bench, corner):
    result = subprocess.run(command_of(bench, corner), cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr + f"\nexit {result.returncode}\n"
    (OUT / f"{bench}_{corner}.log").write_text(log)
    return result.returncode


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: run.py {{{','.join(BENCHES)}}} [corner ...]")
    bench = sys.argv[1]
    corners = sys.argv[2:] or list(CORNERS)
    unknown = [name for name in corners if name not in CORNERS]
    if unknown:
        sys.exit(f"unknown corner {', '.join(unknown)}")

    OUT.mkdir(parents=True, exist_ok=True)
    write_config()

    # two corners at a time at most, one ngspice thread each
    jobs = min(int(os.environ.get("SWEEP_JOBS", "2")), 2)
    with ThreadPoolExecutor(jobs) as pool:
        codes = list(pool.map(lambda corner: run(bench, corner), corners))

    failed = 0
    for corner, code in zip(corners, codes):
        print(f"{' '.join(command_of(bench, corner))}: exit {code}, log build/sweeps/{bench}_{corner}.log")
        failed += code != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
