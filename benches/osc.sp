* osc: whole vco into the prescaler input, band 4, vtune 0.65 V, both modes
.include ../spice/vco.spice
.include drive.spice
.include pins.spice
.include fixtures.spice

.param band=4 code=7 vt=0.65
ven en_drive 0 {vdd}
ikick cp cn pulse(0 1m 0.2n 50p 50p 0.2n 1)

.control
set num_threads=1
foreach code 7 2
  alterparam code=$code
  reset

  * the varicap well diode has vj = 0.1 V, which goes negative above about 45 C
  * with the default temperature law and stops the transient, so it is held constant
  foreach n 1 2 3 4 5 6
    altermod xvco.xcore.xcvar$n:dsubw tlevc=1
  end

  save v(outp) v(outn) v(cp) v(cn)
  tran 5p 30n 0 5p
  let vd = v(outp) - v(outn)
  meas tran dmax max vd from=20n to=30n
  meas tran dmin min vd from=20n to=30n
  meas tran t1 when v(cp)=v(cn) rise=1 td=20n
  meas tran t2 when v(cp)=v(cn) rise=11 td=20n
  let mvpp = (dmax - dmin)*1e3
  let fghz = 10/(t2 - t1)/1e9
  echo "mode code $code drive $&mvpp mVpp carrier $&fghz GHz"
  set drive$code = "$&mvpp"
  destroy
end

let high = $drive7
let low = $drive2
let worst = high
if low < high
  let worst = low
end
echo "drive_mvpp = $&worst"
.endc
.end
