import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import macro_netlist  # noqa: E402
from extract import ExtractError  # noqa: E402


def test_tied_devices_left_out():
    text, dropped = macro_netlist.strip_tied((CASES / "macro_tied.spice").read_text())
    names = [line.split()[0] for line in text.splitlines() if line and not line.startswith(("*", "."))]
    assert dropped == 2
    assert names == ["X0", "X25", "X26", "X27", "Cw0"]
    assert "X26 c tb te vss npn13g2 nx=5" in text
    assert text.splitlines()[-1] == ".ends"


def test_partly_tied_device_kept():
    text = "* t\n.subckt t a vss\nX1 vss vss a vss npn13g2 nx=1\nX2 a a a a npn13g2 nx=1\n.ends\n"
    stripped, dropped = macro_netlist.strip_tied(text)
    assert dropped == 1
    assert "X1 vss vss a vss" in stripped and "X2" not in stripped


def test_short_npn_line_fails():
    with pytest.raises(ExtractError):
        macro_netlist.strip_tied("* t\n.subckt t a\nX1 a a npn13g2 nx=1\n.ends\n")


def test_no_subckt_fails():
    with pytest.raises(ExtractError):
        macro_netlist.strip_tied("* t\nX1 a b c d npn13g2 nx=1\n")


def test_command_line(tmp_path):
    out = tmp_path / "macro" / "tail.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "macro_netlist.py"),
                             str(CASES / "macro_tied.spice"), str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "2 devices" in result.stdout
    assert out.read_text().startswith("* macro_tied.spice for the whole macro")


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "macro_netlist.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
