* wake_stress: peak forward V_BC of the core pair over the whole wake, band 0, vtune 1.1 V, in the
* regulated high target, whole macro with the controller's RTL (the fixed high mode's wake is
* benches/wake_fixed.sp, on the fixed-mode view, which costs a fifth as much)
.include ../spice/vco.spice
.include drive.spice
.include reg_pins.spice
.include fixtures.spice

.param band=0 code=7 vt=1.1 noise_density=0 regulated=1 high_target=1 clocked=1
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

* tank noise density before the enable edge, as in the startup bench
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
save v(cp) v(cn) v(xvco.xcore.base1) v(xvco.xcore.base2) v(ready) v(vdd_d)
* ready comes about 220 ns after en here; a search that runs past the end leaves no figure
tran 20p 265n 0 20p
let vbc_p = v(xvco.xcore.base1) - v(cp)
let vbc_n = v(xvco.xcore.base2) - v(cn)
meas tran vbc1 max vbc_p from=5n
meas tran vbc2 max vbc_n from=5n
let vbc = max(vbc1, vbc2)
let vdiff = v(cp) - v(cn)
meas tran swing_max max vdiff from=245n
meas tran swing_min min vdiff from=245n
let swing = swing_max - swing_min
* the search must end, else this was not a regulated wake
let half = v(vdd_d)[0] / 2
meas tran ready_at when v(ready)=$&half rise=1
let ready_ns = (ready_at - 5n) * 1e9
echo "wake regulated, ready after $&ready_ns ns, final swing $&swing Vpp"
* the figure rests on ready_at, so a search that never ends leaves it unprinted
let vbc_out = vbc + 0*ready_at
echo "vbc_wake_v = $&vbc_out"
.endc
.end
