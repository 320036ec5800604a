* detector: amp_det and amp_cmp on a tank-like source, clocked at 32 MHz through level_up

.param enable=1 iref_scale=1
.option method=gear
* 1 TOhm from every node to ground: without it the operating point at slow finds no solution
* among the latches and the detector's off switches (gmin and source stepping both fail)
.option rshunt=1e12
.include det_cells.spice

* envelope in volts of differential peak: a step down and up, then a ramp across each threshold
* at 4.5 to 6.8 mV a clock period, with sel at alive, low and high (targets 0.12, 0.210, 0.293 V).
* Each ramp spans the threshold's spread over the corners and the weakest crossing (alive 120 to
* 137 mV, low 209 to 240, high 291 to 322) with the drive about 10 % above the swing at slow and 5 %
* at fast. sel changes on a rising clock edge, half a period before the next compare
venv env 0 pwl(0 0.35 100n 0.35 100.2n 0.2 150n 0.2 150.2n 0.35 200n 0.35 210n 0.115 250n 0.115
+ 562.5n 0.160 562.7n 0.195 937.5n 0.275 937.7n 0.275 1375n 0.370)

vsel0 sel0_drive 0 pwl(0 0 562.5n 0 562.6n {vdd_d} 937.5n {vdd_d} 937.6n 0)
vsel1 sel1_drive 0 pwl(0 0 937.5n 0 937.6n {vdd_d})

.control
set num_threads=1
save v(cp) v(cn) v(cp_det) v(cn_det) v(vdet) v(dec) v(clk) v(half) i(vprobep) i(vproben) i(vvdet) i(vvcmp)
tran 20p 1376n 0 20p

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
meas tran vhigh avg v(vdet) from=190n to=200n
meas tran ripple pp v(vdet) from=190n to=200n
let tolerance = 0.1*abs(vhigh - vlow)
let errlow = abs(v(vdet) - vlow) - tolerance
let errhigh = abs(v(vdet) - vhigh) - tolerance
meas tran tdown when errlow=0 fall=last from=100n to=150n
meas tran tup when errhigh=0 fall=last from=150n to=200n
let settle = (tdown - 100n)*1e9
if tup - 150n > tdown - 100n
  let settle = (tup - 150n)*1e9
end
let step = (vhigh - vlow)*1e3
let ripple_mv = ripple*1e3
echo "vdet step $&step mV, 2f0 ripple $&ripple_mv mVpp"

meas tran idet avg i(vvdet) from=250n to=1375n
meas tran icmp avg i(vvcmp) from=250n to=1375n
let idet_ua = -idet*1e6
let icmp_ua = -icmp*1e6

* each threshold as the tank swing at the first decision above it; dec must be low over the
* window before that decision and high after it. The alive window opens 250 ns in, after the
* decision at 234 ns, the first that sees the detector settled from the 0.35 V swing; the others
* open after the first decision with the new select has reached dec
let failures = 0
let worst_delay = 0
set names = ( alive low high )
set starts = ( 250n 600n 975n )
set ends = ( 562.5n 937.5n 1375n )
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
