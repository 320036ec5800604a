import sys
from pathlib import Path

import re

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import gen_tones  # noqa: E402


def test_committed_file_is_the_generator_output():
    assert (ROOT / "benches" / "tank_noise.spice").read_text() == gen_tones.text()


def test_tone_power_equals_density_times_bandwidth():
    """The deck's expression at a known density: mean square current = S x (span + one spacing)."""
    density = 4e-23
    freqs, phases = gen_tones.tones()
    deck = (ROOT / "benches" / "tank_noise.spice").read_text()
    factor, spacing = re.search(r"sqrt\((\d+)\*noise_density\*([0-9.e+-]+)\)", deck).groups()
    amplitude = np.sqrt(float(factor) * density * float(spacing))
    # 50 ns at 2 ps: a whole number of periods of every tone (20 MHz grid)
    time = np.arange(0, 50e-9, 2e-12)
    current = sum(amplitude * np.sin(2 * np.pi * f * time + p) for f, p in zip(freqs, phases))
    expected = density * gen_tones.SPACING_HZ * len(freqs)
    assert abs(np.mean(current**2) / expected - 1) < 0.05


def test_tones_cover_every_carrier_once():
    freqs, phases = gen_tones.tones()
    assert freqs[0] == gen_tones.LOW_HZ and abs(freqs[-1] - gen_tones.HIGH_HZ) < 1
    assert np.allclose(np.diff(freqs), gen_tones.SPACING_HZ)
    assert len(set(np.round(phases, 6))) == len(phases)
