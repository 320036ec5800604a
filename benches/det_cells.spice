* amp_det and amp_cmp joined as in the macro on a tank-like load, with the bias_dac diode, the
* clock through level_up and the decision through level_dn; the deck drives env, sel0_in and sel1_in
vvcc vcc 0 {vdd}
vvdd_d vdd_d 0 {vdd_d}
vhalf half 0 {vdd/2}
vvdet vcc_det 0 {vdd}
vvcmp vcc_cmp 0 {vdd}

* tank: 2 nH at Q 10 with 1.35 kOhm beside it (R_p 250 Ohm), tuned to 2.44 GHz
xtank cp cn vcc ind_tank
ctankp cp 0 4.25p
ctankn cn 0 4.25p
rtank cp cn 1.35k

* probes at the detector pins
vprobep cp cp_det 0
vproben cn cn_det 0

* reference: 25 uA with the pmu's 1 MOhm and 2 pF, into a copy of the bias_dac diode
iiref 0 iref {25u*iref_scale}
riref iref 0 1meg
ciref iref 0 2p
xqref1 iref iref eref 0 npn13G2 Nx=1
xqref2 iref iref eref 0 npn13G2 Nx=1
xqref3 iref iref eref 0 npn13G2 Nx=1
xqref4 iref iref eref 0 npn13G2 Nx=1
xqref5 iref iref eref 0 npn13G2 Nx=1
xqref6 iref iref eref 0 npn13G2 Nx=1
xqref7 iref iref eref 0 npn13G2 Nx=1
xqref8 iref iref eref 0 npn13G2 Nx=1
xqref9 iref iref eref 0 npn13G2 Nx=1
xqref10 iref iref eref 0 npn13G2 Nx=1
xqref11 iref iref eref 0 npn13G2 Nx=1
xqref12 iref iref eref 0 npn13G2 Nx=1
xqref13 iref iref eref 0 npn13G2 Nx=1
xqref14 iref iref eref 0 npn13G2 Nx=1
xqref15 iref iref eref 0 npn13G2 Nx=1
xqref16 iref iref eref 0 npn13G2 Nx=1
xrref eref eref0 0 rppd w=4e-6 l=123.5e-6 m=1 b=0
xmref1 eref0 vcc eref1 0 sg13_hv_nmos w=8u l=0.45u ng=4 m=1
xmref2 eref1 vcc 0 0 sg13_hv_nmos w=8u l=0.45u ng=4 m=1

* en at vcc levels, clock and select at vdd_d levels with 100 ps edges through 200 Ohm
ven en_drive 0 {vdd*enable}
ren en_drive en 200
vclk clk_drive 0 pulse(0 {vdd_d} 0 100p 100p 15.525n 31.25n)
rclk clk_drive clk_in 200
xupclk vcc_cmp 0 vdd_d clk_in clk level_up
xupsel0 vcc_cmp 0 vdd_d sel0_in sel0 level_up
xupsel1 vcc_cmp 0 vdd_d sel1_in sel1 level_up

xdet vcc_det 0 cp_det cn_det iref en vdet th_alive th_low th_high amp_det
xcmp vcc_cmp 0 vdet th_alive th_low th_high sel0 sel1 clk en dec amp_cmp
xdown vcc 0 vdd_d dec dec_d level_dn
xload load_y dec_d vdd_d 0 sg13g2_inv_1
rsel0 sel0_drive sel0_in 200
rsel1 sel1_drive sel1_in 200
bdrive cn cp i = v(env)/250*sin(2*3.141592654*2.44e9*time)
