* vtune drive and loads shared by the fixed-mode whole-vco benches, with drive.spice
* the deck sets .param vt

vvccpre vccpre 0 {vdd}

* loop filter at vtune
vvtune vtune_drive 0 {vt}
rvtune vtune_drive vtune 5k
cvtune vtune 0 20p

xvco vcc 0 en bias0 bias1 bias2 band0 band1 band2 vtune iref outp outn cp cn vco_fixed_nodes
xpre outp outn vccpre 0 prescaler
