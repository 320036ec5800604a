* levels: level_up into code_sel and the bias_dac gate, level_dn into a stdcell input

vvcc vcc 0 {vdd}
vvdd_d vdd_d 0 {vdd_d}
vhalf half 0 {vdd/2}
vhalf_d half_d 0 {vdd_d/2}
vvup vcc_up 0 {vdd}
vvdn vdd_dn 0 {vdd_d}

* code bit from a stdcell output buffer on vdd_d, up into code_sel with reg high
vin in_drive 0 pulse(0 {vdd_d} 5n 100p 100p 20n 40n)
xbuf up_in in_drive vdd_d 0 sg13g2_buf_2
xup vcc_up 0 vdd_d up_in rcode level_up
xsel vcc 0 vcc 0 0 0 rcode 0 0 code0 code1 code2 code_sel
* the gate of the bias0 switch of bias_dac (MSA2)
xgate 0 code0 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* decision from a vcc driver through 200 Ohm, down into a stdcell inverter
vdec dec_drive 0 pulse(0 {vdd} 5n 100p 100p 20n 40n)
rdec dec_drive dec 200
xdown vcc 0 vdd_dn dec dec_d level_dn
xload load_y dec_d vdd_d 0 sg13g2_inv_1

.control
set num_threads=1
save v(up_in) v(rcode) v(code0) v(dec) v(dec_d) v(half) v(half_d) i(vvup) i(vvdn)
tran 2p 80n 0 2p

* up: from the buffer output to the bias_dac gate, both edges
meas tran in_rise when v(up_in)=v(half_d) rise=1
meas tran out_rise when v(code0)=v(half) rise=1
meas tran in_fall when v(up_in)=v(half_d) fall=1
meas tran out_fall when v(code0)=v(half) fall=1
let up_rise = (out_rise - in_rise)*1e9
let up_fall = (out_fall - in_fall)*1e9
let t_up = up_rise
if up_fall > t_up
  let t_up = up_fall
end
echo "up rise $&up_rise ns fall $&up_fall ns"

meas tran dn_in_rise when v(dec)=v(half) rise=1
meas tran dn_out_rise when v(dec_d)=v(half_d) rise=1
meas tran dn_in_fall when v(dec)=v(half) fall=1
meas tran dn_out_fall when v(dec_d)=v(half_d) fall=1
let dn_rise = (dn_out_rise - dn_in_rise)*1e9
let dn_fall = (dn_out_fall - dn_in_fall)*1e9
let t_dn = dn_rise
if dn_fall > t_dn
  let t_dn = dn_fall
end
echo "down rise $&dn_rise ns fall $&dn_fall ns"

* static current with the input held high and held low
meas tran up_high avg i(vvup) from=20n to=25n
meas tran up_low avg i(vvup) from=40n to=45n
meas tran dn_high avg i(vvdn) from=20n to=25n
meas tran dn_low avg i(vvdn) from=40n to=45n
let up_static = -up_high*1e6
if -up_low*1e6 > up_static
  let up_static = -up_low*1e6
end
let dn_static = -dn_high*1e6
if -dn_low*1e6 > dn_static
  let dn_static = -dn_low*1e6
end
echo "t_up_ns = $&t_up"
echo "t_dn_ns = $&t_dn"
echo "up_static_ua = $&up_static"
echo "dn_static_ua = $&dn_static"
.endc
.end
