import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

from sweep_data import CORNERS, ROOT, TUNING_BANDS, SweepError, read_tuning, run_folder, save  # noqa: E402

OUTPUT = ROOT / "doc" / "tuning.png"
BAND_EDGES_GHZ = (2.35, 2.53)
TITLES = {"tt": "tt, 1.5 V, 27 C", "slow": "slow, ss, 1.35 V, -20 C", "fast": "fast, ff, 1.65 V, 85 C"}


def main():
    curves = {corner: read_tuning(run_folder("tuning", corner) / "tuning.dat") for corner in CORNERS}
    colours = plt.get_cmap("viridis")(list(x / 8 for x in TUNING_BANDS))
    figure, axes = plt.subplots(1, 3, figsize=(11, 4.6), sharey=True)

    for axis, corner in zip(axes, CORNERS):
        axis.axhspan(*BAND_EDGES_GHZ, color="0.93", zorder=0)
        for edge in BAND_EDGES_GHZ:
            axis.axhline(edge, color="0.25", linestyle="--", linewidth=1.0)
        for band in TUNING_BANDS:
            vtune, carrier_ghz, _ = curves[corner][band]
            axis.plot(vtune, carrier_ghz, color=colours[band], marker="o", markersize=3.5,
                      linewidth=1.5, label=f"band {band}")
        axis.set_title(TITLES[corner], fontsize=10)
        axis.set_xlabel("vtune (V)")
        axis.set_xlim(0.15, 1.15)
        axis.grid(True, color="0.88", linewidth=0.6)

    axes[0].set_ylabel("carrier frequency (GHz)")
    handles, labels = axes[0].get_legend_handles_labels()
    handles.append(Line2D([], [], color="0.25", linestyle="--", linewidth=1.0))
    labels.append("band edges\n2.35, 2.53 GHz")
    figure.legend(handles, labels, loc="center right", fontsize=8.5, frameon=False)
    figure.suptitle("Tuning curves of the eight bands, high mode (code 7)", fontsize=11)
    save(figure, OUTPUT, "make tuning: build/sweeps/tuning_{tt,slow,fast}, extracted core, "
         "carrier from 20 cycles after 15 ns", right=0.875)


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        sys.exit(f"tuning plot: {error}")
