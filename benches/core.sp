* core: the drawn core alone on the tank inductor, band 0, vtune 1.1 V, both modes
.include ../build/netlist/tail_rid.spice
.include ../build/netlist/bias_dac.spice
.include drive.spice

.param band=0 code=7 vt=1.1
ven en_drive 0 {vdd}

* loop filter at vtune
vvtune vtune_drive 0 {vt}
rvtune vtune_drive vtune 5k
cvtune vtune 0 20p

xtank cp cn vcc ind_tank
xcore vcc 0 cp cn e vtune band0 band1 band2 vco_core
xtail e le tbias 0 tail_rid
xrid le 0 ind_rid
xdac vcc 0 iref en bias0 bias1 bias2 band0 band1 band2 tbias bbias bias_dac
ikick cp cn pulse(0 1m 0.2n 50p 50p 0.2n 1)

.control
set num_threads=1
set dead = 0
set f_least = 1e3
foreach code 7 2
  alterparam code=$code
  reset

  * the varicap well diode has vj = 0.1 V, which goes negative above about 45 C
  * with the default temperature law and stops the transient, so it is held constant
  foreach n 1 2 3 4 5 6
    altermod xcore.xcvar$n:dsubw tlevc=1
  end

  save v(cp) v(cn)
  tran 5p 25n 0 5p
  let vdiff = v(cp) - v(cn)
  meas tran vmax max vdiff from=15n to=25n
  meas tran vmin min vdiff from=15n to=25n
  let vpp = vmax - vmin
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(cp)=v(cn) rise=1 td=15n
  meas tran t2 when v(cp)=v(cn) rise=21 td=15n
  let f = 0
  if t2 > t1
    if t1 > 0
      let f = 20/(t2 - t1)/1e9
    end
  end
  echo "carrier code $code $&f GHz swing $&vpp Vpp"

  * a dead tank still rings from the kick, so the swing decides
  if vpp < 0.1
    echo "no oscillation at code $code"
    set dead = 1
  end
  if f < $f_least
    set f_least = "$&f"
  end
  destroy
end

if $dead = 0
  echo "f_high_ghz = $f_least"
else
  quit 1
end
.endc
.end
