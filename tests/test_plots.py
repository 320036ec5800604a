import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "plots"))

import sweep_data  # noqa: E402
from sweep_data import SweepError  # noqa: E402

VTUNES = sweep_data.TUNING_VTUNES


def tuning_rows(carrier=None, swing=None, skip=None):
    rows = []
    for index, (band, vtune) in enumerate((b, v) for b in range(8) for v in VTUNES):
        if (band, vtune) == skip:
            continue
        f = carrier(band, vtune) if carrier else 2.7 - 0.06 * band + 0.1 * vtune
        s = swing(band, vtune) if swing else 0.8
        rows.append(f" {index}  {band}  {index}  {vtune}  {index}  {f:.10e}  {index}  {s}")
    return rows


def write(path, rows):
    path.write_text("\n".join(rows) + "\n")
    return path


# tuning sweep

def test_tuning_curves_sorted_by_vtune(tmp_path):
    rows = tuning_rows()
    path = write(tmp_path / "tuning.dat", rows[::-1])
    curves = sweep_data.read_tuning(path)
    vtune, carrier, swing = curves[3]
    assert vtune == pytest.approx(VTUNES)
    assert carrier == pytest.approx([2.52 + 0.1 * v for v in VTUNES])
    assert curves[7][1][0] == pytest.approx(2.7 - 0.42 + 0.02)
    assert swing == pytest.approx([0.8] * len(VTUNES))


def test_tuning_missing_point_fails(tmp_path):
    path = write(tmp_path / "tuning.dat", tuning_rows(skip=(5, 0.65)))
    with pytest.raises(SweepError, match="55 points"):
        sweep_data.read_tuning(path)


def test_tuning_repeated_vtune_fails(tmp_path):
    rows = tuning_rows()
    rows[8] = rows[8].replace("  0.35  ", "  0.2  ")
    with pytest.raises(SweepError, match="band 1"):
        sweep_data.read_tuning(write(tmp_path / "tuning.dat", rows))


def test_tuning_dead_point_fails(tmp_path):
    rows = tuning_rows(swing=lambda band, vtune: 2e-4 if (band, vtune) == (6, 1.1) else 0.8)
    with pytest.raises(SweepError, match="band 6: swing below"):
        sweep_data.read_tuning(write(tmp_path / "tuning.dat", rows))


def test_tuning_no_carrier_fails(tmp_path):
    rows = tuning_rows(carrier=lambda band, vtune: 0.0 if band == 2 else 2.5)
    with pytest.raises(SweepError, match="band 2: no carrier"):
        sweep_data.read_tuning(write(tmp_path / "tuning.dat", rows))


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:20] + [rows[20].replace("2.", "x.", 1)] + rows[21:], "is not numeric"),
    (lambda rows: rows[:20] + [" ".join(rows[20].split()[:6])] + rows[21:], "has 6 columns, not 8"),
    (lambda rows: rows[:20] + [rows[20].replace("0.8", "nan")] + rows[21:], "not finite"),
    (lambda rows: [], "too few rows"),
])
def test_tuning_garbled_fails(tmp_path, change, message):
    with pytest.raises(SweepError, match=message):
        sweep_data.read_tuning(write(tmp_path / "tuning.dat", change(tuning_rows())))


def test_tuning_missing_file_fails(tmp_path):
    with pytest.raises(SweepError, match="was not written"):
        sweep_data.read_tuning(tmp_path / "tuning.dat")


def test_run_folder_missing_fails(tmp_path):
    with pytest.raises(SweepError, match="no run folder"):
        sweep_data.run_folder("tuning", "tt", root=tmp_path)
    folder = tmp_path / "tuning_tt" / "spec" / "tuning" / "tt"
    folder.mkdir(parents=True)
    assert sweep_data.run_folder("tuning", "tt", root=tmp_path) == folder


# tail noise sweep

FREQ = np.linspace(4.5e9, 5.3e9, 81)


def test_suppression_known_ratio():
    rid = np.full(81, 5e-12)
    worst, _ = sweep_data.least_suppression_db(FREQ, rid, 2 * rid, 4.70e9, 5.06e9)
    assert worst == pytest.approx(20 * math.log10(2), abs=1e-9)
    worst, _ = sweep_data.least_suppression_db(FREQ, 2 * rid, rid, 4.70e9, 5.06e9)
    assert worst == pytest.approx(-20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_suppression_least_in_either_order(order):
    reference = np.linspace(20e-12, 40e-12, 81)[::order]
    rid = np.full(81, 5e-12)
    worst, at = sweep_data.least_suppression_db(FREQ, rid, reference, 4.70e9, 5.06e9)
    edge = 4.70e9 if order == 1 else 5.06e9
    assert at == pytest.approx(edge)
    assert worst == pytest.approx(20 * math.log10(np.interp(edge, FREQ, reference) / 5e-12), abs=1e-9)


def test_suppression_ignores_points_outside_window():
    rid = np.full(81, 5e-12)
    reference = np.full(81, 50e-12)
    reference[0] = reference[-1] = 1e-12
    worst, _ = sweep_data.least_suppression_db(FREQ, rid, reference, 4.70e9, 5.06e9)
    assert worst == pytest.approx(20.0, abs=1e-9)


def test_suppression_empty_window_fails():
    rid = np.full(81, 5e-12)
    with pytest.raises(SweepError, match="fewer than two points"):
        sweep_data.least_suppression_db(FREQ, rid, rid, 5.4e9, 5.6e9)


def test_suppression_unequal_or_zero_fails():
    rid = np.full(81, 5e-12)
    with pytest.raises(SweepError, match="unequal"):
        sweep_data.least_suppression_db(FREQ, rid[:80], rid, 4.70e9, 5.06e9)
    with pytest.raises(SweepError, match="not positive"):
        sweep_data.least_suppression_db(FREQ, rid * 0, rid, 4.70e9, 5.06e9)


def test_spectrum_read(tmp_path):
    path = write(tmp_path / "tail_rid_high.dat", [f" {f:.10e}  {5e-12 + 1e-24 * (f - 4.5e9):.10e}" for f in FREQ])
    freq, density = sweep_data.read_spectrum(path)
    assert freq == pytest.approx(FREQ)
    assert density[-1] == pytest.approx(5.8e-12)


@pytest.mark.parametrize("rows, message", [
    ([f"{f:.6e} 5e-12" for f in FREQ[::-1]], "does not rise"),
    ([f"{f:.6e} -5e-12" for f in FREQ], "not positive"),
    ([f"{f:.6e}" for f in FREQ], "has 1 columns, not 2"),
    (["4.5e9 5e-12"], "too few rows"),
])
def test_spectrum_garbled_fails(tmp_path, rows, message):
    with pytest.raises(SweepError, match=message):
        sweep_data.read_spectrum(write(tmp_path / "tail_rid_high.dat", rows))


def test_printed_value(tmp_path):
    log = write(tmp_path / "run.log", ["match_pct_high = -0.0068", "match_pct_low = 0.25", "tail_ma_high = 2.07"])
    assert sweep_data.read_printed(log, "match_pct_low") == pytest.approx(0.25)
    assert sweep_data.read_printed(log, "tail_ma_high") == pytest.approx(2.07)


@pytest.mark.parametrize("rows", [
    ["tail_ma_high = 2.07"],
    ["match_pct_low = 0.25", "match_pct_low = 0.3"],
    ["match_pct_low = abc"],
    ["match_pct_low = nan"],
])
def test_printed_missing_or_garbled_fails(tmp_path, rows):
    with pytest.raises(SweepError):
        sweep_data.read_printed(write(tmp_path / "run.log", rows), "match_pct_low")
