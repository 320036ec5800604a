* stress: core junction peaks and tail headroom at code 7, vtune 1.1 V, bands 0 and 7
.include ../spice/vco.spice
.include drive.spice
.include pins.spice
.include fixtures.spice

.param band=0 code=7 vt=1.1
ven en_drive 0 {vdd}
ikick cp cn pulse(0 1m 0.2n 50p 50p 0.2n 1)

.control
set num_threads=1
set vce_worst = 0
set vbc_worst = -1
set tail_least = 10
foreach band 0 7
  alterparam band=$band
  reset

  * the varicap well diode has vj = 0.1 V, which goes negative above about 45 C
  * with the default temperature law and stops the transient, so it is held constant
  foreach n 1 2 3 4 5 6
    altermod xvco.xcore.xcvar$n:dsubw tlevc=1
  end

  save v(cp) v(cn) v(xvco.e) v(xvco.xcore.base1) v(xvco.xcore.base2) v(xvco.xtail.te)
  tran 5p 16n 0 5p
  let vce_p = v(cp) - v(xvco.e)
  let vce_n = v(cn) - v(xvco.e)
  let vbc_p = v(xvco.xcore.base1) - v(cp)
  let vbc_n = v(xvco.xcore.base2) - v(cn)
  meas tran vce1 max vce_p from=10n to=16n
  meas tran vce2 max vce_n from=10n to=16n
  meas tran vbc1 max vbc_p from=10n to=16n
  meas tran vbc2 max vbc_n from=10n to=16n
  let vce = max(vce1, vce2)
  let vbc = max(vbc1, vbc2)

  * tail headroom, including the 2f0 dip of the common emitter
  let vce_tail = v(xvco.e) - v(xvco.xtail.te)
  meas tran tail_vce min vce_tail from=10n to=16n
  echo "peak band $band vce $&vce V vbc $&vbc V least tail vce $&tail_vce V"
  if tail_vce < $tail_least
    set tail_least = $&tail_vce
  end
  if vce > $vce_worst
    set vce_worst = $&vce
  end
  if vbc > $vbc_worst
    set vbc_worst = $&vbc
  end
  destroy
end
echo "vce_peak_v = $vce_worst"
echo "vbc_peak_v = $vbc_worst"
echo "tail_vce_min_v = $tail_least"
.endc
.end
