* band: whole vco, every band code at both ends of vtune, both modes
.include ../spice/vco.spice
.include drive.spice
.include pins.spice
.include fixtures.spice

.param band=0 code=7 vt=0.2
ven en_drive 0 {vdd}
* a 40 ps kick of 2 mA rings the tank at about 40 mV; by 4 ns every live point has settled in
* frequency and a dead tank has rung down below the swing floor, and the carrier is timed over 5 periods
ikick cp cn pulse(0 2m 0.2n 10p 10p 30p 1)

.control
set num_threads=1
foreach code 7 2
  if $code = 7
    set mode = high
  else
    set mode = low
  end
  foreach band 0 1 2 3 4 5 6 7
    foreach vt 0.2 1.1
      alterparam code=$code
      alterparam band=$band
      alterparam vt=$vt
      reset

      * the varicap well diode has vj = 0.1 V, which goes negative above about 45 C
      * with the default temperature law and stops the transient, so it is held constant
      foreach n 1 2 3 4 5 6
        altermod xvco.xcore.xcvar$n:dsubw tlevc=1
      end

      save v(cp) v(cn)
      tran 5p 7.0n 0 5p
      let vdiff = v(cp) - v(cn)
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(cp)=v(cn) rise=1 td=4n
      meas tran t2 when v(cp)=v(cn) rise=6 td=4n
      let f = 0
      if t2 > t1
        if t1 > 0
          let f = 5/(t2 - t1)
        end
      end
      meas tran vmax max vdiff from=4n to=7.0n
      meas tran vmin min vdiff from=4n to=7.0n
      let vpp = vmax - vmin
      echo "band_point $mode $band $vt $&f $&vpp"
      destroy
    end
  end
end
.endc
.end
