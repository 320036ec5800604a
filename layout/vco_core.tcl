# the trim cap gives back wiring capacitance, so its side may change
set trim_side 10.2

set root [file dirname [file dirname [file normalize [info script]]]]
set pcells $root/build/layout
exec $::env(PYTHON_EXE) $root/layout/pcells.py $pcells $trim_side
set trim_cell cmim_[string map {. p} [format %g $trim_side]]

drc off
undo disable
units microns
gds readonly true
gds rescale false
foreach cell [list npn_nx2 cmim_16p3 cmim_6p0 cmim_36p5 cmim_18p0 cmim_13p0 \
        rppd_7p5 rppd_9p4 rppd_40 svaricap $trim_cell] {
    gds read $pcells/$cell.gds
}
load vco_core
source $root/layout/draw.tcl

# via stack centred on x y from metal level "from" up to "to" (6 is TopMetal1)
proc stack {x y from to {side 0.6}} {
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {$level < 5 ? $side / 2.0 : ($level == 5 ? 0.9 : 1.1)}]
        r via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# generated MOS device centred on x y
proc mos {kind name x y params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$params
    select cell $name
    set b [box values]
    move to [expr {$x - ([lindex $b 2] - [lindex $b 0]) / 2.0}] \
        [expr {$y - ([lindex $b 3] - [lindex $b 1]) / 2.0}]
    select clear
}

# ports in the schematic's order
set port_order {vcc vss cp cn e vtune band0 band1 band2}
# band bank: seven units, bit 2 and bit 1 units interleaved about unit 0
set unit_order {3 1 4 0 5 2 6}
set unit_bit {0 1 1 2 2 2 2}
set unit_pitch 36.0
proc gate_track {bit} { return [expr {-77.5 - 1.5 * $bit}] }
proc bias_track {bit} { return [expr {-82.0 - 1.5 * $bit}] }

for {set position 0} {$position < 7} {incr position} {
    set x [expr {($position - 3) * $unit_pitch}]
    set unit [lindex $unit_order $position]
    set bit [lindex $unit_bit $unit]

    # CA on cp, CP across the plates, CB on cn
    place cmim_18p0 [expr {$x - 9}] -18
    place cmim_13p0 [expr {$x - 6.5}] -36.05
    place cmim_18p0 [expr {$x - 9}] -57.5
    r metal7 [expr {$x - 8.5}] -17 [expr {$x + 8.5}] -1
    r via6 [expr {$x - 7}] -16 [expr {$x + 7}] -2
    r metal7 [expr {$x - 8.5}] -56.5 [expr {$x + 8.5}] -40.5
    r via6 [expr {$x - 7}] -55.5 [expr {$x + 7}] -41.5

    # plate_p: CA bottom, CP top, switch sources, RA
    r m5 [expr {$x - 15}] -16 [expr {$x - 9.3}] -6
    r m5 [expr {$x - 15}] -72 [expr {$x - 12}] -6
    r metal7 [expr {$x - 15}] -29.8 [expr {$x - 5}] -27.6
    r via6 [expr {$x - 5}] -32 [expr {$x + 5}] -25.5
    stack [expr {$x - 13.5}] -28.7 5 7

    # plate_n: CP and CB bottoms, switch drains, RN
    r m5 [expr {$x - 7}] -39.2 [expr {$x + 7}] -36.4
    r m5 [expr {$x + 9.3}] -56 [expr {$x + 15}] -47
    r m5 [expr {$x + 12}] -67 [expr {$x + 15}] -0.5
    r metal7 [expr {$x + 10.5}] -15 [expr {$x + 15}] -6
    stack [expr {$x + 13.5}] -10.5 5 7
    pin plate_p$unit m5 [expr {$x - 15}] -50 [expr {$x - 12}] -48
    pin plate_n$unit m5 [expr {$x + 12}] -30 [expr {$x + 15}] -28

    # plate bias resistors
    place rppd_40 [expr {$x - 17.25}] -60
    place rppd_40 [expr {$x + 16.75}] -60
    r m1 [expr {$x - 17.23}] -20.2 [expr {$x - 13.5}] -19.2
    stack [expr {$x - 14.0}] -19.7 1 5 1.0
    r m1 [expr {$x + 13.5}] -20.2 [expr {$x + 17.23}] -19.2
    stack [expr {$x + 14.0}] -19.7 1 5 1.0
    foreach side {-17 17} {
        set rx [expr {$x + $side}]
        r m1 [expr {$rx - 0.3}] -61.2 [expr {$rx + 0.3}] -60.13
        r via1 [expr {$rx - 0.3}] -61.2 [expr {$rx + 0.3}] -60.6
        r via2 [expr {$rx - 0.3}] -61.2 [expr {$rx + 0.3}] -60.6
        set track [bias_track $bit]
        r m3 [expr {$rx - 0.3}] [expr {$track - 0.3}] [expr {$rx + 0.3}] -60.6
        r via2 [expr {$rx - 0.3}] [expr {$track - 0.3}] [expr {$rx + 0.3}] [expr {$track + 0.3}]
    }

    # switch: sources strapped at the bottom end and drains at the top end only,
    # because full-length straps add plate-to-plate capacitance across the switch
    mos sg13_hv_nmos switch$position $x -68 {w 10 l 0.45 nf 34 viagate 0 viasrc 0 viadrn 0}
    for {set strip 0} {$strip < 35} {incr strip} {
        set sx [expr {$x - 14.11 + 0.83 * $strip}]
        if {$strip % 2 == 0} {
            r via1 [expr {$sx - 0.15}] -72.5 [expr {$sx + 0.15}] -70.4
            r via2 [expr {$sx - 0.15}] -72.3 [expr {$sx + 0.15}] -70.6
        } else {
            r via1 [expr {$sx - 0.15}] -65.6 [expr {$sx + 0.15}] -63.5
            r via2 [expr {$sx - 0.15}] -65.4 [expr {$sx + 0.15}] -63.7
        }
    }
    r m3 [expr {$x - 14.3}] -72.7 [expr {$x + 14.3}] -70.2
    r m3 [expr {$x - 14.3}] -65.8 [expr {$x + 14.3}] -63.3
    r via3 [expr {$x - 14.3}] -72.3 [expr {$x - 12.3}] -70.6
    r via4 [expr {$x - 14.3}] -72.3 [expr {$x - 12.3}] -70.6
    r via3 [expr {$x + 12.3}] -65.4 [expr {$x + 14.3}] -63.7
    r via4 [expr {$x + 12.3}] -65.4 [expr {$x + 14.3}] -63.7

    # switch gate bars, joined at both ends
    r m1 [expr {$x - 14.9}] -62.86 [expr {$x + 14.9}] -62.56
    r m1 [expr {$x - 14.9}] -73.44 [expr {$x + 14.9}] -73.14
    r m1 [expr {$x - 14.9}] -73.44 [expr {$x - 14.6}] -62.56
    r m1 [expr {$x + 14.6}] -73.44 [expr {$x + 14.9}] -62.56
    r m1 [expr {$x - 0.4}] -74.6 [expr {$x + 0.4}] -73.14
    r via1 [expr {$x - 0.3}] -74.5 [expr {$x + 0.3}] -73.9
    r via2 [expr {$x - 0.3}] -74.5 [expr {$x + 0.3}] -73.9
    set track [gate_track $bit]
    r m3 [expr {$x - 0.3}] [expr {$track - 0.3}] [expr {$x + 0.3}] -73.9
    r via2 [expr {$x - 0.3}] [expr {$track - 0.3}] [expr {$x + 0.3}] [expr {$track + 0.3}]
}

# bank tank buses on TopMetal2, kept narrow between the units
pin cp metal7 -116.5 -4 116.5 -1
r metal7 -116.5 -44 116.5 -41
tie -128 -75.8 139 -75.5
foreach bit {0 1 2} {
    set y [gate_track $bit]
    r m2 -128 [expr {$y - 0.3}] 128 [expr {$y + 0.3}]
    pin bank_gate$bit m2 -128 [expr {$y - 0.3}] -127 [expr {$y + 0.3}]
    set y [bias_track $bit]
    r m2 -128 [expr {$y - 0.3}] 128 [expr {$y + 0.3}]
    pin bank_bias$bit m2 -128 [expr {$y - 0.3}] -127 [expr {$y + 0.3}]
}

# cn rises to its varactor caps between two units and passes under the cp bus on TopMetal1,
# and a cp track of the same shape fills the mirrored channel, so that both tank sides see
# the same plates and substrate
foreach {x bottom} {54 -44 -54 -39} {
    r metal7 [expr {$x - 1}] $bottom [expr {$x + 1}] -19
    stack $x -20 6 7
    r metal6 [expr {$x - 1}] -20 [expr {$x + 1}] 4.5
}

# band drivers: band to bank_bias (MP, MN), bank_bias to bank_gate (MPG, MNG)
set yb -94.0
r nwell -34 [expr {$yb + 2.2}] 17 [expr {$yb + 7.7}]
box values -33.5 [expr {$yb + 6.6}] 16.5 [expr {$yb + 6.9}]
paint nsc
r m1 -33.55 [expr {$yb + 6.6}] 16.55 [expr {$yb + 6.9}]
tie -33.5 [expr {$yb - 2.5}] 139 [expr {$yb - 2.2}]
r m4 -138 [expr {$yb + 5.8}] 16.5 [expr {$yb + 6.4}]
foreach bit {0 1 2} xb {-30.0 -8.0 8.0} {
    mos sg13_hv_pmos mp$bit $xb [expr {$yb + 4}] {w 2 l 0.45 nf 2}
    mos sg13_hv_nmos mn$bit $xb $yb {w 2 l 0.45 nf 1}
    mos sg13_hv_pmos mpg$bit [expr {$xb + 6}] [expr {$yb + 4}] {w 2 l 0.45 nf 2}
    mos sg13_hv_nmos mng$bit [expr {$xb + 6}] $yb {w 2 l 0.45 nf 1}

    # well tie to the vcc rail
    r m1 [expr {$xb - 2.8}] [expr {$yb + 5.8}] [expr {$xb - 2.2}] [expr {$yb + 6.9}]
    foreach level {1 2 3} {
        r via$level [expr {$xb - 2.8}] [expr {$yb + 5.8}] [expr {$xb - 2.2}] [expr {$yb + 6.4}]
    }

    # gate links of both inverters; the pmos pads are joined around the drain strip,
    # and the unused pads are grown to the M2 minimum area
    foreach gx [list $xb [expr {$xb + 6}]] {
        foreach side {-1 1} {
            r m2 [expr {$gx + $side * 0.3}] [expr {$yb + 1.9}] [expr {$gx + $side * 0.53}] [expr {$yb + 2.925}]
            r m2 [expr {$gx + $side * 0.3}] [expr {$yb + 5.075}] [expr {$gx + $side * 0.53}] [expr {$yb + 6.1}]
        }
        r m2 [expr {$gx - 0.53}] [expr {$yb + 1.9}] [expr {$gx + 0.53}] [expr {$yb + 2.3}]
        r m2 [expr {$gx - 0.53}] [expr {$yb + 5.7}] [expr {$gx + 0.53}] [expr {$yb + 6.1}]
        r m2 [expr {$gx - 0.2}] [expr {$yb + 1.365}] [expr {$gx + 0.2}] [expr {$yb + 2.3}]
        r m2 [expr {$gx - 0.115}] [expr {$yb - 1.75}] [expr {$gx + 0.115}] [expr {$yb - 1.075}]
    }
    pin band$bit m2 [expr {$xb - 0.2}] [expr {$yb + 1.5}] [expr {$xb + 0.2}] [expr {$yb + 2.3}]

    # pmos sources to vcc
    foreach sx [list [expr {$xb - 0.83}] [expr {$xb + 0.83}] [expr {$xb + 5.17}] [expr {$xb + 6.83}]] {
        r via2 [expr {$sx - 0.1}] [expr {$yb + 3.7}] [expr {$sx + 0.1}] [expr {$yb + 4.3}]
        r m3 [expr {$sx - 0.1}] [expr {$yb + 3.7}] [expr {$sx + 0.1}] [expr {$yb + 6.4}]
        r via3 [expr {$sx - 0.1}] [expr {$yb + 5.8}] [expr {$sx + 0.1}] [expr {$yb + 6.4}]
    }

    # nmos sources to the tie
    foreach sx [list [expr {$xb - 0.415}] [expr {$xb + 6.415}]] {
        r via2 [expr {$sx - 0.1}] [expr {$yb - 0.3}] [expr {$sx + 0.1}] [expr {$yb + 0.3}]
        r m3 [expr {$sx - 0.1}] [expr {$yb - 2.4}] [expr {$sx + 0.1}] [expr {$yb + 0.3}]
        r via2 [expr {$sx - 0.2}] [expr {$yb - 2.4}] [expr {$sx + 0.2}] [expr {$yb - 2.0}]
        r via1 [expr {$sx - 0.2}] [expr {$yb - 2.4}] [expr {$sx + 0.2}] [expr {$yb - 2.0}]
    }

    # bank_bias
    r via2 [expr {$xb - 0.1}] [expr {$yb + 3.7}] [expr {$xb + 0.1}] [expr {$yb + 4.3}]
    r via2 [expr {$xb + 0.315}] [expr {$yb - 0.3}] [expr {$xb + 0.515}] [expr {$yb + 0.3}]
    r m3 [expr {$xb - 0.1}] [expr {$yb + 1.7}] [expr {$xb + 0.1}] [expr {$yb + 4.3}]
    r m3 [expr {$xb - 0.1}] [expr {$yb + 1.7}] [expr {$xb + 4.9}] [expr {$yb + 2.1}]
    r m3 [expr {$xb + 0.315}] [expr {$yb - 0.3}] [expr {$xb + 0.515}] [expr {$yb + 2.1}]
    r via2 [expr {$xb + 4.5}] [expr {$yb + 1.7}] [expr {$xb + 4.9}] [expr {$yb + 2.1}]
    r m2 [expr {$xb + 4.5}] [expr {$yb + 1.7}] [expr {$xb + 6.2}] [expr {$yb + 2.1}]
    set track [bias_track $bit]
    r m3 [expr {$xb + 2.5}] [expr {$yb + 1.7}] [expr {$xb + 2.9}] [expr {$track + 0.3}]
    r via2 [expr {$xb + 2.5}] [expr {$track - 0.3}] [expr {$xb + 2.9}] [expr {$track + 0.3}]

    # bank_gate
    r via2 [expr {$xb + 5.9}] [expr {$yb + 3.7}] [expr {$xb + 6.1}] [expr {$yb + 4.3}]
    r via2 [expr {$xb + 5.485}] [expr {$yb - 0.3}] [expr {$xb + 5.685}] [expr {$yb + 0.3}]
    r m3 [expr {$xb + 5.485}] [expr {$yb - 0.3}] [expr {$xb + 5.685}] [expr {$yb + 3.0}]
    r m3 [expr {$xb + 5.485}] [expr {$yb + 2.8}] [expr {$xb + 6.1}] [expr {$yb + 3.0}]
    set track [gate_track $bit]
    r m3 [expr {$xb + 5.9}] [expr {$yb + 2.8}] [expr {$xb + 6.1}] [expr {$track + 0.3}]
    r via2 [expr {$xb + 5.8}] [expr {$track - 0.3}] [expr {$xb + 6.2}] [expr {$track + 0.3}]
    r m3 [expr {$xb + 5.8}] [expr {$track - 0.3}] [expr {$xb + 6.2}] [expr {$track + 0.3}]
}

# supply spines
pin vcc m2 -138 [expr {$yb + 5.8}] -137 51.4
stack -137.5 [expr {$yb + 6.1}] 2 4
pin vss m2 138 [expr {$yb - 2.5}] 139 3.3
foreach y [list [expr {$yb - 2.35}] -75.65 3.15] {
    r via1 138 [expr {$y - 0.15}] 139 [expr {$y + 0.15}]
}

# varactor coupling caps, mirrored
place cmim_36p5 -113 4
place cmim_36p5 -74 4
place cmim_36p5 37.5 4
place cmim_36p5 76.5 4
r m5 -76.5 5 -74 39.5
r m5 74 5 76.5 39.5

# one TopMetal2 finger down the middle of each cap
foreach x {-100.75 -61.75} {
    r metal7 $x -4 [expr {$x + 12}] 38.5
    r via6 [expr {$x + 1}] 6 [expr {$x + 11}] 38.5
    r metal7 [expr {-$x - 12}] 5 [expr {-$x}] 38.5
    r via6 [expr {-$x - 11}] 6 [expr {-$x - 1}] 38.5
}
r metal7 49.75 5 100.75 8

# varicaps: left column as drawn, right column mirrored
foreach y {6 20 34} {
    place svaricap -24 $y
    place svaricap 24 $y h

    # gate_p on the lower combs, joined across the centre
    r m1 -2.6 [expr {$y + 0.01}] 2.6 [expr {$y + 0.27}]
    r m1 -0.5 [expr {$y - 0.2}] 0.5 [expr {$y + 0.27}]
    r via1 -0.4 [expr {$y - 0.2}] 0.4 [expr {$y + 0.27}]

    # gate_n on the upper combs, at the outer ends
    foreach sign {-1 1} {
        r m1 [expr {$sign * 23.0}] [expr {$y + 10.5}] [expr {$sign * 25.4}] [expr {$y + 10.76}]
        r m1 [expr {$sign * 24.8}] [expr {$y + 10.3}] [expr {$sign * 25.4}] [expr {$y + 10.96}]
        r via1 [expr {$sign * 24.8}] [expr {$y + 10.3}] [expr {$sign * 25.4}] [expr {$y + 10.96}]
        r m1 [expr {$sign * 23.51}] [expr {$y + 5.0}] [expr {$sign * 27.6}] [expr {$y + 5.77}]
        r via1 [expr {$sign * 27.0}] [expr {$y + 5.0}] [expr {$sign * 27.6}] [expr {$y + 5.77}]
    }
}
r m2 -0.4 4.2 0.4 34.27
r via2 -0.4 4.2 0.4 5.0
r m3 -38 4.2 0.4 5.0
r via3 -38 4.2 -37.2 5.0
r via4 -38 4.2 -37.2 5.0
foreach sign {-1 1} {
    r m2 [expr {$sign * 24.8}] 16.3 [expr {$sign * 25.4}] 46.6
    r via2 [expr {$sign * 24.8}] 46.0 [expr {$sign * 25.4}] 46.6
    r m2 [expr {$sign * 27.0}] 11.0 [expr {$sign * 27.6}] 47.8
    stack [expr {$sign * 27.3}] 47.5 2 4
}
r m3 -25.4 46.0 31.6 46.6
r m3 31.0 17.5 31.6 46.6
r m3 31.0 37.5 38.0 38.1
r via3 37.4 37.5 38.0 38.1
r via4 37.4 37.5 38.0 38.1
r m4 -27.6 47.2 27.6 47.8
pin vtune m2 -27.6 20 -27.0 30
pin gate_p m2 -0.4 12 0.4 14
pin gate_n m3 10 46.0 12 46.6

# varicap gate bias
place rppd_9p4 -33.25 8
place rppd_9p4 32.75 8
tie -34 3.0 139 3.3
foreach sign {-1 1} {
    set rx [expr {$sign * 33.0}]
    r m1 [expr {$rx - 0.25}] 3.0 [expr {$rx + 0.25}] 7.87
    r m1 [expr {$rx - 0.3}] 17.53 [expr {$rx + 0.3}] 18.4
    r via1 [expr {$rx - 0.3}] 17.8 [expr {$rx + 0.3}] 18.4
    r via2 [expr {$rx - 0.3}] 17.8 [expr {$rx + 0.3}] 18.4
}
r m3 -33.3 4.2 -32.7 18.4
r m3 31.0 17.5 33.3 18.4

# cross-coupled pair: dummy, Q1A, Q2A, Q2B, Q1B, dummy
set yp 62.0
set pair {dummy -25 q1 -15 q2 -5 q2 5 q1 15 dummy 25}
foreach {role xc} $pair {
    set x0 [expr {$xc - 0.925}]
    place npn_nx2 $x0 $yp
    r m1 [expr {$x0 - 0.925}] [expr {$yp + 1.02}] [expr {$x0 + 2.775}] [expr {$yp + 2.6}]
    r m1 [expr {$x0 - 0.975}] [expr {$yp - 2.6}] [expr {$x0 + 2.825}] [expr {$yp - 1.02}]
    r via1 [expr {$x0 - 0.5}] [expr {$yp + 2.0}] [expr {$x0 + 2.35}] [expr {$yp + 2.6}]
    r via1 [expr {$x0 - 0.5}] [expr {$yp - 2.6}] [expr {$x0 + 2.35}] [expr {$yp - 2.0}]
    if {$role eq "dummy"} {
        # every terminal on vss
        r m2 [expr {$x0 - 0.925}] [expr {$yp - 2.6}] [expr {$x0 + 2.775}] [expr {$yp + 2.6}]
        r m1 [expr {$x0 - 0.925}] [expr {$yp + 2.6}] [expr {$x0 + 2.775}] [expr {$yp + 4.5}]
        r m1 [expr {$x0 - 0.975}] [expr {$yp - 4.5}] [expr {$x0 + 2.825}] [expr {$yp - 2.6}]
        continue
    }
    r via2 [expr {$x0 - 0.5}] [expr {$yp - 0.4}] [expr {$x0 + 2.35}] [expr {$yp + 0.4}]
    if {$role eq "q1"} {
        r m2 [expr {$xc - 0.5}] [expr {$yp + 2.0}] [expr {$xc + 0.5}] [expr {$yp + 8.5}]
        r via2 [expr {$xc - 0.5}] [expr {$yp + 7.5}] [expr {$xc + 0.5}] [expr {$yp + 8.5}]
        r via3 [expr {$xc - 0.5}] [expr {$yp + 7.5}] [expr {$xc + 0.5}] [expr {$yp + 8.5}]
        r m2 [expr {$xc - 0.5}] [expr {$yp - 8.5}] [expr {$xc + 0.5}] [expr {$yp - 2.0}]
        r via2 [expr {$xc - 0.5}] [expr {$yp - 8.5}] [expr {$xc + 0.5}] [expr {$yp - 7.5}]
        r via3 [expr {$xc - 0.5}] [expr {$yp - 8.5}] [expr {$xc + 0.5}] [expr {$yp - 7.5}]
    } else {
        r m2 [expr {$xc - 0.5}] [expr {$yp + 2.0}] [expr {$xc + 0.5}] [expr {$yp + 6.5}]
        r via2 [expr {$xc - 0.5}] [expr {$yp + 5.5}] [expr {$xc + 0.5}] [expr {$yp + 6.5}]
        r m2 [expr {$xc - 0.5}] [expr {$yp - 6.5}] [expr {$xc + 0.5}] [expr {$yp - 2.0}]
        r via2 [expr {$xc - 0.5}] [expr {$yp - 6.5}] [expr {$xc + 0.5}] [expr {$yp - 5.5}]
    }
}
tie -30 [expr {$yp + 4.2}] 30 [expr {$yp + 4.5}]
tie -30 [expr {$yp - 4.5}] 30 [expr {$yp - 4.2}]
foreach x {-30.5 30.0} {
    r m1 $x 3.0 [expr {$x + 0.5}] [expr {$yp + 4.5}]
}

# pair buses: collectors up, bases down, crossing on M3 and M4
r m4 -46 [expr {$yp + 7.5}] 15.5 [expr {$yp + 8.5}]
r m3 -5.5 [expr {$yp + 5.5}] 46 [expr {$yp + 6.5}]
r m3 -50.5 [expr {$yp - 6.5}] 5.5 [expr {$yp - 5.5}]
r m4 -15.5 [expr {$yp - 8.5}] 50.5 [expr {$yp - 7.5}]
r m3 -15.9 [expr {$yp - 0.4}] 15.9 [expr {$yp + 0.4}]
pin base1 m4 20 [expr {$yp - 8.5}] 21 [expr {$yp - 7.5}]
pin base2 m3 -40 [expr {$yp - 6.5}] -39 [expr {$yp - 5.5}]

# tank nodes up to TopMetal2
stack -45 [expr {$yp + 8.0}] 4 7 1.0
stack 45 [expr {$yp + 6.0}] 3 7 1.0
r metal7 -61.75 38.5 -49.75 [expr {$yp + 17}]
r metal7 -49.75 [expr {$yp + 6.9}] -43.9 [expr {$yp + 9.1}]
r metal7 -61.75 [expr {$yp + 13}] -1 [expr {$yp + 17}]
pin cn metal7 49.75 38.5 61.75 [expr {$yp + 7.5}]
r metal7 43.9 [expr {$yp + 4.9}] 49.75 [expr {$yp + 7.1}]

# emitter node on M5
stack 0 $yp 3 5 0.8
r m5 -0.6 50.5 0.6 [expr {$yp + 0.4}]
pin e m5 -81 50.5 81 52.0

# coupling and shunt taps, cp side on the left
place cmim_16p3 -66 [expr {$yp - 8}]
place cmim_16p3 49.7 [expr {$yp - 8}]
r via6 -60.75 [expr {$yp - 6}] -51.7 [expr {$yp + 6.3}]
r via6 51.7 [expr {$yp - 6}] 60.75 [expr {$yp + 6.3}]
r via3 -50.5 [expr {$yp - 6.5}] -49.5 [expr {$yp - 5.5}]
r via4 -50.5 [expr {$yp - 6.5}] -49.5 [expr {$yp - 5.5}]
r via4 49.5 [expr {$yp - 8.5}] 50.5 [expr {$yp - 7.5}]

place cmim_6p0 -80 [expr {$yp - 3}]
place cmim_6p0 74 [expr {$yp - 3}]
foreach sign {-1 1} {
    r m5 [expr {$sign * 66.0}] [expr {$yp - 1}] [expr {$sign * 71.0}] [expr {$yp + 1}]
    stack [expr {$sign * 71.5}] [expr {$yp + 0}] 5 7
    r metal7 [expr {$sign * 86}] [expr {$yp - 2.5}] [expr {$sign * 70.4}] [expr {$yp + 7.5}]
    r via6 [expr {$sign * 78.5}] [expr {$yp - 1.5}] [expr {$sign * 75.5}] [expr {$yp + 1.5}]
    r m5 [expr {$sign * 81}] 50.5 [expr {$sign * 79}] [expr {$yp - 2.5}]
}

# base bias from vcc
place rppd_7p5 -84.25 [expr {$yp - 4}]
place rppd_7p5 83.75 [expr {$yp - 4}]
foreach sign {-1 1} {
    set rx [expr {$sign * 84.0}]
    stack [expr {$sign * 84.4}] [expr {$yp + 6.2}] 1 7
    r m1 [expr {$rx - 0.23}] [expr {$yp + 3.63}] [expr {$rx + 0.23}] [expr {$yp + 6.2}]
    r m1 [expr {$rx - 0.3}] [expr {$yp - 4.7}] [expr {$rx + 0.3}] [expr {$yp - 4.13}]
    r via1 [expr {$rx - 0.3}] [expr {$yp - 4.7}] [expr {$rx + 0.3}] [expr {$yp - 4.13}]
    r m2 [expr {$rx - 0.3}] 50.8 [expr {$rx + 0.3}] [expr {$yp - 4.13}]
}
r m2 -138 50.8 84.3 51.4

# trim cap across the tank
place $trim_cell [expr {-$trim_side / 2.0}] [expr {$yp + 12}]
set half [expr {$trim_side / 2.0}]
r via6 [expr {-$half + 1}] [expr {$yp + 13}] -1 [expr {$yp + 17}]
stack 9.5 [expr {$yp + 6.0}] 3 5 1.0
r m5 [expr {$half - 0.5}] [expr {$yp + 5.5}] 10 [expr {$yp + 14}]

select top cell
puts "vco_core bbox [box values]"
gds write $root/build/gds/vco_core.gds
quit -noprompt
