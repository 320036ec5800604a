import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from printed import figures  # noqa: E402


def run_post(script, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, f"benches/{script}"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


# band sweep

def band_lines(low_offset=0.0, changes=None, swings=None):
    changes = changes or {}
    swings = swings or {}
    lines = []
    for mode, base in (("high", 2.70e9), ("low", 2.70e9 + low_offset)):
        for band in range(8):
            for vtune in ("0.2", "1.1"):
                freq = base - 55e6 * band + (80e6 if vtune == "1.1" else 0.0)
                freq += changes.get((mode, band, vtune), 0.0)
                swing = swings.get((mode, band, vtune), 0.8 if mode == "high" else 0.6)
                lines.append(f"band_point {mode} {band} {vtune} {freq:.6E} {swing:.4E}")
    return lines


def test_band_case_file():
    points = measure.parse_band_points((CASES / "band_run.log").read_text())[0]
    summary = measure.band_summary(points)
    assert summary["f_low"] == pytest.approx(2.315e9)
    assert summary["f_high"] == pytest.approx(2.768e9)
    assert summary["overlap_min"] == pytest.approx(23e6)
    high = [o for m, _, o in summary["overlaps"] if m == "high"]
    assert high == pytest.approx([25e6] * 7)


@pytest.mark.parametrize("low_offset, f_low, f_high", [
    (-10e6, 2.315e9, 2.770e9),
    (+10e6, 2.325e9, 2.780e9),
])
def test_band_limits_pick_the_narrower_mode(low_offset, f_low, f_high):
    summary = measure.band_summary(measure.parse_band_points("\n".join(band_lines(low_offset)))[0])
    assert summary["f_low"] == pytest.approx(f_low)
    assert summary["f_high"] == pytest.approx(f_high)


@pytest.mark.parametrize("mode, other", [("high", "low"), ("low", "high")])
def test_band_least_overlap_in_either_mode(mode, other):
    changes = {(mode, 6, "0.2"): 20e6, (other, 2, "0.2"): 10e6}
    summary = measure.band_summary(measure.parse_band_points("\n".join(band_lines(0.0, changes)))[0])
    assert summary["overlap_min"] == pytest.approx(5e6)
    worst = min(summary["overlaps"], key=lambda item: item[2])
    assert worst[:2] == (mode, 6)
    assert dict(((m, b), o) for m, b, o in summary["overlaps"])[(other, 2)] == pytest.approx(15e6)


def test_band_negative_overlap_keeps_sign():
    changes = {("low", 3, "0.2"): 40e6}
    summary = measure.band_summary(measure.parse_band_points("\n".join(band_lines(0.0, changes)))[0])
    assert summary["overlap_min"] == pytest.approx(-15e6)


def test_band_post_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "band_run.log").read_text())
    result = run_post("band_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert set(found) == {"f_low_ghz", "f_high_ghz", "overlap_mhz"}
    assert found["f_low_ghz"] == pytest.approx(2.315)
    assert found["f_high_ghz"] == pytest.approx(2.768)
    assert found["overlap_mhz"] == pytest.approx(23.0)
    assert "overlap low 6-7 23.00 MHz" in result.stdout


@pytest.mark.parametrize("bad", [
    "band_point high 3 0.2 2.5e9",
    "band_point high 3 0.2 2.5e9 0.5 0.5",
    "band_point medium 3 0.2 2.5e9 0.5",
    "band_point high 8 0.2 2.5e9 0.5",
    "band_point high 2.5 0.2 2.5e9 0.5",
    "band_point high 3 0.5 2.5e9 0.5",
    "band_point high 3 0.2 2.5GHz 0.5",
    "band_point high 3 0.2 -2.5e9 0.5",
    "band_point high 3 0.2 0 0.5",
    "band_point high 3 0.2 nan 0.5",
    "band_point high 3 0.2 inf 0.5",
    "band_point high 3 0.2 2.5e9 0.5V",
    "band_point high 3 0.2 2.5e9 nan",
])
def test_band_garbled_line_fails(bad):
    lines = band_lines()
    lines[6] = bad
    with pytest.raises(MeasureError):
        measure.parse_band_points("\n".join(lines))


@pytest.mark.parametrize("mode", ["high", "low"])
def test_band_dead_tank_fails(mode):
    # a kick ringing down still crosses zero: 0.18 mVpp read as 2.652 GHz on the first cut
    lines = band_lines(swings={(mode, 0, "0.2"): 0.18e-3})
    with pytest.raises(MeasureError, match="below 0.1 Vpp: " + mode + " 0 0.2"):
        measure.parse_band_points("\n".join(lines))


def test_band_swing_floor_edge():
    points, swings = measure.parse_band_points("\n".join(band_lines(swings={("low", 7, "1.1"): 0.1})))
    assert swings[("low", 7, 1.1)] == pytest.approx(0.1)
    with pytest.raises(MeasureError, match="1 band points"):
        measure.parse_band_points("\n".join(band_lines(swings={("low", 7, "1.1"): 0.099})))


def test_band_post_prints_least_swing(tmp_path):
    lines = band_lines(swings={("high", 5, "1.1"): 0.5, ("low", 2, "0.2"): 0.3})
    (tmp_path / "run.log").write_text("\n".join(lines))
    result = run_post("band_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "least swing high 0.5000 Vpp at band 5 vtune 1.1" in result.stdout
    assert "least swing low 0.3000 Vpp at band 2 vtune 0.2" in result.stdout


def test_band_post_fails_on_dead_point(tmp_path):
    (tmp_path / "run.log").write_text("\n".join(band_lines(swings={("high", 7, "1.1"): 2e-4})))
    result = run_post("band_post.py", tmp_path)
    assert result.returncode != 0
    assert "below" in result.stderr
    assert "f_high_ghz" not in result.stdout


def test_band_duplicate_fails():
    lines = band_lines()
    with pytest.raises(MeasureError, match="duplicated"):
        measure.parse_band_points("\n".join(lines + [lines[9]]))


def test_band_missing_point_fails():
    lines = band_lines()
    del lines[31]
    with pytest.raises(MeasureError, match="missing"):
        measure.parse_band_points("\n".join(lines))


def test_band_post_exits_on_bad_input(tmp_path):
    result = run_post("band_post.py", tmp_path)
    assert result.returncode != 0
    assert "run.log" in result.stderr

    (tmp_path / "run.log").write_text("\n".join(band_lines()[:-1]))
    result = run_post("band_post.py", tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "f_low_ghz" not in result.stdout


# start-up transient

FREQ = 2.44e9
STEP = 4e-12
T_ENABLE = 20e-9


def startup_wave(amplitude, stop=300e-9, enable_at=T_ENABLE):
    time = np.arange(0.0, stop + STEP / 2, STEP)
    v_en = np.clip((time - enable_at) / 100e-12, 0.0, 1.0) * 1.5
    v_diff = amplitude(time) * np.sin(2 * np.pi * FREQ * time + 0.3)
    return time, v_diff, v_en


def exponential(final, tau):
    def amplitude(time):
        rise = 1.0 - np.exp(-np.clip(time - T_ENABLE, 0.0, None) / tau)
        return 1e-5 + final * rise
    return amplitude


def write_wave(path, time, v_diff, v_en):
    np.savetxt(path, np.column_stack((time, v_diff, time, v_en)), fmt="%.9e")


def test_enable_time_rising_edge_only():
    time = np.linspace(0.0, 40e-9, 4001)
    v_en = np.where((time > 5e-9) & (time < 10e-9), 0.0, 1.5)
    v_en[time >= 20e-9] = 1.5
    v_en[(time >= 10e-9) & (time < 20e-9)] = 0.0
    assert measure.enable_time(time, v_en) == pytest.approx(20e-9, abs=0.02e-9)

    with pytest.raises(MeasureError, match="rising"):
        measure.enable_time(time, 1.5 - v_en)


def test_envelope_follows_amplitude():
    time, v_diff, _ = startup_wave(lambda t: 0.2 + 0.1 * t / 300e-9, stop=100e-9)
    t_env, env = measure.envelope(time, v_diff)
    assert len(t_env) == pytest.approx(2 * FREQ * 100e-9, abs=2)
    assert env == pytest.approx(0.2 + 0.1 * t_env / 300e-9, rel=1e-4)


def test_settle_is_last_entry_into_band():
    t_env = np.array([0, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100]) * 1e-9
    env = np.array([0.0, 0.5, 0.95, 1.05, 1.2, 1.2, 1.0, 1.0, 1.0, 1.0, 1.0])
    settle = measure.settle_time(t_env, env, 0.0, 1.0)
    assert settle == pytest.approx(55e-9)

    low = np.array([0.0, 0.5, 0.95, 1.0, 0.8, 0.85, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert measure.settle_time(t_env, low, 0.0, 1.0) == pytest.approx(50e-9 + 10e-9 / 3)


@pytest.mark.parametrize("tau", [20e-9, 30e-9])
def test_startup_exponential_settles_at_known_time(tau):
    time, v_diff, v_en = startup_wave(exponential(0.2, tau))
    result = measure.startup_settle(time, v_diff, v_en)
    assert result["t_enable"] == pytest.approx(T_ENABLE + 50e-12, abs=1e-12)
    assert result["final"] == pytest.approx(0.2, rel=1e-3)
    # 90% of the final swing is reached after tau ln 10, 10% after tau ln(10/9)
    expected = tau * math.log(10) - 50e-12
    assert result["t_settle"] == pytest.approx(expected, abs=0.3e-9)


def test_startup_never_in_band_fails():
    def amplitude(time):
        square = np.where(np.floor(time / 5e-9) % 2 == 0, 0.1, 0.3)
        return np.where(time < T_ENABLE, 1e-5, square)

    with pytest.raises(MeasureError, match="never enters"):
        measure.startup_settle(*startup_wave(amplitude))


def test_startup_no_oscillation_fails():
    with pytest.raises(MeasureError):
        measure.startup_settle(*startup_wave(lambda t: 1e-5 + 0 * t))


@pytest.mark.parametrize("stop, message", [
    (35e-9, "less than 20 ns after the enable"),
    (80e-9, "drifts"),
])
def test_startup_short_run_fails(stop, message):
    with pytest.raises(MeasureError, match=message):
        measure.startup_settle(*startup_wave(exponential(0.2, 20e-9), stop=stop))


def test_startup_late_dip_fails():
    def amplitude(time):
        dip = np.where((time > 283e-9) & (time < 283.5e-9), 0.8, 1.0)
        return exponential(0.2, 20e-9)(time) * dip

    with pytest.raises(MeasureError, match="after settling"):
        measure.startup_settle(*startup_wave(amplitude))


def test_startup_no_enable_edge_fails():
    time, v_diff, v_en = startup_wave(exponential(0.2, 20e-9))
    with pytest.raises(MeasureError, match="enable"):
        measure.startup_settle(time, v_diff, np.zeros_like(v_en))


@pytest.mark.parametrize("slow_file, fast_file", [
    ("startup_b0.dat", "startup_b7.dat"),
    ("startup_b7.dat", "startup_b0.dat"),
])
def test_startup_post_reports_worst_file(tmp_path, slow_file, fast_file):
    write_wave(tmp_path / slow_file, *startup_wave(exponential(0.2, 30e-9)))
    write_wave(tmp_path / fast_file, *startup_wave(exponential(0.25, 20e-9)))
    result = run_post("startup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == ["t_settle_ns"]
    assert found["t_settle_ns"] == pytest.approx(30 * math.log(10) - 0.05, abs=0.3)
    assert f"settle {slow_file} " in result.stdout
    assert f"settle {fast_file} " in result.stdout


@pytest.mark.parametrize("content, message", [
    (None, "no startup_"),
    ("", "empty"),
    ("0 0.1 0\n1e-12 0.1 1e-12 0\n2e-12 0.1 2e-12 0\n", "4 columns"),
    ("0 0.1 0 0\n1e-12 x 1e-12 0\n2e-12 0.1 2e-12 0\n", "not a number"),
])
def test_startup_post_bad_files_fail(tmp_path, content, message):
    if content is not None:
        (tmp_path / "startup_b7.dat").write_text(content)
    result = run_post("startup_post.py", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert "t_settle_ns" not in result.stdout


def test_startup_post_one_bad_file_fails_the_run(tmp_path):
    write_wave(tmp_path / "startup_b0.dat", *startup_wave(exponential(0.2, 20e-9)))
    write_wave(tmp_path / "startup_b7.dat", *startup_wave(exponential(0.2, 20e-9), stop=35e-9))
    result = run_post("startup_post.py", tmp_path)
    assert result.returncode != 0
    assert "startup_b7.dat" in result.stderr


def test_missing_run_folder_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "benches/startup_post.py"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    result = run_post("band_post.py", tmp_path / "absent")
    assert result.returncode != 0
