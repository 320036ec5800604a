* startup: whole vco from the enable edge, low mode, vtune 0.2 V, bands 7 and 0
.include ../spice/vco.spice
.include pins.spice
.include fixtures.spice

.param band=7 code=2 vt=0.2 sigma=1u step=10p
ven en_drive 0 pulse(0 {vdd} 5n 100p 100p 1 2)
iac cp cn dc 0 ac 1

* tank noise: white gaussian current, seeded, sigma^2 = density / (2 step)
inoise cp cn dc 0 trrandom(2 {step} 0 {sigma} 0)

.control
set num_threads=1
let boltzmann = 1.380649e-23
foreach band 7 0
  alterparam band=$band
  alterparam sigma=1u
  reset

  * tank resistance and noise with the core off, before the enable edge
  ac lin 201 2.0g 2.9g
  let zmag = mag(v(cp) - v(cn))
  let rp = vecmax(zmag)
  meas ac fres when zmag=rp
  noise v(cp,cn) iac lin 201 2.0g 2.9g
  setplot previous
  let sv = onoise_spectrum
  let density = vecmax(sv)^2 / rp^2
  let sig = sqrt(density / (2 * 10p))
  echo "tank band $band rp $&rp ohm fres $&fres Hz noise current $&density A2/Hz sigma $&sig A"

  alterparam sigma = $&sig
  reset
  save v(cp) v(cn) v(en)
  tran 5p 400n 0 5p
  let vdiff = v(cp) - v(cn)
  wrdata startup_b{$band}.dat vdiff v(en)
  destroy all
end
.endc
.end
