* core: operating point of the pair and its tap ratio at each code, core running

ven en_drive 0 {vdd}
iac cp cn dc 0 ac 1

.control
set num_threads=1
foreach code @CODES@
  alterparam code=$code
  reset
  foreach n 1 2 3 4 5 6
    altermod xvco.xcore.xcvar$n:dsubw tlevc=1
  end

  op
  let current = 0
  foreach half q1a q1b q2a q2b
    let ic = @q.xvco.xcore.x{$half}.qnpn13g2[ic]
    let ib = @q.xvco.xcore.x{$half}.qnpn13g2[ib]
    let gx = @q.xvco.xcore.x{$half}.qnpn13g2[gx]
    let gm = @q.xvco.xcore.x{$half}.qnpn13g2[gm]
    let rbx = @xvco.xcore.x{$half}:npn13g2_nx_vbic[rbx]
    let re = @xvco.xcore.x{$half}:npn13g2_nx_vbic[re]
    let xrbx = @xvco.xcore.x{$half}:npn13g2_nx_vbic[xrbx]
    let tnom = @xvco.xcore.x{$half}:npn13g2_nx_vbic[tnom]
    let nf = @xvco.xcore.x{$half}:npn13g2_nx_vbic[nf]
    echo "result ic_{$half}_$code = $&ic"
    echo "result ib_{$half}_$code = $&ib"
    echo "result gx_{$half}_$code = $&gx"
    echo "result gm_{$half}_$code = $&gm"
    echo "result rbx_{$half}_$code = $&rbx"
    echo "result re_{$half}_$code = $&re"
    echo "result xrbx_{$half}_$code = $&xrbx"
    echo "result tnom_{$half}_$code = $&tnom"
    echo "result nf_{$half}_$code = $&nf"
  end
  let ve = v(xvco.e)
  echo "result ve_$code = $&ve"

  * tank over base swing at the carrier
  ac lin 1 @F0@ @F0@
  let ratio = mag(v(cp) - v(cn)) / mag(v(xvco.xcore.base1) - v(xvco.xcore.base2))
  echo "result n_$code = $&ratio"
  destroy all
end
.endc
.end
