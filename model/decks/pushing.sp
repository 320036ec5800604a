* pushing: carrier of the whole vco at two tail currents, from its dc point and a kick

ven en_drive 0 {vdd}
ikick cp cn pulse(0 {kick} 0.2n 10p 10p 30p 1)

* ngspice joins a top-level element to a node inside xvco by its flattened name, and a
* misspelt name makes a new node without a message, so the emitter voltage is printed back
ipush xvco.e 0 pwl(0 {-step} @STEP_AT@ {-step} @STEP_END@ {step})

.control
set num_threads=1
foreach n 1 2 3 4 5 6
  altermod xvco.xcore.xcvar$n:dsubw tlevc=1
end
save v(cp) v(cn) v(xvco.e)
tran 10p @STOP@ 0 10p
let vd = v(cp) - v(cn)
wrdata pushing.dat vd
let points = length(vd)
echo "result points = $&points"
let ve = mean(v(xvco.e))
echo "result ve = $&ve"
.endc
.end
