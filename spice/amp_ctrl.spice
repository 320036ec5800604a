* controller of the regulated mode on vdd_d, with the kit's stdcell buffers at its pins
* it needs the kit's stdcell SPICE and a .param vdd_d

* Icarus's engine runs once in a process, so a circuit with the RTL in d_cosim holds for one
* analysis only, and every later one finds no controller. A deck sets cosim=1 for the analysis
* that needs the RTL. With cosim=0 the register is held at its reset state (code 7, sel alive,
* ready low) by tie cells, which is also all that the RTL does in the fixed mode after en's reset.
.param cosim=0

.subckt amp_logic vdd_d vss clk en_d reg hi band_d0 band_d1 band_d2 dec_d
+ code_d0 code_d1 code_d2 sel_d0 sel_d1 ready

* input stages
xin_clk clk_in clk vdd_d vss sg13g2_buf_1
xin_en en_in en_d vdd_d vss sg13g2_buf_1
xin_reg reg_in reg vdd_d vss sg13g2_buf_1
xin_hi hi_in hi vdd_d vss sg13g2_buf_1
xin_band2 band_in2 band_d2 vdd_d vss sg13g2_buf_1
xin_band1 band_in1 band_d1 vdd_d vss sg13g2_buf_1
xin_band0 band_in0 band_d0 vdd_d vss sg13g2_buf_1
xin_dec dec_in dec_d vdd_d vss sg13g2_buf_1

.if (cosim == 1)

* The bridges read their levels against ground, so vss must be the deck's ground. One
* threshold at half of vdd_d keeps the logic from seeing U, which Icarus would read as x.
aadc [clk_in en_in reg_in hi_in band_in2 band_in1 band_in0 dec_in]
+ [clk_l en_l reg_l hi_l band_l2 band_l1 band_l0 dec_l] amp_logic_adc
.model amp_logic_adc adc_bridge(in_low={vdd_d/2} in_high={vdd_d/2} rise_delay=10p fall_delay=10p)

* the first node of each vector is its most significant bit
* delay is clock to code of the routed netlist at typical, 0.50 to 0.54 ns
actl [clk_l en_l reg_l hi_l band_l2 band_l1 band_l0 dec_l]
+ [code_l2 code_l1 code_l0 sel_l1 sel_l0 ready_l] amp_logic_rtl
.model amp_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/amp_ctrl.vvp"] delay=0.5n

adac [code_l2 code_l1 code_l0 sel_l1 sel_l0 ready_l]
+ [code_a2 code_a1 code_a0 sel_a1 sel_a0 ready_a] amp_logic_dac
.model amp_logic_dac dac_bridge(out_low=0 out_high={vdd_d} out_undef={vdd_d/2}
+ input_load=5f t_rise=100p t_fall=100p)

.else

* register at reset
xtie_code2 code_a2 vdd_d vss sg13g2_tiehi
xtie_code1 code_a1 vdd_d vss sg13g2_tiehi
xtie_code0 code_a0 vdd_d vss sg13g2_tiehi
xtie_sel1 sel_a1 vdd_d vss sg13g2_tielo
xtie_sel0 sel_a0 vdd_d vss sg13g2_tielo
xtie_ready ready_a vdd_d vss sg13g2_tielo

.endif

* output buffers
xout_code2 code_d2 code_a2 vdd_d vss sg13g2_buf_2
xout_code1 code_d1 code_a1 vdd_d vss sg13g2_buf_2
xout_code0 code_d0 code_a0 vdd_d vss sg13g2_buf_2
xout_sel1 sel_d1 sel_a1 vdd_d vss sg13g2_buf_2
xout_sel0 sel_d0 sel_a0 vdd_d vss sg13g2_buf_2
xout_ready ready ready_a vdd_d vss sg13g2_buf_2
.ends amp_logic
