* stress: core junction peaks at code 7, vtune 1.1 V, bands 0 and 7
.include ../spice/vco.spice
.include pins.spice
.include fixtures.spice

.param band=0 code=7 vt=1.1
ven en_drive 0 {vdd}
ikick cp cn pulse(0 0.5m 0.2n 50p 50p 0.4n 1)

.control
set num_threads=1
save v(cp) v(cn) v(xvco.xmacro.e) v(xvco.xmacro.xcore.bp) v(xvco.xmacro.xcore.bn)
set vce_worst = 0
set vbc_worst = -1
foreach band 0 7
  alterparam band=$band
  reset
  tran 5p 50n 0 5p
  let vce_p = v(cp) - v(xvco.xmacro.e)
  let vce_n = v(cn) - v(xvco.xmacro.e)
  let vbc_p = v(xvco.xmacro.xcore.bp) - v(cp)
  let vbc_n = v(xvco.xmacro.xcore.bn) - v(cn)
  meas tran vce1 max vce_p from=35n to=50n
  meas tran vce2 max vce_n from=35n to=50n
  meas tran vbc1 max vbc_p from=35n to=50n
  meas tran vbc2 max vbc_n from=35n to=50n
  let vce = max(vce1, vce2)
  let vbc = max(vbc1, vbc2)
  echo "peak band $band vce $&vce V vbc $&vbc V"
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
.endc
.end
