# drawing helpers shared by the block scripts, sourced once the block's cell is loaded

proc r {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc place {cell x y {orient ""}} {
    box values $x $y $x $y
    if {$orient eq ""} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
}

proc tie {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    sg13g2::subconn_draw
}

# labelled metal; the block's port_order turns labels into ports in the schematic's order
proc pin {name layer x1 y1 x2 y2} {
    global port_order
    r $layer $x1 $y1 $x2 $y2
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    label $name c $layer
    set index [lsearch $port_order $name]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}
