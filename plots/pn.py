import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "build" / "sweeps" / "pn_sweep.json"
OFFSET_PLOT = ROOT / "doc" / "pn_offset.png"
CODE_PLOT = ROOT / "doc" / "pn_code.png"
COLOURS = {"tt": "#1f4e9c", "slow": "#2a9d3f", "fast": "#c8372d"}
MODES = (("high", 7, -112), ("low", 2, -102))
SOURCE = ("Estimate from .noise and the model on the extracted core (make pn-sweep, build/sweeps/pn_sweep_CORNER).\n"
          "The model has no flicker term, so it holds only in the 1/f^2 region.")


def worst_point(entry):
    points = entry["points"]
    if any(p["pn"] is None for p in points):
        return None
    return max(points, key=lambda p: p["pn"])


def offset_plot(runs):
    figure, axes = plt.subplots(1, 2, figsize=(10, 4.4), sharey=True)
    for axis, (mode, code, limit) in zip(axes, MODES):
        for run in runs:
            point = worst_point(run["codes"][code])
            if point is None:
                sys.exit(f"pn: {mode} mode has no carrier at {run['corner']}")
            offsets = [value / 1e6 for value in run["offsets"]]
            axis.semilogx(offsets, point["curve"], color=COLOURS[run["corner"]], linewidth=1.8,
                          label=f"{run['corner']}, band {point['band']} at {point['vtune']} V: "
                                f"{point['pn']:.1f} dBc/Hz at 1 MHz")
        axis.plot([1], [limit], marker="v", color="black", linestyle="none", label=f"limit {limit} dBc/Hz at 1 MHz")
        axis.set_title(f"{mode} mode (code {code}), worst tuning point", fontsize=10)
        axis.set_xlabel("offset from carrier (MHz)")
        axis.grid(True, which="both", color="0.9")
        axis.legend(fontsize=7.5, loc="upper right")
    axes[0].set_ylabel("phase noise (dBc/Hz)")
    figure.text(0.01, 0.01, SOURCE, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(OFFSET_PLOT, dpi=110)


def code_plot(runs):
    figure, (noise_axis, current_axis) = plt.subplots(1, 2, figsize=(10, 4.2))
    for run in runs:
        colour = COLOURS[run["corner"]]
        codes, noise, currents = [], [], []
        for entry in run["codes"]:
            point = worst_point(entry)
            currents.append(entry["points"][1]["current"] * 1e3)
            if point is not None:
                codes.append(entry["code"])
                noise.append(point["pn"])
        noise_axis.plot(codes, noise, marker="o", color=colour, label=run["corner"])
        current_axis.plot(range(len(currents)), currents, marker="o", color=colour, label=run["corner"])
    for _, code, limit in MODES:
        noise_axis.plot([code], [limit], marker="v", color="black", linestyle="none")
    noise_axis.set_title("phase noise at 1 MHz, worst tuning point (limits marked)", fontsize=10)
    noise_axis.set_ylabel("phase noise (dBc/Hz)")
    current_axis.set_title("core current at band 4", fontsize=10)
    current_axis.set_ylabel("core current (mA)")
    for axis in (noise_axis, current_axis):
        axis.set_xlabel("bias code")
        axis.set_xticks(range(8))
        axis.grid(True, color="0.9")
        axis.legend(fontsize=8)
    figure.text(0.01, 0.01, SOURCE + " Codes without a carrier in the model are left out.", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(CODE_PLOT, dpi=110)


def main():
    if not DATA.is_file():
        sys.exit(f"pn: {DATA.relative_to(ROOT)} is missing; run make pn-sweep")
    runs = json.loads(DATA.read_text())
    if sorted(run["corner"] for run in runs) != sorted(COLOURS):
        sys.exit("pn: the sweep does not hold the three corners")
    offset_plot(runs)
    code_plot(runs)


if __name__ == "__main__":
    main()
