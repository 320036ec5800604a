* reg_switch: regulated wake from the enable edge in the low target, as reg_wake, then hi from 0 to 1
* once held, then band 7 to 6 in the high target once held again, vtune 0.2 V
.include ../spice/vco.spice
.include drive.spice
.include reg_pins.spice
.include fixtures.spice

* the wake is reg_wake's up to the hi change, so its figures stand for reg_wake's at the corners.
* hi rises 340 ns after en, 60 ns after the wake's ready at tt, and the band steps 300 ns later;
* each window measures a response up to 280 ns with 20 ns held after it
.param band=7 code=0 vt=0.2 noise_density=0 regulated=1 high_target=0 clocked=1
.param high_step=1 high_step_time=345n band_step=-1 band_step_time=645n
ven en_drive 0 pulse(0 {vdd} 5n 100p 100p 1 2)
iac cp cn dc 0 ac 1
.include tank_noise.spice

.control
set num_threads=1
* ngspice drops trtol to 1 once the circuit holds XSPICE devices; the analog benches' 7 is kept,
* with the step held to 20 ps
set xtrtol=7
foreach n 1 2 3 4 5 6
  altermod xvco.xcore.xcvar$n:dsubw tlevc=1
end

* tank resistance and noise current density before the enable edge, as in reg_wake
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

alterparam noise_density=$density_a
alterparam cosim=1
reset
foreach n 1 2 3 4 5 6
  altermod xvco.xcore.xcvar$n:dsubw tlevc=1
end
save v(cp) v(cn) v(en) v(hi) v(band0) v(ready) v(xvco.code0) v(xvco.code1) v(xvco.code2)
+ v(vcc) v(vdd_d) i(vvcc) v(clk) v(xvco.code_d0) v(xvco.code_d1) v(xvco.code_d2)
tran 20p 945n 0 20p
let vdiff = v(cp) - v(cn)
wrdata reg_switch.dat vdiff v(en) v(hi) v(band0) v(ready) v(xvco.code0) v(xvco.code1) v(xvco.code2)
+ v(vcc) v(vdd_d) i(vvcc)
wrdata clock_code.dat v(clk) v(xvco.code_d0) v(xvco.code_d1) v(xvco.code_d2) v(vdd_d)
.endc
.end
