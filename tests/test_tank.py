import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tank_post  # noqa: E402
from measure import MeasureError  # noqa: E402
from printed import figures  # noqa: E402


def write_tank(path, f0, r_p=300.0, q=10.0):
    """A parallel RLC across the sweep, written as ngspice wrdata of real and imaginary parts."""
    freq = np.linspace(*tank_post.SWEEP)
    ratio = freq / f0 - f0 / freq
    z = r_p / (1 + 1j * q * ratio)
    path.write_text("\n".join(f"{f:.9e} {v.real:.9e} {f:.9e} {v.imag:.9e}" for f, v in zip(freq, z)) + "\n")


def band_edges(step_mhz=60.0, span_mhz=100.0):
    """f0 of each band at both vtune ends, band 0 highest, adjacent bands overlapping by span - step."""
    return {(band, vtune): 2.7e9 - band * step_mhz * 1e6 - (span_mhz * 1e6 if vtune == 0.2 else 0.0)
            for band in range(8) for vtune in (0.2, 1.1)}


def write_bands(folder, edges):
    for (band, vtune), f0 in edges.items():
        write_tank(folder / f"tank_b{band}_{0 if vtune == 0.2 else 1}.dat", f0)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/tank_post.py"], cwd=ROOT, env=env, capture_output=True,
                          text=True)


def test_resonance_of_a_known_tank(tmp_path):
    write_tank(tmp_path / "t.dat", 2.437e9)
    assert tank_post.resonance(tmp_path / "t.dat") == pytest.approx(2.437e9, abs=0.2e6)


def test_overlap_of_known_edges(tmp_path):
    write_bands(tmp_path, band_edges(step_mhz=60, span_mhz=100))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["overlap_mhz"] == pytest.approx(40.0, abs=0.5)


@pytest.mark.parametrize("narrow", [1, 5])
def test_overlap_takes_the_least_pair(narrow):
    edges = band_edges()
    for band in range(narrow + 1, 8):
        for vtune in (0.2, 1.1):
            edges[(band, vtune)] -= 70e6
    found = dict(tank_post.overlaps(edges))
    assert min(found.values()) == pytest.approx(-30e6)
    assert min(found, key=found.get) == narrow


def test_gap_between_bands_is_negative():
    found = dict(tank_post.overlaps(band_edges(step_mhz=120, span_mhz=100)))
    assert all(math.isclose(value, -20e6, abs_tol=1e3) for value in found.values())


def test_missing_file_fails(tmp_path):
    edges = band_edges()
    write_bands(tmp_path, edges)
    (tmp_path / "tank_b3_1.dat").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "tank_b3_1.dat" in result.stderr


@pytest.mark.parametrize("content", ["", "1 2 3\n", "1.9e9 1 1.9e9 x\n"])
def test_garbled_file_fails(tmp_path, content):
    (tmp_path / "t.dat").write_text(content)
    with pytest.raises(MeasureError):
        tank_post.resonance(tmp_path / "t.dat")


def test_peak_outside_the_sweep_fails(tmp_path):
    write_tank(tmp_path / "t.dat", 3.5e9)
    with pytest.raises(MeasureError):
        tank_post.resonance(tmp_path / "t.dat")
