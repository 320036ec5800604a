* tank: small-signal resonance of the whole vco with the core off, every band code at both ends of
* vtune, for the bank's steps against the varactor range
.include ../spice/vco.spice
.include drive.spice
.include pins.spice
.include fixtures.spice

.param band=0 code=7 vt=0.2
ven en_drive 0 0
* the source draws its current out of cp, so the impedance is v(cn) - v(cp)
iac cp cn dc 0 ac 1

.control
set num_threads=1
foreach band 0 1 2 3 4 5 6 7
  let step = 0
  foreach vt 0.2 1.1
    alterparam band=$band
    alterparam vt=$vt
    reset

    * the varicap well diode is held at constant vj, as in the other benches
    foreach n 1 2 3 4 5 6
      altermod xvco.xcore.xcvar$n:dsubw tlevc=1
    end

    ac lin 1201 1.9g 3.1g
    let z = v(cn) - v(cp)
    let zr = real(z)
    let zi = imag(z)
    wrdata tank_b{$band}_{$&step}.dat zr zi
    echo "tank band $band vtune $vt written"
    let step = step + 1
    destroy all
  end
end
.endc
.end
