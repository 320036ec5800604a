* vco macro top level
.include amp_ctrl.spice

.subckt vco vcc vss vdd_d en reg hi clk bias0 bias1 bias2 band0 band1 band2 vtune iref outp outn ready
xmacro vcc vss vdd_d en reg hi clk bias0 bias1 bias2 band0 band1 band2 vtune iref outp outn ready cp cn
+ vco_tank_nodes
.ends vco

* the same macro with the tank nodes brought out, so that benches can kick the tank
* and inject its thermal noise, which ngspice devices do not make in transient
.subckt vco_tank_nodes vcc vss vdd_d en reg hi clk bias0 bias1 bias2 band0 band1 band2 vtune iref outp outn
+ ready cp cn
.include vco_blocks.spice

* regulated path: comparator on vcc
xcmp vcc vss vdet th_alive th_low th_high sel0 sel1 clk_h en dec amp_cmp

* up to vcc
xup_clk vcc vss vdd_d clk clk_h level_up
xup_reg vcc vss vdd_d reg reg_h level_up
xup_code0 vcc vss vdd_d code_d0 rcode0 level_up
xup_code1 vcc vss vdd_d code_d1 rcode1 level_up
xup_code2 vcc vss vdd_d code_d2 rcode2 level_up
xup_sel0 vcc vss vdd_d sel_d0 sel0 level_up
xup_sel1 vcc vss vdd_d sel_d1 sel1 level_up

* down to vdd_d
xdn_en vcc vss vdd_d en en_d level_dn
xdn_band0 vcc vss vdd_d band0 band_d0 level_dn
xdn_band1 vcc vss vdd_d band1 band_d1 level_dn
xdn_band2 vcc vss vdd_d band2 band_d2 level_dn
xdn_dec vcc vss vdd_d dec dec_d level_dn

* controller on vdd_d
xlogic vdd_d vss clk en_d reg hi band_d0 band_d1 band_d2 dec_d code_d0 code_d1 code_d2 sel_d0 sel_d1 ready
+ amp_logic

cwire_dec dec vss 3f
cwire_dec_d dec_d vss 3f
cwire_clk_h clk_h vss 4f
cwire_sel0 sel0 vss 3f
cwire_sel1 sel1 vss 3f
cwire_sel_d0 sel_d0 vss 3f
cwire_sel_d1 sel_d1 vss 3f
cwire_code_d0 code_d0 vss 3f
cwire_code_d1 code_d1 vss 3f
cwire_code_d2 code_d2 vss 3f
cwire_en_d en_d vss 3f
cwire_band_d0 band_d0 vss 3f
cwire_band_d1 band_d1 vss 3f
cwire_band_d2 band_d2 vss 3f
cwire_ready ready vss 5f
.ends vco_tank_nodes

* The fixed-mode view: the macro with reg low, for the benches of the fixed mode's tank, start-up,
* stress and phase noise. It keeps every block that the tank, the bias and the buffer see, the
* detector and the code selector included. It leaves out the comparator, the level shifters and
* the controller, which with reg low reach the tank only through the detector's emitter followers
* and the supply, and which doubled the cost of each transient point. The supply bench and every
* regulated bench run the whole macro (vco_tank_nodes).
.subckt vco_fixed_nodes vcc vss en bias0 bias1 bias2 band0 band1 band2 vtune iref outp outn cp cn
.include vco_blocks.spice
* with reg low the selector passes the bias pins and ignores the controller's code
rreg_low reg_h vss 1
rrcode0 rcode0 vss 1
rrcode1 rcode1 vss 1
rrcode2 rcode2 vss 1
.ends vco_fixed_nodes
