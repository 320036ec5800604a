import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import FixedLocator, FormatStrFormatter, NullFormatter  # noqa: E402

from sweep_data import CORNERS, ROOT, SweepError, least_suppression_db, read_printed, read_spectrum, run_folder, save  # noqa: E402

OUTPUT = ROOT / "doc" / "tail_noise.png"
WINDOW_HZ = (4.70e9, 5.06e9)
MODES = (("high", "high mode (code 7)"), ("low", "low mode (code 2)"))
COLOURS = {"tt": "#1f4e9c", "slow": "#2a9d3f", "fast": "#c8372d"}
MAX_MATCH_PCT = 1.0
TICKS = (3, 4, 5, 6, 8, 10, 15, 20, 30, 40)


def load(corner, mode):
    folder = run_folder("tail_sweep", corner)
    match = read_printed(folder / "run.log", f"match_pct_{mode}")
    if abs(match) > MAX_MATCH_PCT:
        raise SweepError(f"{corner} {mode}: reference current off by {match:.2f} %")
    freq, rid = read_spectrum(folder / f"tail_rid_{mode}.dat")
    freq_ref, reference = read_spectrum(folder / f"tail_ref_{mode}.dat")
    if len(freq) != len(freq_ref) or abs(freq - freq_ref).max() > 1e-6 * freq[-1]:
        raise SweepError(f"{corner} {mode}: the two spectra have different frequencies")
    if freq[0] > 4.5e9 * (1 + 1e-6) or freq[-1] < 5.3e9 * (1 - 1e-6):
        raise SweepError(f"{corner} {mode}: spectrum does not cover 4.5 to 5.3 GHz")
    tail_ma = read_printed(folder / "run.log", f"tail_ma_{mode}")
    return freq, rid, reference, tail_ma


def main():
    figure, axes = plt.subplots(1, 2, figsize=(10, 4.6), sharey=True)

    for axis, (mode, title) in zip(axes, MODES):
        axis.axvspan(WINDOW_HZ[0] / 1e9, WINDOW_HZ[1] / 1e9, color="0.92", zorder=0)
        axis.text(sum(WINDOW_HZ) / 2e9, 0.03, "2f0 window", transform=axis.get_xaxis_transform(),
                  ha="center", va="bottom", fontsize=8, color="0.35")
        handles = []
        for corner in CORNERS:
            freq, rid, reference, tail_ma = load(corner, mode)
            worst_db, _ = least_suppression_db(freq, rid, reference, *WINDOW_HZ)
            colour = COLOURS[corner]
            axis.plot(freq / 1e9, reference * 1e12, color=colour, linestyle="--", linewidth=1.4)
            axis.plot(freq / 1e9, rid * 1e12, color=colour, linewidth=1.8)
            label = f"{corner} at {tail_ma:.2f} mA, {worst_db:.1f} dB or more in window"
            handles.append(Line2D([], [], color=colour, linewidth=1.8, label=label))

        handles += [Line2D([], [], color="0.3", linewidth=1.8, label="RID tail"),
                    Line2D([], [], color="0.3", linestyle="--", linewidth=1.4, label="reference, emitter at vss")]
        axis.legend(handles=handles, fontsize=7.5, loc="center right", framealpha=0.95)
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("frequency (GHz)")
        axis.set_xlim(4.5, 5.3)
        axis.set_yscale("log")
        axis.set_ylim(3, 45)
        axis.yaxis.set_major_locator(FixedLocator(TICKS))
        axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
        axis.yaxis.set_minor_formatter(NullFormatter())
        axis.grid(True, which="both", color="0.88", linewidth=0.6)

    axes[0].set_ylabel("collector noise current (pA/\u221aHz)")
    figure.suptitle("Tail noise near 2f0 with and without RID, band 0, equal current", fontsize=11)
    save(figure, OUTPUT, "make tail-sweep: build/sweeps/tail_sweep_{tt,slow,fast}, "
         "tail_rid and bias_dac schematic, .noise")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        sys.exit(f"tail_noise plot: {error}")
