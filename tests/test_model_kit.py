import os
import subprocess
from pathlib import Path

import pytest

from model import equations as eq
from model.ngspice import parse_results

MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# one core half (npn13G2, Nx 2) at the current it takes in high mode, base driven from a source,
# emitter fed by a current and held at ac ground, collector current read as 1 V per A
DECK = """* base resistance of a core device against its .noise contribution
.lib {models}/cornerHBT.lib hbt_typ
.temp {temp}
vcc c 0 1.5
vb b 0 dc 0.85 ac 1
ie e 0 0.65m
ce e 0 1
vsense c cc 0
xq cc b e 0 npn13G2 Nx=2
hsense out 0 vsense 1
.control
set num_threads=1
op
let gx = @q.xq.qnpn13g2[gx]
let rbx = @xq:npn13g2_nx_vbic[rbx]
let xrbx = @xq:npn13g2_nx_vbic[xrbx]
let tnom = @xq:npn13g2_nx_vbic[tnom]
echo "result gx = $&gx"
echo "result rbx = $&rbx"
echo "result xrbx = $&xrbx"
echo "result tnom = $&tnom"
noise v(out) vb lin 1 1meg 1meg 1
print all
.endc
.end
"""


def noise_parts(text):
    parts = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name.strip().startswith(("onoise", "inoise")):
            parts[name.strip()] = float(value)
    return parts


@pytest.mark.parametrize("temp", [-20, 27, 85])
def test_base_resistance_against_its_noise(tmp_path, temp):
    if not MODELS.is_dir():
        pytest.fail("PDK_ROOT does not hold the ihp-sg13g2 ngspice models")
    deck = tmp_path / "rb.sp"
    deck.write_text(DECK.format(models=MODELS, temp=temp))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = parse_results(result.stdout)
    r_b = eq.base_resistance(found["rbx"], found["xrbx"], found["tnom"], temp, found["gx"])

    # the base resistances sit in series with the base source, so their output noise over the
    # source's own gain is their thermal density, 4kT r_B
    parts = noise_parts(result.stdout)
    gain_squared = (parts["onoise_spectrum"] / parts["inoise_spectrum"]) ** 2
    density = parts["onoise_q.xq.qnpn13g2_rb"] ** 2 + parts["onoise_q.xq.qnpn13g2_rbi"] ** 2
    r_noise = density / (4 * eq.kt(temp) * gain_squared)
    assert r_b == pytest.approx(r_noise, rel=0.02)
    assert 20 < r_b < 80


# a kit rppd between a held node and the sensed ground, noise read at the model's offset
RESISTOR_DECK = """* poly resistor noise at the offset
.lib {models}/cornerRES.lib res_typ
.temp 27
vin in 0 dc 0 ac 1
xr in nsense 0 rppd w=2e-6 l=3.43e-6 m=1 b=0
vsense nsense 0 0
hsense out 0 vsense 1
.control
set num_threads=1
noise v(out) vin lin 1 1meg 1meg
let density = onoise_spectrum^2
echo "result density = $&density"
.endc
.end
"""


def test_rppd_makes_thermal_noise_at_the_offset(tmp_path):
    if not MODELS.is_dir():
        pytest.fail("PDK_ROOT does not hold the ihp-sg13g2 ngspice models")
    # rppd is an OSDI model, which the kit's own spiceinit loads
    (tmp_path / ".spiceinit").write_text((MODELS.parent / ".spiceinit").read_text())
    deck = tmp_path / "rppd.sp"
    deck.write_text(RESISTOR_DECK.format(models=MODELS))
    environ = {**os.environ, "PDK": "ihp-sg13g2"}
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, env=environ)
    assert result.returncode == 0, result.stdout + result.stderr
    density = parse_results(result.stdout)["density"]

    # 70e-6 / w + 260 l / w of the kit's symbol, 479.6 Ohm
    resistance = 70e-6 / 2e-6 + 260.0 * 3.43e-6 / 2.006e-6
    assert density == pytest.approx(4 * eq.kt(27) / resistance, rel=0.05)
