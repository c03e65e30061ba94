# hc_omirror_n: NMOS output mirror, common-centroid core

# output folder
file mkdir build/layout
cd build/layout

set diode_width 15.00
# segments 0.2 % narrower than the diode: this cancels their drain-induced gain at vdd/2
set segment_width 14.97
set finger_length 10
# 0.8 um between fingers
set pitch 11.48
set row_y 9.2

# finger cells
# no Metal2 on the gate contact: it would sit 0.2 um from the drain's Metal2
proc finger {width length} {
    return [magic::gencell_makecell sg13g2::sg13_hv_nmos w $width l $length nf 1 \
        topc 1 botc 0 viasrc 0 viadrn 100 viagate 0]
}
set diode_cell [finger $diode_width $finger_length]
set segment_cell [finger $segment_width $finger_length]
set switch_cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w 4 l 0.6 nf 1 \
    topc 1 botc 0 viasrc 100 viadrn 100 viagate 0]
set pulldown_cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 0.6 nf 1 \
    topc 1 botc 0 viasrc 100 viadrn 100 viagate 0]

cellname create hc_omirror_n
load hc_omirror_n

# rectangle in um; side -1 mirrors it into the lower row
proc rect {layer x1 y1 x2 y2 {side 1}} {
    set ya [expr {$side * $y1}]
    set yb [expr {$side * $y2}]
    box [format %.3fum $x1] [format %.3fum [expr {min($ya, $yb)}]] \
        [format %.3fum $x2] [format %.3fum [expr {max($ya, $yb)}]]
    paint $layer
}
proc via {layer x y {side 1}} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $side
}

# channel buses on metal3, upper row; the lower row mirrors them
array set bus {out {18.0 19.0} dn {19.6 20.6} segment_gate {21.2 22.2}}
proc bus_middle {net} {
    global bus
    return [expr {([lindex $bus($net) 0] + [lindex $bus($net) 1]) / 2.0}]
}
proc bus_top {net} {
    global bus
    return [lindex $bus($net) 1]
}

# one finger: source to the centre tie, drain and gate out to their buses
# the kit's finger has its contact columns 5.19 um from its middle and its gate contact at 7.53 um
proc place_finger {cell x side half gate drain} {
    global row_y
    # lower row flipped; right half mirrored, drains outward
    set orient [expr {$side > 0 ? ($half < 0 ? "0" : "h") : ($half < 0 ? "v" : "180")}]
    getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum [expr {$side * $row_y}]]
    set source_x [expr {$x - $half * 5.19}]
    rect metal1 [expr {$source_x - 0.13}] 0 [expr {$source_x + 0.13}] 2.5 $side
    if {$gate eq "vss"} {
        # dummy: drain and gate joined to the source stripe
        rect metal1 [expr {$x - 5.34}] 16.2 [expr {$x + 5.34}] 16.905 $side
        return
    }
    set drain_x [expr {$x + $half * 5.19}]
    rect metal2 [expr {$drain_x - 0.25}] 16.0 [expr {$drain_x + 0.25}] [bus_top $drain] $side
    via via2 $drain_x [bus_middle $drain] $side
    rect metal1 [expr {$x - 0.3}] 16.7 [expr {$x + 0.3}] 17.4 $side
    via via1 $x 17.2 $side
    rect metal2 [expr {$x - 0.3}] 17.0 [expr {$x + 0.3}] [bus_top $gate] $side
    via via2 $x [bus_middle $gate] $side
}

# common-centroid rows: A diode M7, B segment M8A, C to F segments M8B to M8E
set order(1) {dummy A B C D E F F E D C B A dummy}
set order(-1) {dummy F E D C B A A B C D E F dummy}
array set gate_net {A dn B dn C segment_gate D segment_gate E segment_gate F segment_gate dummy vss}
array set drain_net {A dn B out C out D out E out F out dummy vss}
foreach side {1 -1} {
    for {set i 0} {$i < 14} {incr i} {
        set device [lindex $order($side) $i]
        set x [expr {($i - 6.5) * $pitch}]
        set half [expr {$i < 7 ? -1 : 1}]
        set cell [expr {$device in {A dummy} ? $diode_cell : $segment_cell}]
        place_finger $cell $x $side $half $gate_net($device) $drain_net($device)
    }
}

# buses and their joins at both ends
array set side_x {out 81.26 dn 82.46 segment_gate 83.66}
foreach net {out dn segment_gate} {
    foreach side {1 -1} {
        rect metal3 -83.96 [lindex $bus($net) 0] 83.96 [lindex $bus($net) 1] $side
    }
    foreach end {-1 1} {
        set x [expr {$end * $side_x($net)}]
        rect metal2 [expr {$x - 0.3}] [expr {-[bus_top $net]}] [expr {$x + 0.3}] [bus_top $net]
        via via2 $x [bus_middle $net] 1
        via via2 $x [bus_middle $net] -1
    }
}

# range pass switch M15: drain dn, source segment_gate, gate rng
getcell $switch_cell 0 child 0 0 parent 86um 3.8um
rect metal2 85.36 2.3 85.66 3.3
via via2 85.51 2.8
rect metal3 82.16 2.55 85.66 3.05
via via2 $side_x(dn) 2.8
rect metal2 86.34 4.3 86.64 5.3
via via2 86.49 4.8
rect metal3 83.36 4.55 86.64 5.05
via via2 $side_x(segment_gate) 4.8
rect metal1 85.75 5.85 86.25 6.6

# pull-down M16: drain segment_gate, source vss, gate rngb
getcell $pulldown_cell v child 0 0 parent 86um -2.6um
rect metal2 85.36 -2.9 85.66 -2.1
via via2 85.51 -2.5
rect metal3 83.36 -2.75 85.66 -2.25
via via2 $side_x(segment_gate) -2.5
rect metal1 86.34 -2.5 86.64 0
rect metal1 85.75 -4.0 86.25 -3.15

# substrate ties: centre strip and ring
proc tie {x1 y1 x2 y2} {
    rect hvpsd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect hvpsc [expr {$x1 + 0.3}] [expr {$y - 0.08}] [expr {$x2 - 0.3}] [expr {$y + 0.08}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect hvpsc [expr {$x - 0.08}] [expr {$y1 + 0.3}] [expr {$x + 0.08}] [expr {$y2 - 0.3}]
    }
    rect metal1 $x1 $y1 $x2 $y2
}
tie -88.6 -0.5 88.6 0.5
tie -88.6 22.8 88.6 23.8
tie -88.6 -23.8 88.6 -22.8
tie -88.6 -23.8 -87.6 23.8
tie 87.6 -23.8 88.6 23.8

# vdd has no device here: a strip carries its port
rect metal1 -3 24.4 3 25.0

# ports, in the schematic's order
set port_index 0
foreach {name layer x1 y1 x2 y2} {
    vdd metal1 -3 24.4 3 25.0
    vss metal1 -3 22.8 3 23.8
    dn metal3 -3 19.6 3 20.6
    out metal3 -3 18.0 3 19.0
    rng metal1 85.75 6.0 86.25 6.6
    rngb metal1 85.75 -4.0 86.25 -3.4
} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make [incr port_index]
}

# cells by name: writeall alone also tries the unnamed startup cell
foreach cell [list $diode_cell $segment_cell $switch_cell $pulldown_cell] {
    writeall force $cell
}
select top cell
save hc_omirror_n
gds write hc_omirror_n
quit -noprompt
