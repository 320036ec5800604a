import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import added_cap  # noqa: E402
from extract import ExtractError  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "added_cap.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_known_sums():
    found = added_cap.added((CASES / "added_cap_known.spice").read_text(), ["inp", "inn", "outp"])
    assert sum(found["inp"].values()) == pytest.approx(4e-15)
    assert found["inp"]["outp"] == pytest.approx(2e-15)
    assert sum(found["inn"].values()) == pytest.approx(4e-15)
    assert sum(found["outp"].values()) == pytest.approx(2e-15)


def test_both_orders_of_a_pair():
    text = "* t\n.subckt t a b\nC1 a b 1f\nC2 b a 3f\n.ends\n"
    found = added_cap.added(text, ["a", "b"])
    assert found["a"]["b"] == pytest.approx(4e-15)
    assert found["b"]["a"] == pytest.approx(4e-15)


def test_unequal_nets_not_swapped():
    found = added_cap.added((CASES / "added_cap_known.spice").read_text(), ["outn", "inn"])
    assert sum(found["outn"].values()) == pytest.approx(1.25e-15)
    assert sum(found["inn"].values()) == pytest.approx(4e-15)


def test_command_line():
    result = run(CASES / "added_cap_known.spice", "inp", "outn")
    assert result.returncode == 0, result.stderr
    assert "added on inp: 4.00 fF (vss 2.00, outp 2.00)" in result.stdout
    assert "added on outn: 1.25 fF (vss 1.00, net_a 0.25)" in result.stdout


def test_missing_net_fails():
    assert run(CASES / "added_cap_known.spice", "nowhere").returncode == 1
    with pytest.raises(ExtractError):
        added_cap.added((CASES / "added_cap_known.spice").read_text(), ["nowhere"])


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.spice", "inp").returncode == 1


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("* g\n.subckt g a b\nC1 a b lots\n.ends\n")
    assert run(path, "a").returncode == 1
