current_design amp_ctrl

set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# dec leaves the comparator and the down-shifter within 5 ns of the falling edge
set_input_delay -max 5.0 -clock clk -clock_fall [get_ports dec]
set_input_delay -min 0.5 -clock clk -clock_fall [get_ports dec]

# en, reg, hi and band are asynchronous: each is synchronised, and reaches ready only
# through its gate, which drops ready at once by design
set_false_path -from [get_ports {en reg hi band[*]}]

# code must reach bias_dac through the up-shifter long before the next compare
set_output_delay -max 10.0 -clock clk [get_ports {code[*] ready}]
set_output_delay -min 0.0 -clock clk [get_ports {code[*] ready}]

# sel sets the comparator's threshold ahead of the next falling edge
set_output_delay -max 5.0 -clock clk -clock_fall [get_ports {sel[*]}]
set_output_delay -min 0.0 -clock clk -clock_fall [get_ports {sel[*]}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
