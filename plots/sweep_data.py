import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SWEEPS = ROOT / "build" / "sweeps"
CORNERS = ("tt", "slow", "fast")
TUNING_VTUNES = (0.2, 0.35, 0.5, 0.65, 0.8, 0.95, 1.1)
TUNING_BANDS = range(8)

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from measure import BAND_SWING_FLOOR_VPP  # noqa: E402
from model.ngspice import SimulationError, read_columns  # noqa: E402


class SweepError(Exception):
    pass


def run_folder(bench, corner, root=SWEEPS):
    folder = Path(root) / f"{bench}_{corner}" / "spec" / bench / corner
    if not folder.is_dir():
        raise SweepError(f"no run folder {folder}")
    return folder


def read_table(path, columns):
    try:
        return read_columns(path, columns)
    except SimulationError as error:
        raise SweepError(str(error)) from None


def save(figure, output, source, right=1.0):
    # the source line names the run and the view
    figure.text(0.01, 0.01, source, fontsize=7.5, color="0.3")
    figure.tight_layout(rect=(0, 0.035, right, 1))
    figure.savefig(output, dpi=110)
    print(f"wrote {output.relative_to(ROOT)}")


def read_printed(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    found = []
    for line in text.splitlines():
        key, sep, value = line.strip().partition(" = ")
        if sep and key == name:
            try:
                found.append(float(value))
            except ValueError:
                raise SweepError(f"bad value of {name}: {line.strip()}") from None
    if len(found) != 1 or not math.isfinite(found[0]):
        raise SweepError(f"{name} printed {len(found)} times or not finite in {Path(path).name}")
    return found[0]


# tuning sweep: wrdata writes an index column before each of band, vtune, carrier and swing

def read_tuning(path):
    table = read_table(path, 8)
    band, vtune, carrier_ghz, swing = table[:, 1], table[:, 3], table[:, 5], table[:, 7]
    expected = len(TUNING_BANDS) * len(TUNING_VTUNES)
    if len(table) != expected:
        raise SweepError(f"{Path(path).name}: {len(table)} points, expected {expected}")

    curves = {}
    for number in TUNING_BANDS:
        rows = np.nonzero(band == number)[0]
        if not np.allclose(np.sort(vtune[rows]), TUNING_VTUNES, atol=1e-6):
            raise SweepError(f"band {number}: vtune points {vtune[rows].tolist()} are not the sweep's")
        order = rows[np.argsort(vtune[rows])]
        if np.any(carrier_ghz[order] <= 0):
            raise SweepError(f"band {number}: no carrier at some vtune")
        # a ring-down still has zero crossings, so a dead tank would read as a carrier
        dead = order[~(swing[order] >= BAND_SWING_FLOOR_VPP)]
        if dead.size:
            raise SweepError(f"band {number}: swing below {BAND_SWING_FLOOR_VPP} Vpp at vtune "
                             f"{', '.join(f'{v:g}' for v in vtune[dead])}")
        curves[number] = (vtune[order], carrier_ghz[order], swing[order])
    return curves


# tail noise sweep: frequency and collector noise in A/sqrt(Hz)

def read_spectrum(path):
    table = read_table(path, 2)
    freq, density = table[:, 0], table[:, 1]
    if np.any(np.diff(freq) <= 0):
        raise SweepError(f"{Path(path).name}: frequency does not rise")
    if np.any(density <= 0):
        raise SweepError(f"{Path(path).name}: noise density is not positive")
    return freq, density


def least_suppression_db(freq, rid, reference, low, high):
    freq, rid, reference = (np.asarray(a, dtype=float) for a in (freq, rid, reference))
    if not freq.shape == rid.shape == reference.shape:
        raise SweepError("spectra of unequal length")
    if np.any(rid <= 0) or np.any(reference <= 0):
        raise SweepError("noise density is not positive")
    slack = 1e-6 * high
    inside = (freq >= low - slack) & (freq <= high + slack)
    if np.count_nonzero(inside) < 2:
        raise SweepError(f"fewer than two points between {low:g} and {high:g} Hz")
    suppression = 20 * np.log10(reference[inside] / rid[inside])
    worst = int(np.argmin(suppression))
    return float(suppression[worst]), float(freq[inside][worst])
