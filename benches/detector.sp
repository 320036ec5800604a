* detector: amp_det and amp_cmp on a tank-like source, clocked at 32 MHz through level_up

.param enable=1 iref_scale=1
.option method=gear
* 1 TOhm from every node to ground: without it the operating point at slow finds no solution
* among the latches and the detector's off switches (gmin and source stepping both fail)
.option rshunt=1e12
vvcc vcc 0 {vdd}
vvdd_d vdd_d 0 {vdd_d}
vhalf half 0 {vdd/2}
vvdet vcc_det 0 {vdd}
vvcmp vcc_cmp 0 {vdd}

* tank: 2 nH at Q 10 with 1.35 kOhm beside it (R_p 250 Ohm), tuned to 2.44 GHz
xtank cp cn vcc ind_tank
ctankp cp 0 4.25p
ctankn cn 0 4.25p
rtank cp cn 1.35k

* envelope in volts of differential peak: a step down and up, then a ramp across each threshold
* at 4.5 to 7.2 mV a clock period, with sel at alive, low and high (targets 0.12, 0.235, 0.32 V).
* The ramps reach 0.17, 0.32 and 0.42 V of drive, because the thresholds lie about 12 % higher at
* slow, where the tank swings about 10 % below the drive.
* sel changes on a rising clock edge, half a period before the next compare
venv env 0 pwl(0 0.35 100n 0.35 100.2n 0.2 150n 0.2 150.2n 0.35 250n 0.35 260n 0.09
+ 812n 0.17 814n 0.20 1375n 0.32 1377n 0.29 1940n 0.42)
bdrive cn cp i = v(env)/250*sin(2*3.141592654*2.44e9*time)

* probes at the detector pins
vprobep cp cp_det 0
vproben cn cn_det 0

* reference: 25 uA with the pmu's 1 MOhm and 2 pF, into a copy of the bias_dac diode
iiref 0 iref {25u*iref_scale}
riref iref 0 1meg
ciref iref 0 2p
xqref1 iref iref eref 0 npn13G2 Nx=1
xqref2 iref iref eref 0 npn13G2 Nx=1
xqref3 iref iref eref 0 npn13G2 Nx=1
xqref4 iref iref eref 0 npn13G2 Nx=1
xqref5 iref iref eref 0 npn13G2 Nx=1
xqref6 iref iref eref 0 npn13G2 Nx=1
xqref7 iref iref eref 0 npn13G2 Nx=1
xqref8 iref iref eref 0 npn13G2 Nx=1
xqref9 iref iref eref 0 npn13G2 Nx=1
xqref10 iref iref eref 0 npn13G2 Nx=1
xqref11 iref iref eref 0 npn13G2 Nx=1
xqref12 iref iref eref 0 npn13G2 Nx=1
xqref13 iref iref eref 0 npn13G2 Nx=1
xqref14 iref iref eref 0 npn13G2 Nx=1
xqref15 iref iref eref 0 npn13G2 Nx=1
xqref16 iref iref eref 0 npn13G2 Nx=1
xrref eref eref0 0 rppd w=4e-6 l=123.5e-6 m=1 b=0
xmref1 eref0 vcc eref1 0 sg13_hv_nmos w=8u l=0.45u ng=4 m=1
xmref2 eref1 vcc 0 0 sg13_hv_nmos w=8u l=0.45u ng=4 m=1

* en at vcc levels, clock and select at vdd_d levels with 100 ps edges through 200 Ohm
ven en_drive 0 {vdd*enable}
ren en_drive en 200
vclk clk_drive 0 pulse(0 {vdd_d} 0 100p 100p 15.525n 31.25n)
rclk clk_drive clk_in 200
vsel0 sel0_drive 0 pwl(0 0 812.5n 0 812.6n {vdd_d} 1375n {vdd_d} 1375.1n 0)
vsel1 sel1_drive 0 pwl(0 0 1375n 0 1375.1n {vdd_d})
rsel0 sel0_drive sel0_in 200
rsel1 sel1_drive sel1_in 200
xupclk vcc_cmp 0 vdd_d clk_in clk level_up
xupsel0 vcc_cmp 0 vdd_d sel0_in sel0 level_up
xupsel1 vcc_cmp 0 vdd_d sel1_in sel1 level_up

xdet vcc_det 0 cp_det cn_det iref en vdet th_alive th_low th_high amp_det
xcmp vcc_cmp 0 vdet th_alive th_low th_high sel0 sel1 clk en dec amp_cmp
xdown vcc 0 vdd_d dec dec_d level_dn
xload load_y dec_d vdd_d 0 sg13g2_inv_1

.control
set num_threads=1
save v(cp) v(cn) v(cp_det) v(cn_det) v(vdet) v(dec) v(clk) v(half) i(vprobep) i(vproben) i(vvdet) i(vvcmp)
tran 20p 1940n 0 20p

let vd = v(cp_det) - v(cn_det)
let id = (i(vprobep) - i(vproben))/2
let power = vd*id
let square = vd*vd
let slope = deriv(vd)
let reactive = id*slope

* load on the tank at two swings
meas tran p1 avg power from=80n to=100n
meas tran s1 avg square from=80n to=100n
meas tran q1 avg reactive from=80n to=100n
meas tran p2 avg power from=130n to=150n
meas tran s2 avg square from=130n to=150n
meas tran q2 avg reactive from=130n to=150n
let w0 = 2*3.141592654*2.44e9
let r1 = s1/p1/1e3
let r2 = s2/p2/1e3
let c1 = q1/(s1*w0*w0)*1e15
let c2 = q2/(s2*w0*w0)*1e15
echo "load at 0.35 V: $&r1 kOhm $&c1 fF, at 0.2 V: $&r2 kOhm $&c2 fF"

* settling after a step down and a step up, to within 10 % of the step of the mean of the last
* 10 ns (about 6 mV, a third of a code step at vdet; the 2f0 ripple and the comparator's clocked
* kick-back, 1 to 2 mVpp, stay inside it)
meas tran vlow avg v(vdet) from=140n to=150n
meas tran vhigh avg v(vdet) from=230n to=240n
meas tran ripple pp v(vdet) from=230n to=240n
let tolerance = 0.1*abs(vhigh - vlow)
let errlow = abs(v(vdet) - vlow) - tolerance
let errhigh = abs(v(vdet) - vhigh) - tolerance
meas tran tdown when errlow=0 fall=last from=100n to=150n
meas tran tup when errhigh=0 fall=last from=150n to=240n
let settle = (tdown - 100n)*1e9
if tup - 150n > tdown - 100n
  let settle = (tup - 150n)*1e9
end
let step = (vhigh - vlow)*1e3
let ripple_mv = ripple*1e3
echo "vdet step $&step mV, 2f0 ripple $&ripple_mv mVpp"

meas tran idet avg i(vvdet) from=250n to=1940n
meas tran icmp avg i(vvcmp) from=250n to=1940n
let idet_ua = -idet*1e6
let icmp_ua = -icmp*1e6

* each threshold as the tank swing at the first decision above it; dec must be low over the
* window before that decision and high after it. The alive window opens 310 ns in, after the
* decision at 297 ns that still sees the detector coming down from the 0.35 V swing; the others
* open after the first decision with the new select has reached dec
let failures = 0
let worst_delay = 0
set names = ( alive low high )
set starts = ( 310n 850n 1412n )
set ends = ( 812n 1375n 1940n )
foreach k 1 2 3
  set name = $names[$k]
  set start = $starts[$k]
  set stop = $ends[$k]
  meas tran tflip when v(dec)=v(half) rise=1 from=$start to=$stop
  meas tran tedge when v(clk)=v(half) fall=last from=$start to=$&tflip
  let before = tedge - 1n
  let after = tflip + 1n
  let sampled = tedge - 2n
  meas tran below max v(dec) from=$start to=$&before
  meas tran above min v(dec) from=$&after to=$stop
  meas tran swing max vd from=$&sampled to=$&tedge
  let delay = (tflip - tedge)*1e9
  let mv = swing*1e3
  if below > v(half)[0]
    echo "dec high below the $name threshold"
    let failures = failures + 1
  end
  if above < v(half)[0]
    echo "dec low above the $name threshold"
    let failures = failures + 1
  end
  if delay > worst_delay
    let worst_delay = delay
  end
  echo "th_{$name}_mv = $&mv"
end

echo "det_settle_ns = $&settle"
echo "det_ripple_mv = $&ripple_mv"
echo "det_idd_ua = $&idet_ua"
echo "cmp_idd_ua = $&icmp_ua"
echo "cmp_delay_ns = $&worst_delay"
echo "cmp_failures = $&failures"

* destroy drops every vector, so the loads found so far are kept as variables
set rload1 = $&r1
set rload2 = $&r2
set cload1 = $&c1
set cload2 = $&c2
destroy all

* load with en low
alterparam enable=0
reset
save v(cp_det) v(cn_det) i(vprobep) i(vproben)
tran 20p 100n 0 20p
let vd = v(cp_det) - v(cn_det)
let id = (i(vprobep) - i(vproben))/2
let power = vd*id
let square = vd*vd
let slope = deriv(vd)
let reactive = id*slope
meas tran p3 avg power from=80n to=100n
meas tran s3 avg square from=80n to=100n
meas tran q3 avg reactive from=80n to=100n
let w0 = 2*3.141592654*2.44e9
let r3 = s3/p3/1e3
let c3 = q3/(s3*w0*w0)*1e15
echo "load with en low at 0.35 V: $&r3 kOhm $&c3 fF"
let rmin = r3
let cmax = c3
foreach r $rload1 $rload2
  if $r < rmin
    let rmin = $r
  end
end
foreach c $cload1 $cload2
  if $c > cmax
    let cmax = $c
  end
end
echo "det_r_kohm = $&rmin"
echo "det_c_ff = $&cmax"
.endc
.end
