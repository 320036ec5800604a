* tank: impedance across cp and cn with the core off, and the noise at the varactor gates

ven en_drive 0 0
* the source draws its current out of cp, so the impedance is v(cn) - v(cp)
iac cp cn dc 0 ac 1

.control
set num_threads=1
let step = 0
foreach vt @VTUNES@
  alterparam vt=$vt
  reset

  * the varicap well diode has vj = 0.1 V, which goes negative above about 45 C
  * with the default temperature law, so it is held constant as in the benches
  foreach n 1 2 3 4 5 6
    altermod xvco.xcore.xcvar$n:dsubw tlevc=1
  end

  ac lin @POINTS@ @FSTART@ @FSTOP@
  let z = v(cn) - v(cp)
  let zr = real(z)
  let zi = imag(z)
  wrdata tank_{$&step}.dat zr zi
  echo "result vt_$&step = $vt"
  let step = step + 1
  destroy all
end

* gate noise at the offset, at the middle tuning point
alterparam vt=@VT@
reset
foreach n 1 2 3 4 5 6
  altermod xvco.xcore.xcvar$n:dsubw tlevc=1
end
noise v(xvco.xcore.gate_p) iac lin 1 1meg 1meg
let density = onoise_spectrum^2
echo "result gate_p = $&density"
destroy all
noise v(xvco.xcore.gate_n) iac lin 1 1meg 1meg
let density = onoise_spectrum^2
echo "result gate_n = $&density"
.endc
.end
