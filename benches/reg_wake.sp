* reg_wake: regulated wake from the enable edge, low target, band 7, vtune 0.2 V
.include ../spice/vco.spice
.include drive.spice
.include reg_pins.spice
.include fixtures.spice

.param band=7 code=0 vt=0.2 noise_density=0 regulated=1 high_target=0 clocked=1

* the clock rises 1 ns before en, so the first edge after en comes a whole period later
ven en_drive 0 pulse(0 {vdd} 5n 100p 100p 1 2)
iac cp cn dc 0 ac 1

* tank noise as tones, seeded, at the density of the tank's loss that the noise analysis finds
.include tank_noise.spice

.control
set num_threads=1
* ngspice drops trtol to 1 once the circuit holds XSPICE devices; the analog benches' 7 is kept,
* with the step held to 20 ps as in the startup bench
set xtrtol=7
foreach n 1 2 3 4 5 6
  altermod xvco.xcore.xcvar$n:dsubw tlevc=1
end

* tank resistance and noise current density before the enable edge, with the register held
ac lin 201 2.0g 2.9g
let zmag = mag(v(cp) - v(cn))
let rp = vecmax(zmag)
if rp > 0
  set rp_ohm = "$&rp"
else
  echo "no tank resistance found"
  quit 1
end
noise v(cp,cn) iac lin 201 2.0g 2.9g
let density = vecmax(noise1.onoise_spectrum)^2 / $rp_ohm^2
echo "tank rp $rp_ohm ohm, noise $&density A2/Hz"
set density_a = "$&density"
destroy all

* the wake, with the controller's RTL
alterparam noise_density=$density_a
alterparam cosim=1
reset
foreach n 1 2 3 4 5 6
  altermod xvco.xcore.xcvar$n:dsubw tlevc=1
end
save v(cp) v(cn) v(en) v(ready) v(xvco.code0) v(xvco.code1) v(xvco.code2) v(vcc) v(vdd_d) v(clk)
+ v(xvco.code_d0) v(xvco.code_d1) v(xvco.code_d2)
tran 20p 365n 0 20p
let vdiff = v(cp) - v(cn)
wrdata clock_code.dat v(clk) v(xvco.code_d0) v(xvco.code_d1) v(xvco.code_d2) v(vdd_d)
wrdata reg_wake.dat vdiff v(en) v(ready) v(xvco.code0) v(xvco.code1) v(xvco.code2) v(vcc) v(vdd_d)
.endc
.end
