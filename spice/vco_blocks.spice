* the analog blocks of the vco macro and the wiring between them, included inside the body of
* vco_tank_nodes and of vco_fixed_nodes in vco.spice, so that both views hold the same instances
* under the same names
xtank cp cn vcc ind_tank
xcore vcc vss cp cn e vtune band0 band1 band2 vco_core
xtail e le tbias vss tail_rid
xrid le vss ind_rid
xdac vcc vss iref en code0 code1 code2 band0 band1 band2 tbias bbias bias_dac
xbuf vcc vss cp cn outp outn bbias cml_buf

* the detector loads the tank in every mode, so the fixed mode is measured with it
xdet vcc vss cp cn iref en vdet th_alive th_low th_high amp_det
* the bias code: the controller's with reg high, the bias pins' with reg low
xsel vcc vss reg_h bias0 bias1 bias2 rcode0 rcode1 rcode2 code0 code1 code2 code_sel

* estimated loads of the wiring between blocks, which is not drawn; the drawn blocks' own wiring
* comes with their extracted netlists. The core and the tail abut on e, the rid inductor sits on
* the tail's le pad, and the buffer's outputs are the macro's pins
cwire_cp cp vss 5f
cwire_cn cn vss 5f
cwire_vdet vdet vss 4f
cwire_alive th_alive vss 4f
cwire_low th_low vss 4f
cwire_high th_high vss 4f
cwire_reg_h reg_h vss 3f
cwire_rcode0 rcode0 vss 3f
cwire_rcode1 rcode1 vss 3f
cwire_rcode2 rcode2 vss 3f
cwire_code0 code0 vss 5f
cwire_code1 code1 vss 5f
cwire_code2 code2 vss 5f
