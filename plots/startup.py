import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sweep_data import ROOT, SweepError, run_folder, save  # noqa: E402
from measure import SETTLE_BAND, MeasureError, envelope, read_wrdata, startup_settle  # noqa: E402

OUTPUT = ROOT / "doc" / "startup.png"
COLUMNS = 300


def main():
    time, v_diff, v_en = read_wrdata(run_folder("startup_sweep", "tt") / "startup_b7.dat")
    result = startup_settle(time, v_diff, v_en)
    t_env, env = envelope(time, v_diff)

    t0 = result["t_enable"]
    final = result["final"]
    settle_ns = result["t_settle"] * 1e9
    figure, axis = plt.subplots(figsize=(10, 4.4))

    # the carrier is far finer than a pixel, so each column shows the range of v_diff within it
    edges = np.unique(np.searchsorted(time, np.linspace(time[0], time[-1], COLUMNS + 1)[:-1]))
    lows = np.minimum.reduceat(v_diff, edges)
    highs = np.maximum.reduceat(v_diff, edges)
    centres = 0.5 * (time[edges] + np.append(time[edges[1:]], time[-1]))
    axis.fill_between((centres - t0) * 1e9, lows, highs, color="0.8", linewidth=0, label="v(cp) - v(cn)")
    axis.axhspan(final * (1 - SETTLE_BAND), final * (1 + SETTLE_BAND), color="#f3d9a4", alpha=0.7,
                 label=f"final swing \u00b1{100 * SETTLE_BAND:.0f} %")
    axis.axhline(final, color="#b5651d", linestyle="--", linewidth=1.2,
                 label=f"final swing {final:.3f} V peak (mean of the last 20 ns)")
    axis.plot((t_env - t0) * 1e9, env, color="#1f4e9c", linewidth=1.6, label="envelope |v(cp) - v(cn)|")
    axis.axvline(settle_ns, color="#c8372d", linewidth=1.4, label=f"t_settle {settle_ns:.1f} ns")
    axis.axvline(0, color="0.3", linewidth=0.9, linestyle=":")
    axis.annotate("en rises", (0, 0.97), xycoords=("data", "axes fraction"), xytext=(4, 0),
                  textcoords="offset points", va="top", fontsize=8, color="0.3")

    axis.set_xlim((time[0] - t0) * 1e9, (time[-1] - t0) * 1e9)
    axis.set_ylim(-1.25 * final, 1.35 * final)
    axis.set_xlabel("time from the en edge (ns)")
    axis.set_ylabel("differential tank voltage (V)")
    axis.grid(True, color="0.9", linewidth=0.6)
    axis.legend(fontsize=8.5, loc="lower left", framealpha=0.95)
    axis.set_title("Start-up from en, low mode (code 2), band 7, vtune 0.2 V", fontsize=11)
    save(figure, OUTPUT, "make startup-envelope: build/sweeps/startup_sweep_tt (the startup bench at tt), "
         "extracted core, seeded tank noise")
    print(f"t_settle {settle_ns:.2f} ns")


if __name__ == "__main__":
    try:
        main()
    except (SweepError, MeasureError) as error:
        sys.exit(f"startup plot: {error}")
