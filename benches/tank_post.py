import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import BANDS, VTUNES, MeasureError, run_dir  # noqa: E402
from model.equations import tank_from_impedance  # noqa: E402
from model.ngspice import SimulationError, read_columns  # noqa: E402

SWEEP = (1.9e9, 3.1e9, 1201)


def resonance(path):
    """f0 of one wrdata file of the tank's real and imaginary impedance over the sweep."""
    try:
        data = read_columns(path, 4)
    except SimulationError as error:
        raise MeasureError(str(error)) from None
    freq = np.linspace(*SWEEP)
    if len(data) != len(freq) or np.max(np.abs(data[:, 0] - freq)) > 1.0:
        raise MeasureError(f"{path.name} does not hold the sweep")
    try:
        return tank_from_impedance(freq, data[:, 1] + 1j * data[:, 3])["f0"]
    except ValueError as error:
        raise MeasureError(f"{path.name}: {error}") from None


def overlaps(points):
    """Overlap of each band with the next lower band, over both ends of vtune."""
    found = []
    for band in BANDS[:-1]:
        top_of_lower = max(points[(band + 1, v)] for v in VTUNES)
        bottom_of_upper = min(points[(band, v)] for v in VTUNES)
        found.append((band, top_of_lower - bottom_of_upper))
    return found


def main():
    folder = run_dir()
    points = {(band, vtune): resonance(folder / f"tank_b{band}_{step}.dat")
              for band in BANDS for step, vtune in enumerate(VTUNES)}
    for band in BANDS:
        print(f"band {band}: {points[(band, VTUNES[0])] / 1e9:.4f} to {points[(band, VTUNES[1])] / 1e9:.4f} GHz")
    found = overlaps(points)
    for band, overlap in found:
        print(f"overlap {band}-{band + 1} {overlap / 1e6:.2f} MHz")
    print(f"overlap_mhz = {min(overlap for _, overlap in found) / 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"tank_post: {error}")
