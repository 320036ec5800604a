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
    text, added, kept, dropped, removed = rebuild(case("extract_known.spice"))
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


def test_lone_varicap_footprint():
    inside = extract.footprint(case("extract_varicap_lone.spice"))
    assert inside["gate_gate"] == pytest.approx(9.97547e-15)
    assert inside["gate_well"] == pytest.approx((9.6427e-15 + 9.73262e-15) / 2)
    assert inside["gate_bn"] == pytest.approx((1.84786e-15 + 1.80556e-15) / 2)
    assert inside["well_bn"] == pytest.approx(0.01389e-15)


def with_varicap_metal(magic):
    extra = ["C8 gate_p gate_n 15f", "C9 gate_n gate_p 5f", "C10 gate_p vtune 12f", "C11 gate_n vtune 10f",
             "C12 gate_n vss 3f", "C13 vtune vss 1f", "C14 cp gate_p 2f"]
    return magic.replace(".ends", "\n".join(extra) + "\n.ends")


def test_footprint_taken_off():
    inside = {"gate_gate": 10e-15, "gate_well": 9e-15, "gate_bn": 2e-15, "well_bn": 0.5e-15}
    magic = with_varicap_metal(case("extract_known.spice"))
    text, added, kept, dropped, removed = extract.rebuild(magic, case("extract_schematic.spice"), inside)
    found = elements(text)

    # gate_p-gate_n 20 fF less 10, shared in proportion; gate_p-vss 4 less 2
    assert float(found["C8"][2]) == pytest.approx(7.5e-15)
    assert float(found["C9"][2]) == pytest.approx(2.5e-15)
    assert float(found["C10"][2]) == pytest.approx(3e-15)
    assert float(found["C11"][2]) == pytest.approx(1e-15)
    assert float(found["C7"][2]) == pytest.approx(2e-15)
    assert float(found["C12"][2]) == pytest.approx(1e-15)
    assert float(found["C13"][2]) == pytest.approx(0.5e-15)
    assert removed == pytest.approx(10e-15 + 2 * 9e-15 + 2 * 2e-15 + 0.5e-15)

    # the tank's own pairs are left alone
    assert float(found["C14"][2]) == pytest.approx(2e-15)
    assert added["cp"]["gate_p"] == pytest.approx(2e-15)
    assert sum(added["cp"].values()) == pytest.approx(18.25e-15, abs=1e-19)


def test_footprint_larger_than_core_fails():
    inside = {"gate_gate": 30e-15, "gate_well": 9e-15, "gate_bn": 2e-15, "well_bn": 0.5e-15}
    magic = with_varicap_metal(case("extract_known.spice"))
    with pytest.raises(extract.ExtractError, match="gate_n gate_p: 30.00 fF inside"):
        extract.rebuild(magic, case("extract_schematic.spice"), inside)


def test_lone_varicap_garbled_fails():
    lone = case("extract_varicap_lone.spice")
    with pytest.raises(extract.ExtractError, match="end devices"):
        extract.footprint("\n".join(line for line in lone.splitlines() if not line.startswith("X3")))
    with pytest.raises(extract.ExtractError, match="not its own"):
        extract.footprint(lone.replace("C5 dw_48_n2# a_1197_n104#", "C5 dw_48_n2# elsewhere"))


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
    magic = tmp_path / "known.spice"
    magic.write_text(with_varicap_metal(case("extract_known.spice")))
    arguments = [sys.executable, str(ROOT / "layout" / "extract.py"), "--schematic",
                 str(CASES / "extract_schematic.spice"), "--out", str(out),
                 "--varicap-magic", str(CASES / "extract_varicap_lone.spice"), "--magic"]
    good = subprocess.run(arguments + [str(magic)], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "added on cp: 18.25 fF" in good.stdout and "added on cn: 13.25 fF" in good.stdout
    assert "33.02 fF taken off" in good.stdout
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
