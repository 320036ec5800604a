import sys

from measure import MeasureError, band_summary, parse_band_points, read_text, run_dir


def main():
    text = read_text(run_dir() / "run.log")
    points, swings = parse_band_points(text)
    summary = band_summary(points)

    for mode in ("high", "low"):
        print(f"range {mode} {summary['f_lo'][mode] / 1e9:.4f} to {summary['f_hi'][mode] / 1e9:.4f} GHz")
    for mode in ("high", "low"):
        (_, band, vtune), least = min(((k, v) for k, v in swings.items() if k[0] == mode), key=lambda kv: kv[1])
        print(f"least swing {mode} {least:.4f} Vpp at band {band} vtune {vtune}")
    for mode, band, overlap in summary["overlaps"]:
        print(f"overlap {mode} {band}-{band + 1} {overlap / 1e6:.2f} MHz")

    print(f"f_low_ghz = {summary['f_low'] / 1e9:.6f}")
    print(f"f_high_ghz = {summary['f_high'] / 1e9:.6f}")
    print(f"overlap_mhz = {summary['overlap_min'] / 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"band_post: {error}")
