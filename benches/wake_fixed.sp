* wake_fixed: peak forward V_BC of the core pair over the whole wake in fixed high mode, band 0,
* vtune 1.1 V, on the fixed-mode view (the regulated high target's wake is benches/wake_stress.sp)
.include ../spice/vco.spice
.include drive.spice
.include pins.spice
.include fixtures.spice

.param band=0 code=7 vt=1.1 noise_density=0
ven en_drive 0 pulse(0 {vdd} 5n 100p 100p 1 2)
iac cp cn dc 0 ac 1
* tank noise as tones, seeded, at the density of the tank's loss that the noise analysis finds
.include tank_noise.spice

.control
set num_threads=1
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
reset
foreach n 1 2 3 4 5 6
  altermod xvco.xcore.xcvar$n:dsubw tlevc=1
end
save v(cp) v(cn) v(xvco.xcore.base1) v(xvco.xcore.base2)
* the fixed wake settles within 300 ns
tran 20p 305n 0 20p
let vbc_p = v(xvco.xcore.base1) - v(cp)
let vbc_n = v(xvco.xcore.base2) - v(cn)
meas tran vbc1 max vbc_p from=5n
meas tran vbc2 max vbc_n from=5n
let vbc = max(vbc1, vbc2)
let vdiff = v(cp) - v(cn)
meas tran swing_max max vdiff from=285n
meas tran swing_min min vdiff from=285n
let swing = swing_max - swing_min
echo "wake fixed high mode, final swing $&swing Vpp"
echo "vbc_wake_fixed_v = $&vbc"
.endc
.end
