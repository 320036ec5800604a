define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
    puts [format "setup_slack_${corner}_ns = %.3f" [sta::worst_slack -max -corner $corner]]
    puts [format "hold_slack_${corner}_ns = %.3f" [sta::worst_slack -min -corner $corner]]
}

# fillers carry no logic and are left out of the count
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    if {![string match sg13g2_fill_* [[$inst getMaster] getName]]} {
        incr cells
    }
}
puts "cells = $cells"
