import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import regulated  # noqa: E402
from measure import MeasureError  # noqa: E402
from printed import figures  # noqa: E402

STEP = 50e-12
FREQ = 1e9
VCC = 1.5
VDD_D = 1.2


def grid(stop):
    return np.arange(0, stop, STEP)


def swing(time, steps, tau=5e-9):
    """A carrier whose amplitude moves toward each (time, amplitude) step with time constant tau."""
    amplitude = np.zeros_like(time)
    level = 0.0
    for index in range(1, len(time)):
        target = 0.0
        for start, value in steps:
            if time[index] >= start:
                target = value
        level += (target - level) * (1 - np.exp(-STEP / tau))
        amplitude[index] = level
    return amplitude * np.sin(2 * np.pi * FREQ * time)


def step(time, at, low=0.0, high=1.0):
    return np.where(time >= at, high, low)


def code_bits(time, codes):
    """Bit voltages at vcc levels for a list of (time, code), least significant first."""
    code = np.zeros_like(time, dtype=int)
    for start, value in codes:
        code[time >= start] = value
    return [VCC * ((code >> bit) & 1) for bit in range(3)]


def write(path, columns):
    time = columns[0]
    rows = [" ".join(f"{time[i]:.9e} {column[i]:.9e}" for column in columns[1:]) for i in range(len(time))]
    path.write_text("\n".join(rows) + "\n")


def clock_file(folder, delays, stop=300e-9):
    """A 32 MHz clock at vdd_d and code bits that change the given delays after edges 2, 3, ..."""
    time = np.arange(0, stop, 10e-12)
    period = 31.25e-9
    clock = VDD_D * ((time % period) < period / 2)
    edges = [(2 + index) * period + delay for index, delay in enumerate(delays)]
    bits = [VDD_D * (np.searchsorted(edges, time, side="right") % 2 == 1), np.zeros_like(time),
            np.zeros_like(time)]
    write(folder / "clock_code.dat", [time, clock, *bits, np.full_like(time, VDD_D)])


def wake_file(path, ready_at, settle_steps, codes, stop=300e-9):
    clock_file(path.parent, [0.55e-9])
    time = grid(stop)
    columns = [time, swing(time, settle_steps), step(time, 5e-9, 0, VCC), step(time, ready_at, 0, VDD_D)]
    columns += code_bits(time, codes)
    columns += [np.full_like(time, VCC), np.full_like(time, VDD_D)]
    write(path, columns)


def run_post(folder, mode):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/reg_post.py", mode], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_crossings_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 1.0])
    assert regulated.crossings(time, value, 0.25) == pytest.approx([0.25, 2.25])
    assert regulated.crossings(time, value, 0.25, rising=False) == pytest.approx([1.75])


def test_held_codes_skip_passing_values():
    time = grid(100e-9)
    bits = code_bits(time, [(0, 7), (30e-9, 5), (30.5e-9, 3), (60e-9, 4)])
    held = regulated.held_values(time, regulated.decode(bits, np.full_like(time, VCC)))
    assert [code for _, code in held] == [7, 3, 4]
    assert held[2][0] == pytest.approx(60e-9)
    assert regulated.changes_between(held, 40e-9, 100e-9) == 1
    assert regulated.changes_between(held, 0, 100e-9) == 2
    assert regulated.code_at(held, 50e-9) == 3


def test_decode_weights():
    bits = [np.array([VCC, 0.0]), np.array([0.0, VCC]), np.array([VCC, VCC])]
    assert list(regulated.decode(bits, np.array([VCC, VCC]))) == [5, 6]


@pytest.mark.parametrize("ready_at, settle_at, expected", [
    (200e-9, 100e-9, 195e-9),
    (100e-9, 200e-9, None),
])
def test_response_takes_the_later_of_ready_and_settling(tmp_path, ready_at, settle_at, expected):
    time = grid(300e-9)
    v_diff = swing(time, [(5e-9, 0.6), (settle_at, 0.3)], tau=2e-9)
    ready = step(time, ready_at, 0, VDD_D)
    result = regulated.response(time, v_diff, ready, VDD_D / 2, 5e-9, time[-1])
    assert result["t_ready"] == pytest.approx(ready_at - 5e-9, abs=0.1e-9)
    if expected is None:
        # the 0.6 to 0.3 V step enters the band of 0.27 to 0.33 V after tau ln(0.3 / 0.03)
        expected = settle_at + 2e-9 * np.log(10) - 5e-9
        assert result["t_settle"] == pytest.approx(expected, abs=0.6e-9)
    assert result["t_response"] == pytest.approx(max(result["t_ready"], result["t_settle"]))
    assert result["t_response"] == pytest.approx(expected, abs=0.6e-9)
    assert result["final"] == pytest.approx(0.3, rel=0.02)


def test_response_ready_low_at_end_fails():
    time = grid(300e-9)
    ready = step(time, 100e-9, 0, VDD_D) - step(time, 250e-9, 0, VDD_D)
    with pytest.raises(MeasureError, match="ready is low"):
        regulated.response(time, swing(time, [(5e-9, 0.4)]), ready, VDD_D / 2, 5e-9, time[-1])


def test_response_ready_never_rises_fails():
    time = grid(300e-9)
    with pytest.raises(MeasureError, match="does not rise"):
        regulated.response(time, swing(time, [(5e-9, 0.4)]), np.full_like(time, VDD_D), VDD_D / 2,
                           5e-9, time[-1])


def test_response_dead_tank_fails():
    time = grid(300e-9)
    with pytest.raises(MeasureError):
        regulated.response(time, swing(time, [(5e-9, 0.001)]), step(time, 100e-9, 0, VDD_D), VDD_D / 2,
                           5e-9, time[-1])


def test_wake_post_prints_known_figures(tmp_path):
    wake_file(tmp_path / "reg_wake.dat", 200e-9, [(5e-9, 0.6), (150e-9, 0.3)],
              [(0, 7), (120e-9, 3), (180e-9, 2)])
    result = run_post(tmp_path, "wake")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["t_ready_ns"] == pytest.approx(195.0, abs=0.5)
    assert found["changes_after_ready"] == 0
    assert found["code"] == 2
    assert found["swing_final_v"] == pytest.approx(0.3, rel=0.02)


def test_wake_post_counts_changes_after_ready(tmp_path):
    wake_file(tmp_path / "reg_wake.dat", 150e-9, [(5e-9, 0.4)],
              [(0, 7), (120e-9, 3), (200e-9, 4), (240e-9, 3)])
    found = figures(run_post(tmp_path, "wake").stdout)
    assert found["changes_after_ready"] == 2
    assert found["code"] == 3


def test_wake_post_counts_changes_from_the_first_ready(tmp_path):
    wake_file(tmp_path / "reg_wake.dat", 150e-9, [(5e-9, 0.4)], [(0, 7), (120e-9, 3), (200e-9, 4)])
    lines = (tmp_path / "reg_wake.dat").read_text().splitlines()
    rows = [line.split() for line in lines]
    for row in rows:
        if 180e-9 <= float(row[0]) < 220e-9:
            row[5] = f"{0.0:.9e}"
    (tmp_path / "reg_wake.dat").write_text("\n".join(" ".join(row) for row in rows) + "\n")
    found = figures(run_post(tmp_path, "wake").stdout)
    assert found["ready_rises"] == 2
    assert found["changes_after_ready"] == 1
    assert found["code"] == 4


def test_wake_post_one_clean_ready(tmp_path):
    wake_file(tmp_path / "reg_wake.dat", 200e-9, [(5e-9, 0.6), (150e-9, 0.3)],
              [(0, 7), (120e-9, 3), (180e-9, 2)])
    assert figures(run_post(tmp_path, "wake").stdout)["ready_rises"] == 1


@pytest.mark.parametrize("content", ["", "1 2 3\n", "0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 x\n" * 5])
def test_wake_post_garbled_file_fails(tmp_path, content):
    (tmp_path / "reg_wake.dat").write_text(content)
    result = run_post(tmp_path, "wake")
    assert result.returncode != 0
    assert "reg_post" in result.stderr


def test_wake_post_missing_file_fails(tmp_path):
    assert run_post(tmp_path, "wake").returncode != 0


def switch_file(path, wake_ready, hi_ready, band_ready=150e-9, late_change=None):
    clock_file(path.parent, [0.55e-9])
    time = grid(900e-9)
    v_diff = swing(time, [(5e-9, 0.5), (60e-9, 0.3), (300e-9, 0.5), (380e-9, 0.45), (600e-9, 0.5),
                          (660e-9, 0.42)], tau=2e-9)
    en = step(time, 5e-9, 0, VCC)
    hi = step(time, 300e-9, 0, VDD_D)
    band0 = VCC - step(time, 600e-9, 0, VCC)
    ready = (step(time, 5e-9 + wake_ready) - step(time, 300e-9) + step(time, 300e-9 + hi_ready)
             - step(time, 600e-9) + step(time, 600e-9 + band_ready)) * VDD_D
    codes = [(0, 7), (60e-9, 2), (300e-9, 7), (380e-9, 5), (600e-9, 7), (660e-9, 6)]
    if late_change is not None:
        codes.append(late_change)
    bits = code_bits(time, sorted(codes))
    current = -(2e-3 + 0.5e-3 * step(time, 300e-9))
    write(path, [time, v_diff, en, hi, band0, ready, *bits, np.full_like(time, VCC), np.full_like(time, VDD_D),
                 current])


@pytest.mark.parametrize("wake_ready, hi_ready, band_ready", [(150e-9, 90e-9, 200e-9), (90e-9, 200e-9, 120e-9)])
def test_switch_post_times_every_change(tmp_path, wake_ready, hi_ready, band_ready):
    switch_file(tmp_path / "reg_switch.dat", wake_ready, hi_ready, band_ready)
    result = run_post(tmp_path, "switch")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["t_ready_ns"] == pytest.approx(wake_ready * 1e9, abs=0.5)
    assert found["t_reswitch_ns"] == pytest.approx(hi_ready * 1e9, abs=0.5)
    assert found["t_reswitch_band_ns"] == pytest.approx(band_ready * 1e9, abs=0.5)
    assert (found["changes_after_ready"], found["band_changes"]) == (0, 0)
    assert (found["wake_changes"], found["wake_ready_rises"]) == (0, 1)
    assert (found["ready_rises"], found["band_ready_rises"]) == (1, 1)
    assert (found["code_low"], found["code_high"], found["code_band6"]) == (2, 5, 6)
    assert found["idd_reg_low_ma"] == pytest.approx(2.0)
    assert found["idd_reg_high_ma"] == pytest.approx(2.5)


def test_switch_post_counts_a_late_change_in_the_hi_window(tmp_path):
    switch_file(tmp_path / "reg_switch.dat", 100e-9, 100e-9, late_change=(500e-9, 4))
    found = figures(run_post(tmp_path, "switch").stdout)
    assert found["changes_after_ready"] == 1
    assert (found["wake_changes"], found["band_changes"]) == (0, 0)
    assert found["code_high"] == 4


def test_switch_post_counts_a_change_in_the_wake(tmp_path):
    switch_file(tmp_path / "reg_switch.dat", 100e-9, 100e-9, late_change=(250e-9, 4))
    found = figures(run_post(tmp_path, "switch").stdout)
    assert found["wake_changes"] == 1
    assert found["changes_after_ready"] == 1
    assert found["code_low"] == 4


def test_switch_post_counts_a_change_after_the_band_change(tmp_path):
    switch_file(tmp_path / "reg_switch.dat", 100e-9, 100e-9, 100e-9, late_change=(850e-9, 5))
    found = figures(run_post(tmp_path, "switch").stdout)
    assert found["band_changes"] == 1
    assert found["changes_after_ready"] == 0
    assert found["code_band6"] == 5


def test_switch_post_needs_every_change(tmp_path):
    switch_file(tmp_path / "reg_switch.dat", 100e-9, 100e-9)
    lines = (tmp_path / "reg_switch.dat").read_text().splitlines()
    fields = [line.split() for line in lines]
    for row in fields:
        row[5] = "0.0"
    (tmp_path / "reg_switch.dat").write_text("\n".join(" ".join(row) for row in fields) + "\n")
    result = run_post(tmp_path, "switch")
    assert result.returncode != 0
    assert "0 edges on hi" in result.stderr


def test_switch_post_band_before_hi_fails(tmp_path):
    switch_file(tmp_path / "reg_switch.dat", 100e-9, 100e-9)
    fields = [line.split() for line in (tmp_path / "reg_switch.dat").read_text().splitlines()]
    for row in fields:
        row[7] = f"{VCC * (float(row[0]) < 200e-9):.3f}"
    (tmp_path / "reg_switch.dat").write_text("\n".join(" ".join(row) for row in fields) + "\n")
    result = run_post(tmp_path, "switch")
    assert result.returncode != 0


def test_post_unknown_mode_fails(tmp_path):
    assert run_post(tmp_path, "stress").returncode != 0


@pytest.mark.parametrize("delays", [[0.5e-9, 0.9e-9, 0.6e-9], [0.9e-9, 0.5e-9, 0.6e-9]])
def test_clock_to_code_takes_the_largest(tmp_path, delays):
    wake_file(tmp_path / "reg_wake.dat", 200e-9, [(5e-9, 0.6), (150e-9, 0.3)],
              [(0, 7), (120e-9, 3), (180e-9, 2)])
    clock_file(tmp_path, delays)
    found = figures(run_post(tmp_path, "wake").stdout)
    assert found["clock_to_code_ns"] == pytest.approx(0.9, abs=0.02)


def test_clock_to_code_without_a_code_edge_fails(tmp_path):
    wake_file(tmp_path / "reg_wake.dat", 200e-9, [(5e-9, 0.6), (150e-9, 0.3)],
              [(0, 7), (120e-9, 3), (180e-9, 2)])
    clock_file(tmp_path, [])
    result = run_post(tmp_path, "wake")
    assert result.returncode != 0
    assert "no code edge" in result.stderr


def test_clock_to_code_missing_file_fails(tmp_path):
    wake_file(tmp_path / "reg_wake.dat", 200e-9, [(5e-9, 0.6), (150e-9, 0.3)],
              [(0, 7), (120e-9, 3), (180e-9, 2)])
    (tmp_path / "clock_code.dat").unlink()
    assert run_post(tmp_path, "wake").returncode != 0
