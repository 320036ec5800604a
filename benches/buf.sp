* buf: the buffer on the schematic core and tank, low mode, band 7, vtune 1.1 V, into the prescaler input
.include ../build/netlist/vco_core.spice
.include ../build/netlist/tail_rid.spice
.include ../build/netlist/bias_dac.spice
.include ../build/netlist/amp_det.spice
.include drive.spice
.include fixtures.spice

.param band=7 code=2 vt=1.1
ven en_drive 0 {vdd}
vvccpre vccpre 0 {vdd}

* loop filter at vtune
vvtune vtune_drive 0 {vt}
rvtune vtune_drive vtune 5k
cvtune vtune 0 20p

* the blocks around the buffer, joined as in vco_blocks.spice; with reg low the code
* selector passes the bias pins, so they drive the dac here
xtank cp cn vcc ind_tank
xcore vcc 0 cp cn e vtune band0 band1 band2 vco_core
xtail e le tbias 0 tail_rid
xrid le 0 ind_rid
xdac vcc 0 iref en bias0 bias1 bias2 band0 band1 band2 tbias bbias bias_dac
xdet vcc 0 cp cn iref en vdet th_alive th_low th_high amp_det
xbuf vcc 0 cp cn outp outn bbias cml_buf
xpre outp outn vccpre 0 prescaler

* wiring between the blocks, which is not drawn
cwire_cp cp 0 5f
cwire_cn cn 0 5f
cwire_e e 0 8f
cwire_le le 0 8f
cwire_outp outp 0 10f
cwire_outn outn 0 10f

ikick cp cn pulse(0 1m 0.2n 50p 50p 0.2n 1)

.control
set num_threads=1

* the varicap well diode has vj = 0.1 V, which goes negative above about 45 C
* with the default temperature law and stops the transient, so it is held constant
foreach n 1 2 3 4 5 6
  altermod xcore.xcvar$n:dsubw tlevc=1
end

save v(outp) v(outn) v(cp) v(cn)
tran 5p 30n 0 5p
let vd = v(outp) - v(outn)
let vt = v(cp) - v(cn)
meas tran dmax max vd from=20n to=30n
meas tran dmin min vd from=20n to=30n
meas tran tmax max vt from=20n to=30n
meas tran tmin min vt from=20n to=30n
meas tran t1 when v(cp)=v(cn) rise=1 td=20n
meas tran t2 when v(cp)=v(cn) rise=11 td=20n
let mvpp = (dmax - dmin)*1e3
let tank = (tmax - tmin)*1e3
let fghz = 10/(t2 - t1)/1e9
echo "tank $&tank mVpp carrier $&fghz GHz"
echo "drive_mvpp = $&mvpp"
.endc
.end
