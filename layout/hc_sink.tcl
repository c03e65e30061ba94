# hc_sink: wide-swing cascoded NMOS mirror, common-centroid pair

# own folder for the device cells; the block is written one level up
file mkdir build/layout/hc_sink.work
cd build/layout/hc_sink.work
file delete {*}[glob -nocomplain *.mag]

# mirror fingers, 0.8 um apart; two blocks of two rows about their tie strips
set mirror_pitch 17.48
set row_y 5.7
set block_y 15.8
# cascode fingers, 0.8 um apart, in two rows mirrored about y = 0
set cascode_pitch 2.48
set cascode_x0 96.0
set cascode_y 16.0

# finger cells
proc finger {width length args} {
    return [magic::gencell_makecell sg13g2::sg13_hv_nmos w $width l $length nf 1 {*}$args]
}
set mirror_cell [finger 8 16 topc 1 botc 0 viasrc 0 viadrn 100 viagate 0]
set cascode_cell [finger 10 1 topc 1 botc 0 viasrc 100 viadrn 100 viagate 0]
# dummy cascodes have their gate contact at the bottom, so the ibn strip passes over them
set cascode_dummy_cell [finger 10 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set diode_cell [finger 1.2 4 topc 1 botc 0 viasrc 0 viadrn 100 viagate 0]

cellname create hc_sink
load hc_sink

# rectangle in um; y is taken from centre, upwards for side 1 and downwards for side -1
proc rect {layer x1 y1 x2 y2 {centre 0} {side 1}} {
    set ya [expr {$centre + $side * $y1}]
    set yb [expr {$centre + $side * $y2}]
    box [format %.3fum $x1] [format %.3fum [expr {min($ya, $yb)}]] \
        [format %.3fum $x2] [format %.3fum [expr {max($ya, $yb)}]]
    paint $layer
}
proc via {layer x y {centre 0} {side 1}} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $centre $side
}
proc place {cell x y side half {centre 0}} {
    # lower rows flipped; right half mirrored, drains outward
    set orient [expr {$side > 0 ? ($half < 0 ? "0" : "h") : ($half < 0 ? "v" : "180")}]
    getcell $cell $orient child 0 0 parent [format %.3fum $x] \
        [format %.3fum [expr {$centre + $side * $y}]]
}

# mirror row buses on metal3, relative to the block's tie strip
array set bus {in {10.8 11.8} input_drain {12.4 13.4} output_drain {14.0 15.0}}
proc bus_middle {net} {
    global bus
    return [expr {([lindex $bus($net) 0] + [lindex $bus($net) 1]) / 2.0}]
}
proc bus_top {net} {
    global bus
    return [lindex $bus($net) 1]
}

# one mirror finger: source to the tie strip, drain and gate out to their buses
# the kit's finger has its contact columns 8.19 um from its middle and its gate contact 4.05 um up
proc place_mirror_finger {x centre side half gate drain} {
    global mirror_cell row_y
    place $mirror_cell $x $row_y $side $half $centre
    set source_x [expr {$x - $half * 8.19}]
    rect metal1 [expr {$source_x - 0.13}] 0 [expr {$source_x + 0.13}] 2.5 $centre $side
    if {$gate eq "vss"} {
        # dummy: drain and gate joined to the source stripe
        rect metal1 [expr {$x - 8.34}] 9.2 [expr {$x + 8.34}] 9.905 $centre $side
        return
    }
    set drain_x [expr {$x + $half * 8.19}]
    rect metal2 [expr {$drain_x - 0.25}] 9.0 [expr {$drain_x + 0.25}] [bus_top $drain] $centre $side
    via via2 $drain_x [bus_middle $drain] $centre $side
    rect metal1 [expr {$x - 0.3}] 9.7 [expr {$x + 0.3}] 10.4 $centre $side
    via via1 $x 10.2 $centre $side
    rect metal2 [expr {$x - 0.3}] 10.0 [expr {$x + 0.3}] [bus_top $gate] $centre $side
    via via2 $x [bus_middle $gate] $centre $side
}

# common-centroid mirror rows: A input M1, B output M2, alternating from row to row
set order(P) {dummy A B A B B A B A dummy}
set order(Q) {dummy B A B A A B A B dummy}
array set gate_net {A in B in dummy vss}
array set drain_net {A input_drain B output_drain dummy vss}
set rows [list $block_y 1 P $block_y -1 Q -$block_y 1 P -$block_y -1 Q]
foreach {centre side pattern} $rows {
    for {set i 0} {$i < 10} {incr i} {
        set device [lindex $order($pattern) $i]
        set x [expr {($i - 4.5) * $mirror_pitch}]
        set half [expr {$i < 5 ? -1 : 1}]
        place_mirror_finger $x $centre $side $half $gate_net($device) $drain_net($device)
    }
}

# mirror buses and the columns that join them at both ends
array set column_x {in 88.0 input_drain 89.2 output_drain 90.4}
foreach net {in input_drain output_drain} {
    foreach {centre side pattern} $rows {
        rect metal3 -90.7 [lindex $bus($net) 0] 90.7 [lindex $bus($net) 1] $centre $side
    }
    set reach [expr {$block_y + [bus_top $net]}]
    foreach end {-1 1} {
        set x [expr {$end * $column_x($net)}]
        rect metal2 [expr {$x - 0.3}] -$reach [expr {$x + 0.3}] $reach
        foreach {centre side pattern} $rows {
            via via2 $x [bus_middle $net] $centre $side
        }
    }
}

# cascode rows: A input M3, B output M4, buses relative to the row
set cascode_order(1) {dummy A B B A dummy}
set cascode_order(-1) {dummy B A A B dummy}
array set cascode_source {A input_drain B output_drain}
array set cascode_drain {A in B out}
array set cascode_bus {in {6.0 7.0} out {7.6 8.6} input_drain {-6.6 -5.6} output_drain {-8.2 -7.2}}
set ibn_x 110.2
set out_x 91.6
foreach side {1 -1} {
    set centre [expr {$side * $cascode_y}]
    for {set k 0} {$k < 6} {incr k} {
        set device [lindex $cascode_order($side) $k]
        set x [expr {$cascode_x0 + $k * $cascode_pitch}]
        set half [expr {$k < 3 ? -1 : 1}]
        if {$device eq "dummy"} {
            # its diffusion sits 0.19 um higher in the cell than an active finger's
            place $cascode_dummy_cell $x [expr {$cascode_y - 0.19}] $side $half
            rect metal1 [expr {$x - 0.84}] -5.395 [expr {$x + 0.84}] -4.7 $centre $side
            continue
        }
        place $cascode_cell $x $cascode_y $side $half
        # contact columns 0.69 um from the middle
        set drain_x [expr {$x + $half * 0.69}]
        set source_x [expr {$x - $half * 0.69}]
        lassign $cascode_bus($cascode_drain($device)) low high
        rect metal2 [expr {$drain_x - 0.15}] 4.0 [expr {$drain_x + 0.15}] $high $centre $side
        via via2 $drain_x [expr {($low + $high) / 2.0}] $centre $side
        lassign $cascode_bus($cascode_source($device)) low high
        rect metal2 [expr {$source_x - 0.15}] $low [expr {$source_x + 0.15}] -4.0 $centre $side
        via via2 $source_x [expr {($low + $high) / 2.0}] $centre $side
    }
    # buses, onto the mirror's columns
    foreach net {in out input_drain output_drain} {
        lassign $cascode_bus($net) low high
        rect metal3 87.7 $low 107.0 $high $centre $side
        set middle [expr {($low + $high) / 2.0}]
        via via2 [expr {$net eq "out" ? $out_x : $column_x($net)}] $middle $centre $side
    }
    # gate strip over the gate contacts, to the ibn column
    rect metal1 [expr {$cascode_x0 + $cascode_pitch - 0.48}] 5.045 [expr {$ibn_x + 0.3}] 5.3 $centre $side
    rect metal1 [expr {$ibn_x - 0.3}] 4.9 [expr {$ibn_x + 0.3}] 5.5 $centre $side
    via via1 $ibn_x 5.2 $centre $side
    # dummies to the ties at both ends
    rect metal1 93.5 -5.395 $cascode_x0 -4.7 $centre $side
    rect metal1 [expr {$cascode_x0 + 5 * $cascode_pitch}] -5.395 116.5 -4.7 $centre $side
}
# out column joins the two rows
set out_reach [expr {$cascode_y + 8.6}]
rect metal2 [expr {$out_x - 0.3}] -$out_reach [expr {$out_x + 0.3}] $out_reach
# ibn column
set ibn_reach [expr {$cascode_y + 5.5}]
rect metal2 [expr {$ibn_x - 0.3}] -$ibn_reach [expr {$ibn_x + 0.3}] $ibn_reach

# cascode bias diode M5, its drain column on the ibn column
set diode_x [expr {$ibn_x + 2.19}]
place $diode_cell $diode_x 0 1 -1
rect metal1 [expr {$ibn_x - 0.15}] 0.3 [expr {$ibn_x + 0.5}] 0.805
rect metal1 [expr {$diode_x + 2.06}] -0.3 116.5 0.3

# substrate ties: strips between and around the mirror blocks, a column beside the cascodes, ring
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
foreach y [list -$block_y 0 $block_y] {
    tie -93.6 [expr {$y - 0.5}] 94.0 [expr {$y + 0.5}]
}
tie -93.6 31.1 117.0 32.1
tie -93.6 -32.1 117.0 -31.1
tie -93.6 -32.1 -92.6 32.1
tie 93.0 -32.1 94.0 32.1
tie 116.0 -32.1 117.0 32.1

# vdd has no device here: a strip carries its port
rect metal1 98.0 -0.3 104.0 0.3

# ports, in the schematic's order
set port_index 0
foreach {name layer x1 y1 x2 y2} {
    vdd metal1 98.0 -0.3 104.0 0.3
    vss metal1 -3 31.1 3 32.1
    in metal3 -3 26.6 3 27.6
    out metal3 98.0 23.6 100.0 24.6
    ibn metal2 109.9 -1.0 110.5 1.0
} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make [incr port_index]
}

# cells by name here, the block one level up
foreach cell [list $mirror_cell $cascode_cell $cascode_dummy_cell $diode_cell] {
    cellname filepath $cell [pwd]
    writeall force $cell
}
cd ..
select top cell
save hc_sink
gds write hc_sink
quit -noprompt
