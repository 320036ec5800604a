set root [file dirname [file dirname [file normalize [info script]]]]
set pcells $root/build/layout/pcells_cml_buf
exec $::env(PYTHON_EXE) $root/layout/pcells.py --block cml_buf $pcells

drc off
undo disable
units microns
gds readonly true
gds rescale false
foreach cell {npn_nx1 npn_nx10 cmim_3p1 rppd_38p6 rppd_w2_4p36} {
    gds read $pcells/$cell.gds
}
load cml_buf
source $root/layout/draw.tcl

# the same shape on one side of the centre line, sign -1 for the left and 1 for the right
proc rs {layer sign x1 y1 x2 y2} {
    r $layer [expr {$sign * $x1}] $y1 [expr {$sign * $x2}] $y2
}

# left instance at x, right instance mirrored about the centre line
proc place_pair {cell x y} {
    place $cell $x $y
    place $cell [expr {-$x}] $y h
}

# via stack centred on x y from metal level "from" up to "to" (6 is TopMetal1)
proc stack {x y from to {side 0.6}} {
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {$level < 5 ? $side / 2.0 : 0.9}]
        r via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# ports in the schematic's order
set port_order {vcc vss inp inn outp outn bbias}
# npn contact pads: the collector bar is grown up and the base bar down to a via row on Metal2
proc npn_pads {x1 x2 y} {
    r m1 [expr {$x1 + 0.05}] [expr {$y + 1.02}] [expr {$x2 - 0.05}] [expr {$y + 2.6}]
    r via1 [expr {$x1 + 0.45}] [expr {$y + 2.0}] [expr {$x2 - 0.45}] [expr {$y + 2.6}]
    r m1 $x1 [expr {$y - 2.6}] $x2 [expr {$y - 1.02}]
    r via1 [expr {$x1 + 0.45}] [expr {$y - 2.6}] [expr {$x2 - 0.45}] [expr {$y - 2.0}]
}

# pair at the bottom beside the base bias and the coupling caps, so that the base nodes stay
# short; Q1 on the left, Q2 mirrored on the right
set x_pair 4.0
set y_pair 0.0
place_pair npn_nx1 -$x_pair $y_pair
foreach sign {-1 1} {
    npn_pads [expr {$sign * $x_pair - 0.975}] [expr {$sign * $x_pair + 0.975}] $y_pair
}

# tail above the pair: Q3 below Q4, each centred on the centre line
set tail_origin -8.325
set y_q3 8.7
set y_q4 17.4
foreach y [list $y_q3 $y_q4] {
    place npn_nx10 $tail_origin $y
    npn_pads -9.3 9.3 $y
}

# substrate ties above and below every npn row, joined at both ends on Metal1 to the vss rail
foreach y [list [expr {$y_pair - 4.35}] [expr {$y_pair + 4.35}] [expr {$y_q3 + 4.35}] [expr {$y_q4 + 4.35}]] {
    tie -12.5 [expr {$y - 0.15}] 12.5 [expr {$y + 0.15}]
}
foreach sign {-1 1} {
    rs m1 $sign 12.0 -5.4 12.5 [expr {$y_q4 + 4.5}]
}
r m1 -12.5 -5.4 12.5 -4.2
r via1 -11.8 -5.3 11.8 -4.8
pin vss m2 -12.5 -5.4 12.5 -4.6

# tail emitter bars out to the Metal1 tie joiners on vss
foreach sign {-1 1} {
    foreach y [list $y_q3 $y_q4] {
        rs m2 $sign 9.0 [expr {$y - 0.3}] 12.5 [expr {$y + 0.3}]
        rs via1 $sign 12.0 [expr {$y - 0.3}] 12.5 [expr {$y + 0.3}]
    }
}

# tail bases on the centre line, between the pair and out at the bottom edge
pin bbias m3 -0.3 -6.6 0.3 -6.0
r m3 -0.3 -6.6 0.3 [expr {$y_q4 - 2.0}]
foreach y [list $y_q3 $y_q4] {
    r via2 -0.3 [expr {$y - 2.6}] 0.3 [expr {$y - 2.0}]
}

# tail node: each pair emitter up to both tail collectors
foreach sign {-1 1} {
    set x [expr {$sign * $x_pair}]
    r m3 [expr {$x - 0.3}] [expr {$y_pair - 0.3}] [expr {$x + 0.3}] [expr {$y_q4 + 2.6}]
    r via2 [expr {$x - 0.3}] [expr {$y_pair - 0.3}] [expr {$x + 0.3}] [expr {$y_pair + 0.3}]
    foreach y [list [expr {$y_q3 + 2.0}] [expr {$y_q4 + 2.0}]] {
        r via2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + 0.6}]
    }
}

# loads above the tail, base bias resistors outside it, coupling caps beside the pair
set y_load 24.0
set y_bias -4.0
set y_base [expr {$y_pair - 2.3}]
set y_cap [expr {$y_base - 1.55}]
set x_load 2.2
place_pair rppd_w2_4p36 [expr {-$x_load - 1.0}] $y_load
place_pair rppd_38p6 -13.75 $y_bias
place_pair cmim_3p1 -9.0 $y_cap

foreach sign {-1 1} input {inp inn} output {outn outp} {
    # collector up to the load on Metal4, clear of the tail straps
    rs m2 $sign $x_pair [expr {$y_pair + 2.0}] [expr {$x_load - 0.3}] [expr {$y_pair + 2.6}]
    set x [expr {$sign * $x_load}]
    foreach y [list [expr {$y_pair + 2.3}] [expr {$y_load - 0.8}]] {
        stack $x $y 2 4
    }
    r m4 [expr {$x - 0.3}] [expr {$y_pair + 2.0}] [expr {$x + 0.3}] [expr {$y_load - 0.5}]
    rs m1 $sign [expr {$x_load - 0.98}] [expr {$y_load - 1.1}] [expr {$x_load + 0.98}] [expr {$y_load - 0.13}]
    rs via1 $sign [expr {$x_load - 0.6}] [expr {$y_load - 1.1}] [expr {$x_load + 0.6}] [expr {$y_load - 0.5}]
    pin $output m4 [expr {$x - 0.3}] [expr {$y_load - 4.0}] [expr {$x + 0.3}] [expr {$y_load - 3.0}]

    # load top to the vcc rail
    rs m1 $sign [expr {$x_load - 0.98}] [expr {$y_load + 4.49}] [expr {$x_load + 0.98}] [expr {$y_load + 5.5}]
    rs via1 $sign [expr {$x_load - 0.6}] [expr {$y_load + 4.9}] [expr {$x_load + 0.6}] [expr {$y_load + 5.5}]
    rs m2 $sign [expr {$x_load - 0.6}] [expr {$y_load + 4.9}] [expr {$x_load + 0.6}] 35.7

    # base: the cap's top plate drops onto the pad, and Metal2 runs out to the bias resistor
    rs m2 $sign $x_pair [expr {$y_base - 0.2}] 13.8 [expr {$y_base + 0.2}]
    rs m2 $sign 13.2 [expr {$y_bias - 1.0}] 13.8 [expr {$y_base + 0.2}]
    rs m1 $sign 13.2 [expr {$y_bias - 1.05}] 13.8 [expr {$y_bias - 0.13}]
    rs via1 $sign 13.2 [expr {$y_bias - 1.0}] 13.8 [expr {$y_bias - 0.45}]
    rs metal6 $sign 8.71 [expr {$y_cap + 0.29}] [expr {$x_pair - 1.4}] [expr {$y_cap + 2.81}]
    stack [expr {$sign * $x_pair}] $y_base 2 6

    # bias resistor top to the vcc rail
    rs m1 $sign 13.2 [expr {$y_bias + 38.73}] 13.8 35.7
    rs via1 $sign 13.2 35.1 13.8 35.7

    # input on a tab of the cap's bottom plate, out at the bottom edge
    rs m5 $sign 7.0 [expr {$y_cap - 0.7}] 8.0 [expr {$y_cap - 0.5}]
    pin $input m5 [expr {$sign * 7.0}] -6.6 [expr {$sign * 8.0}] [expr {$y_cap - 0.7}]
}
pin vcc m2 -14.1 34.9 14.1 35.7

select top cell
puts "cml_buf bbox [box values]"
gds write $root/build/gds/cml_buf.gds
quit -noprompt
