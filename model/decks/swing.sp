* swing: the whole vco from its dc point and a kick near the predicted swing, one code

ven en_drive 0 {vdd}
ikick cp cn pulse(0 {kick} 0.2n 10p 10p 30p 1)

.control
set num_threads=1
foreach n 1 2 3 4 5 6
  altermod xvco.xcore.xcvar$n:dsubw tlevc=1
end
save v(cp) v(cn)
tran 20p 45n 0 20p
let vd = v(cp) - v(cn)
wrdata swing.dat vd
let points = length(vd)
echo "result points = $&points"
.endc
.end
