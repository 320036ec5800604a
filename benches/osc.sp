* osc: whole vco into the prescaler input, band 4, vtune 0.65 V, both modes
.include ../spice/vco.spice
.include pins.spice
.include fixtures.spice

.param band=4 code=7 vt=0.65
ven en_drive 0 {vdd}
ikick cp cn pulse(0 0.5m 0.2n 50p 50p 0.4n 1)
.option method=gear

.control
set num_threads=1
save v(outp) v(outn) v(cp) v(cn)
let drive = vector(2)
let ix = 0
foreach code 7 2
  alterparam code=$code
  reset
  tran 2p 40n
  let vd = v(outp) - v(outn)
  meas tran dmax max vd from=30n to=40n
  meas tran dmin min vd from=30n to=40n
  meas tran t1 when v(cp)=v(cn) rise=1 td=30n
  meas tran t2 when v(cp)=v(cn) rise=11 td=30n
  let mvpp = (dmax - dmin)*1e3
  let fghz = 10/(t2 - t1)/1e9
  echo "mode code $code drive $&mvpp mVpp carrier $&fghz GHz"
  let drive[ix] = mvpp
  let ix = ix + 1
  destroy
end
let worst = drive[0]
if drive[1] < worst
  let worst = drive[1]
end
echo "drive_mvpp = $&worst"
.endc
.end
