* vtune drive, regulated-mode pins and loads of the whole macro (vco_tank_nodes), with drive.spice
* the deck sets .param vt; the regulated-mode parameters below hold the fixed mode unless the deck
* sets them after this file

* 1 TOhm from every node to ground, for the operating point among the comparator's latches and
* the detector's off switches at slow, where gmin and source stepping both fail without it
.option rshunt=1e12

vvccpre vccpre 0 {vdd}

* loop filter at vtune
vvtune vtune_drive 0 {vt}
rvtune vtune_drive vtune 5k
cvtune vtune 0 20p

* digital supply and the radio's drivers, vdd_d levels through 200 ohm
* reg and hi each step once at their step time, by a whole level (1 up, -1 down, 0 none)
.param regulated=0 reg_step=0 reg_step_time=1
.param high_target=0 high_step=0 high_step_time=1
.param clocked=0 clock_start=4n
vvdd_d vdd_d 0 {vdd_d}
vreg reg_drive 0 pwl(0 {vdd_d*regulated} {reg_step_time} {vdd_d*regulated}
+ {reg_step_time+100p} {vdd_d*(regulated+reg_step)})
vhi hi_drive 0 pwl(0 {vdd_d*high_target} {high_step_time} {vdd_d*high_target}
+ {high_step_time+100p} {vdd_d*(high_target+high_step)})
rreg reg_drive reg 200
rhi hi_drive hi 200

* 32 MHz reference clock; with clocked=0 it is stopped low
vclk clk_drive 0 pulse(0 {vdd_d*clocked} {clock_start} 100p 100p 15.525n 31.25n)
rclk clk_drive clk 200

xvco vcc 0 vdd_d en reg hi clk bias0 bias1 bias2 band0 band1 band2 vtune iref outp outn ready cp cn
+ vco_tank_nodes
xpre outp outn vccpre 0 prescaler

* the radio's input on ready
xready ready_y ready vdd_d 0 sg13g2_inv_1
