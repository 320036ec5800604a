* supply: mean vcc current of the whole macro in steady oscillation, band 7, both fixed modes, clock running
.include ../spice/vco.spice
.include drive.spice
.include reg_pins.spice
.include fixtures.spice

.param band=7 code=7 vt=0.65 clocked=1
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

  save i(vvcc)
  tran 5p 30n 0 5p
  meas tran iavg avg i(vvcc) from=20n to=30n
  let idd = -iavg*1e3
  if $code = 7
    echo "idd_high_ma = $&idd"
  else
    echo "idd_low_ma = $&idd"
  end
  destroy
end
.endc
.end
