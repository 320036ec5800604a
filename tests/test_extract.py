import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import extract  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def rebuild(magic):
    return extract.rebuild(magic, case("extract_schematic.spice"))


def elements(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line and not line.startswith(("*", "."))}


def test_known_netlist():
    text, added, kept, dropped = rebuild(case("extract_known.spice"))
    lines = text.splitlines()
    assert lines[2] == ".subckt vco_core vcc vss cp cn e vtune band0 band1 band2"
    found = elements(text)

    # npn13G2 and svaricap come from the schematic, the strays and the dummy go
    assert found["XQ1A"][:5] == ["cp", "base1", "e", "vss", "npn13G2"]
    assert found["XQ2A"][:4] == ["cn", "base2", "e", "vss"]
    assert found["XCVAR1"][:5] == ["gate_p", "vtune", "gate_n", "vss", "sg13_hv_svaricap"]
    assert not [line for line in lines if "lv_pmos" in line or "npn13g2" in line]

    # MOS, resistor and MIM kept as drawn
    assert found["X4"][:5] == ["plate_p0", "bank_gate0", "plate_n0", "vss", "sg13_hv_nmos"]
    assert found["X3"][:3] == ["cn", "base1", "cap_cmim"]
    assert found["X5"][:4] == ["vcc", "base1", "vss", "rppd"]

    # the capacitor to a floating node and the zero one are dropped
    assert sorted(name for name in found if name.startswith("C")) == ["C0", "C1", "C2", "C3", "C6", "C7"]
    assert (kept, dropped) == (6, 2)

    assert sum(added["cp"].values()) == pytest.approx(16.25e-15, abs=1e-19)
    assert sum(added["cn"].values()) == pytest.approx(13.25e-15, abs=1e-19)
    assert added["cp"]["plate_p0"] == pytest.approx(1.25e-15)
    assert added["cn"]["base1"] == pytest.approx(0.75e-15)
    assert added["cp"]["cn"] == added["cn"]["cp"] == pytest.approx(2.5e-15)


def test_missing_varicap_fails():
    with pytest.raises(extract.ExtractError, match="varicap"):
        rebuild(case("extract_missing_varicap.spice"))


def test_garbled_line_fails():
    with pytest.raises(extract.ExtractError, match="line 21"):
        rebuild(case("extract_garbled.spice"))


def test_unknown_device_fails():
    magic = case("extract_known.spice").replace("C7 gate_p vss 4f", "X11 cp cn garbage here")
    with pytest.raises(extract.ExtractError, match="no known device model"):
        rebuild(magic)


def test_missing_npn_fails():
    magic = case("extract_known.spice").replace("X1 cn base2 ", "X1 cn vss ")
    with pytest.raises(extract.ExtractError, match="npn13G2 with collector cn and base base2"):
        rebuild(magic)


def test_no_capacitors_fails():
    magic = "\n".join(line for line in case("extract_known.spice").splitlines() if not line.startswith("C"))
    with pytest.raises(extract.ExtractError, match="no capacitors"):
        rebuild(magic)


def test_command_line(tmp_path):
    out = tmp_path / "vco_core.spice"
    arguments = [sys.executable, str(ROOT / "layout" / "extract.py"), "--schematic",
                 str(CASES / "extract_schematic.spice"), "--out", str(out), "--magic"]
    good = subprocess.run(arguments + [str(CASES / "extract_known.spice")], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "added on cp: 16.25 fF" in good.stdout and "added on cn: 13.25 fF" in good.stdout
    assert out.exists()
    bad = subprocess.run(arguments + [str(CASES / "extract_garbled.spice")], capture_output=True, text=True)
    assert bad.returncode == 1
    assert "not understood" in bad.stderr


@pytest.mark.parametrize("second", ["X2 b g a vss", "X2 a g b vss"])
def test_fingers_merge_into_one_device(second):
    fingers = [("X1", "sg13_hv_nmos", ["a", "g", "b", "vss"], ["ad=2p", "pd=10u", "as=1p", "ps=5u", "w=10u", "l=0.45u"]),
               (second.split()[0], "sg13_hv_nmos", second.split()[1:], ["ad=3p", "pd=12u", "as=4p", "ps=14u", "w=10u", "l=0.45u"]),
               ("X3", "sg13_hv_nmos", ["a", "g2", "b", "vss"], ["ad=1p", "pd=1u", "as=1p", "ps=1u", "w=2u", "l=0.45u"])]
    merged = {name: (nets, dict(word.split("=") for word in parameters))
              for name, _, nets, parameters in extract.merge_fingers(fingers)}
    assert sorted(merged) == ["X1", "X3"]
    nets, values = merged["X1"]
    assert nets == ["a", "g", "b", "vss"]
    assert float(values["w"]) == pytest.approx(20e-6)
    assert values["ng"] == "2"
    # junctions follow their nets whichever way round the finger was drawn
    drain_area = 2e-12 + (4e-12 if second.startswith("X2 b") else 3e-12)
    assert float(values["ad"]) == pytest.approx(drain_area)
    assert float(values["ad"]) + float(values["as"]) == pytest.approx(10e-12)
    assert float(merged["X3"][1]["w"]) == pytest.approx(2e-6)
    assert merged["X3"][1]["ng"] == "1"
