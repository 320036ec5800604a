* startup: whole vco from the enable edge, low mode, vtune 0.2 V, bands 7 and 0
.include ../spice/vco.spice
.include drive.spice
.include pins.spice
.include fixtures.spice

.param band=7 code=2 vt=0.2 noise_density=0
ven en_drive 0 pulse(0 {vdd} 5n 100p 100p 1 2)
iac cp cn dc 0 ac 1

* tank noise as seeded tones at the density of the tank's loss that the noise analysis finds;
* a sampled source (trrandom) set a breakpoint every 20 ps and cost about four times the time points
.include tank_noise.spice

.control
set num_threads=1
foreach band 7 0
  alterparam band=$band
  alterparam noise_density=0
  reset
  * the varicap well diode is held at constant vj, as in the other benches
  foreach n 1 2 3 4 5 6
    altermod xvco.xcore.xcvar$n:dsubw tlevc=1
  end

  * tank resistance and noise current density before the enable edge
  ac lin 201 2.0g 2.9g
  let zmag = mag(v(cp) - v(cn))
  let rp = vecmax(zmag)
  if rp > 0
    set rp_ohm = "$&rp"
  else
    echo "no tank resistance found in band $band"
    quit 1
  end
  noise v(cp,cn) iac lin 201 2.0g 2.9g
  let density = vecmax(noise1.onoise_spectrum)^2 / $rp_ohm^2
  echo "tank band $band rp $rp_ohm ohm, noise $&density A2/Hz"
  set density_a = "$&density"
  destroy all

  alterparam noise_density=$density_a
  reset
  foreach n 1 2 3 4 5 6
    altermod xvco.xcore.xcvar$n:dsubw tlevc=1
  end
  save v(cp) v(cn) v(en)
  tran 20p 190n 0 20p
  let vdiff = v(cp) - v(cn)
  wrdata startup_b{$band}.dat vdiff v(en)
  destroy all
end
.endc
.end
