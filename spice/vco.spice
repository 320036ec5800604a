* vco macro top level

.subckt vco vcc vss en bias0 bias1 bias2 band0 band1 band2 vtune iref outp outn
xmacro vcc vss en bias0 bias1 bias2 band0 band1 band2 vtune iref outp outn cp cn vco_tank_nodes
.ends vco

* the same macro with the tank nodes brought out, so that benches can kick the tank
* and inject its thermal noise, which ngspice devices do not make in transient
.subckt vco_tank_nodes vcc vss en bias0 bias1 bias2 band0 band1 band2 vtune iref outp outn cp cn
xtank cp cn vcc ind_tank
xcore vcc vss cp cn e vtune band0 band1 band2 vco_core
xtail e le tbias vss tail_rid
xrid le vss ind_rid
xdac vcc vss iref en bias0 bias1 bias2 band0 band1 band2 tbias bbias bias_dac
xbuf vcc vss cp cn outp outn bbias cml_buf

* estimated loads of the wiring between blocks, which is not drawn; the core's own
* wiring comes with its extracted netlist
cwire_cp cp vss 5f
cwire_cn cn vss 5f
cwire_e e vss 8f
cwire_le le vss 8f
cwire_outp outp vss 10f
cwire_outn outn vss 10f
.ends vco_tank_nodes
