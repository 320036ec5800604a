* reg_switch: kicked wake from the enable edge in the regulated low target, then hi from 0 to 1
* once held, band 7, vtune 0.2 V; the band change runs beside it in reg_band
.include ../spice/vco.spice
.include drive.spice
.include reg_pins.spice
.include fixtures.spice

* the change comes 340 ns after en, over 100 ns after the wake's ready at tt, and leaves 380 ns,
* enough to measure a response up to 360 ns with 20 ns held after it
.param band=7 code=7 vt=0.2 regulated=1 high_target=0 clocked=1 cosim=1
.param high_step=1 high_step_time=342n
ven en_drive 0 pulse(0 {vdd} 2n 100p 100p 1 2)
ikick cp cn pulse(0 1m 3n 50p 50p 0.2n 1)

.control
set num_threads=1
* ngspice drops trtol to 1 once the circuit holds XSPICE devices; the analog benches' 7 is kept,
* with the step held to 20 ps
set xtrtol=7
foreach n 1 2 3 4 5 6
  altermod xvco.xcore.xcvar$n:dsubw tlevc=1
end
save v(cp) v(cn) v(en) v(hi) v(ready) v(xvco.code0) v(xvco.code1) v(xvco.code2)
+ v(vcc) v(vdd_d) i(vvcc) v(clk) v(xvco.code_d0) v(xvco.code_d1) v(xvco.code_d2)
tran 20p 722n 0 20p
let vdiff = v(cp) - v(cn)
wrdata reg_switch.dat vdiff v(en) v(hi) v(ready) v(xvco.code0) v(xvco.code1) v(xvco.code2)
+ v(vcc) v(vdd_d) i(vvcc)
wrdata clock_code.dat v(clk) v(xvco.code_d0) v(xvco.code_d1) v(xvco.code_d2) v(vdd_d)
.endc
.end
