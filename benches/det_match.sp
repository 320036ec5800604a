* det_match: threshold error of the low and high targets with mismatch, amp_det and amp_cmp joined as
* in the macro on a tank-like source

.param enable=1 iref_scale=1
.option method=gear
* 1 TOhm from every node to ground, as in the detector bench
.option rshunt=1e12
.include det_cells.spice

* targets as designed, at tt, and the least swing step between adjacent codes of each window, from
* the model bench's transistor swings at tt (codes 2 to 5 and 4 to 7)
.param target_low=0.210 target_high=0.293 step_low=0.053 step_high=0.052
.csparam target_low={target_low}
.csparam target_high={target_high}
.csparam step_low={step_low}
.csparam step_high={step_high}

* the tank swings about 9 % below the drive at tt, so the drive is the swing times 1.1. Each ramp
* spans the target plus and minus 0.3 step in six clock periods, from one rising edge to another,
* so the six compares of a ramp fall at -0.25 to +0.25 step, 0.1 step apart. sel takes the high
* target on the rising edge where the low ramp ends.
.param drive=1.1 span=0.3
.param low_start={drive*(target_low-span*step_low)} low_end={drive*(target_low+span*step_low)}
.param high_start={drive*(target_high-span*step_high)} high_end={drive*(target_high+span*step_high)}
venv env 0 pwl(0 {low_start} 31.25n {low_start} 218.75n {low_end} 218.95n {high_start}
+ 406.25n {high_end})
vsel0 sel0_drive 0 pwl(0 {vdd_d} 218.75n {vdd_d} 218.85n 0)
vsel1 sel1_drive 0 pwl(0 0 218.75n 0 218.85n {vdd_d})

.control
set num_threads=1
save v(cp_det) v(cn_det) v(dec) v(clk) v(half)
tran 20p 410n 0 20p
let vd = v(cp_det) - v(cn_det)

* each threshold lies between the swing of the last compare with dec low and the first with dec
* high; dec must be low from the first decision of the ramp (12 ns after its compare) up to that
* compare and high after it
set names = ( low high )
set starts = ( 31.25n 218.75n )
set ends = ( 218.75n 406.25n )
let undecided = 0
foreach k 1 2
  set name = $names[$k]
  set start = $starts[$k]
  set stop = $ends[$k]
  meas tran tfirst when v(clk)=v(half) fall=1 from=$start to=$stop
  let decided = tfirst + 12n
  meas tran dec_first find v(dec) at=$&decided
  let tflip = -1
  meas tran tflip when v(dec)=v(half) rise=1 from=$&decided to=$stop
  if dec_first > v(half)[0]
    echo "dec high at the first compare of the $name ramp: the threshold lies more than 0.25 step below the target"
    let undecided = undecided + 1
  else
    if tflip < 0
      echo "dec low over the $name ramp: the threshold lies more than 0.25 step above the target"
      let undecided = undecided + 1
    else
      meas tran tedge when v(clk)=v(half) fall=last from=$start to=$&tflip
      let before = tedge - 1n
      let after = tflip + 1n
      let sampled = tedge - 2n
      let previous = tedge - 31.25n
      let sampled_previous = previous - 2n
      meas tran below max v(dec) from=$&decided to=$&before
      meas tran above min v(dec) from=$&after to=$stop
      meas tran swing_above max vd from=$&sampled to=$&tedge
      meas tran swing_below max vd from=$&sampled_previous to=$&previous
      if below > v(half)[0]
        echo "dec high at a compare below the $name threshold"
        let undecided = undecided + 1
      end
      if above < v(half)[0]
        echo "dec low again above the $name threshold"
        let undecided = undecided + 1
      end
      let swing = (swing_above + swing_below)/2
      if $k = 1
        let error = abs(swing - target_low)/step_low
      else
        let error = abs(swing - target_high)/step_high
      end
      let mv = swing*1e3
      echo "$name threshold at $&mv mV of swing"
      echo "th_err_{$name}_steps = $&error"
    end
  end
end
if undecided > 0
  echo "threshold error not decided"
  quit 1
end
.endc
.end
