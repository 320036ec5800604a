set root [file dirname [file dirname [file normalize [info script]]]]
set pcells $root/build/layout/pcells_tail_rid
exec $::env(PYTHON_EXE) $root/layout/pcells.py --block tail_rid $pcells

drc off
undo disable
units microns
gds readonly true
gds rescale false
foreach cell {npn_nx5 cmim_73p0 cmim_57p7 cmim_9p0 rppd_ballast rppd_filter} {
    gds read $pcells/$cell.gds
}
load tail_rid
source $root/layout/draw.tcl

# via stack centred on x y from metal level "from" up to "to" (6 is TopMetal1, 7 TopMetal2)
proc stack {x y from to {side 1.0}} {
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {$level < 5 ? $side / 2.0 : ($level == 5 ? max(0.9, $side / 2.0) : max(1.5, $side / 2.0))}]
        r via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# ports in the schematic's order
set port_order {c le tbias vss}
# capacitors: bypass in the middle, pad on its right, decoupling on its left
place cmim_73p0 -36.5 0
place cmim_9p0 38.5 64
place cmim_57p7 -98.4 0

# the pad shares the bypass cap's bottom plate (le)
r m5 37.0 64 38.0 73

# ballast under the array, le side down to the bypass bottom plate
set yre 76.0
place rppd_ballast -23.5 $yre
r m5 -20 73.0 20 75.4
foreach x {-19 -7 7 19} {
    r m1 [expr {$x - 0.5}] 74.4 [expr {$x + 0.5}] [expr {$yre - 0.13}]
    stack $x 74.9 1 5
}

# npn array: two rows of six between dummies, a dummy row above and below
set pitch_x 15.6
set pitch_y 8.7
set y_base 87.5
set active_rows {1 2}
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$y_base + $row * $pitch_y}]
    for {set column 0} {$column < 8} {incr column} {
        set x0 [expr {($column - 3.5) * $pitch_x - 3.7}]
        place npn_nx5 $x0 $y
        # collector up, base down
        r m1 [expr {$x0 - 0.925}] [expr {$y + 1.02}] [expr {$x0 + 8.325}] [expr {$y + 3.0}]
        r m1 [expr {$x0 - 0.975}] [expr {$y - 2.6}] [expr {$x0 + 8.375}] [expr {$y - 1.02}]
        r via1 [expr {$x0 - 0.5}] [expr {$y + 2.4}] [expr {$x0 + 7.9}] [expr {$y + 3.0}]
        r via1 [expr {$x0 - 0.5}] [expr {$y - 2.6}] [expr {$x0 + 7.9}] [expr {$y - 2.0}]
        set dummy [expr {$row == 0 || $row == 3 || $column == 0 || $column == 7}]
        if {$dummy} {
            # every terminal on vss
            r m2 [expr {$x0 - 0.925}] [expr {$y - 2.6}] [expr {$x0 + 8.325}] [expr {$y + 3.0}]
            r m1 [expr {$x0 - 0.925}] [expr {$y + 3.0}] [expr {$x0 + 8.325}] [expr {$y + 4.5}]
            r m1 [expr {$x0 - 0.975}] [expr {$y - 4.5}] [expr {$x0 + 8.375}] [expr {$y - 2.6}]
        } else {
            r via2 [expr {$x0 - 0.5}] [expr {$y - 0.4}] [expr {$x0 + 7.9}] [expr {$y + 0.4}]
        }
    }
    tie -62 [expr {$y - 4.5}] 62 [expr {$y - 4.2}]
}
tie -62 [expr {$y + 4.2}] 62 [expr {$y + 4.5}]
set y_top [expr {$y + 4.5}]
set y_tie [expr {$y_base - 4.5}]
r m1 -63 $y_tie -62 $y_top
r m1 62 $y_tie 63 $y_top

# row buses: collector and base on Metal2, emitter strap on Metal3
foreach row $active_rows {
    set y [expr {$y_base + $row * $pitch_y}]
    r m2 -43.625 [expr {$y + 2.0}] 43.625 [expr {$y + 3.0}]
    r m2 -43.675 [expr {$y - 2.6}] 43.675 [expr {$y - 2.0}]
    r m3 -43.2 [expr {$y - 0.4}] 43.2 [expr {$y + 0.4}]
    foreach sign {-1 1} {
        set x [expr {$sign * 31.2}]
        r via2 [expr {$x - 0.75}] [expr {$y + 2.0}] [expr {$x + 0.75}] [expr {$y + 3.0}]
        r via3 [expr {$x - 0.75}] [expr {$y + 2.0}] [expr {$x + 0.75}] [expr {$y + 3.0}]
        set x [expr {$sign * 15.6}]
        r via3 [expr {$x - 0.75}] [expr {$y - 0.4}] [expr {$x + 0.75}] [expr {$y + 0.4}]
        set x [expr {$sign * 43.0}]
        r via2 [expr {$x - 0.5}] [expr {$y - 2.6}] [expr {$x + 0.5}] [expr {$y - 2.0}]
        r via3 [expr {$x - 0.5}] [expr {$y - 2.6}] [expr {$x + 0.5}] [expr {$y - 2.0}]
    }
}
set y_low [expr {$y_base + [lindex $active_rows 0] * $pitch_y}]
set y_high [expr {$y_base + [lindex $active_rows end] * $pitch_y}]

# collector spines up to the c bus on Metal5
foreach sign {-1 1} {
    set x [expr {$sign * 31.2}]
    r m4 [expr {$x - 0.75}] [expr {$y_low + 2.0}] [expr {$x + 0.75}] [expr {$y_top + 2.5}]
    r via4 [expr {$x - 0.75}] [expr {$y_top + 1.0}] [expr {$x + 0.75}] [expr {$y_top + 2.5}]
}
pin c m5 -32.5 [expr {$y_top + 1.0}] 32.5 [expr {$y_top + 2.5}]

# emitter spines down to the ballast and, on TopMetal2, to the bypass top plate
foreach sign {-1 1} {
    set x [expr {$sign * 15.6}]
    r m4 [expr {$x - 0.75}] 79.8 [expr {$x + 0.75}] [expr {$y_high + 0.4}]
    r m1 [expr {$x - 0.9}] [expr {$yre + 3.34}] [expr {$x + 0.9}] 81.2
    stack $x 80.3 1 7
}
r m7 -17.1 60 17.1 81.8
r via6 -16 61 16 72

# base spines: left to the decoupling cap, right to the pad and the filter
foreach sign {-1 1} {
    set x [expr {$sign * 43.0}]
    set y_end [expr {$sign > 0 ? 76.5 : 60.5}]
    r m4 [expr {$x - 0.5}] [expr {$y_end - 0.5}] [expr {$x + 0.5}] [expr {$y_high - 2.0}]
    stack $x $y_end 4 7
}
r m7 41.5 65 44.5 78.0
r via6 41.5 65.5 44.5 71.5
r m7 -44.5 49 -41.5 62.0
r via6 -44.5 50 -42 56

# filter from tbias to the base
set xrf 48.5
set yrf 78.0
place rppd_filter $xrf $yrf
r m1 53.5 76.0 54.5 [expr {$yrf - 0.13}]
stack 54.0 76.5 1 4
r m4 42.5 76.0 54.5 77.0
r m1 [expr {$xrf + 0.02}] [expr {$yrf + 0.63}] [expr {$xrf + 11.48}] [expr {$yrf + 1.8}]
r via1 [expr {$xrf + 1}] [expr {$yrf + 1.2}] [expr {$xrf + 11}] [expr {$yrf + 1.8}]
pin tbias m2 [expr {$xrf + 1}] [expr {$yrf + 1.2}] 64 [expr {$yrf + 1.8}]

# substrate ties to the decoupling cap's bottom plate
stack -62.5 [expr {$y_tie + 0.15}] 1 5
r m5 -63.5 57.5 -61.5 [expr {$y_tie + 0.65}]

# inductor terminals on TopMetal2 at the bottom edge
r m5 -37.1 -6.5 -29.0 -0.6
stack -33.0 -4.0 5 7 3.0
pin le m7 -36.5 -7.5 -29.5 -1.5
r m5 -48.0 -6.5 -40.1 -0.6
stack -44.0 -4.0 5 7 3.0
pin vss m7 -47.5 -7.5 -40.5 -1.5

select top cell
puts "tail_rid bbox [box values]"
gds write $root/build/gds/tail_rid.gds
quit -noprompt
