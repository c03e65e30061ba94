# hc_bias: reference units and copies in common centroid, cascodes and switches beside them

# own folder for the device cells; the block is written one level up
file mkdir build/layout/hc_bias.work
cd build/layout/hc_bias.work
file delete {*}[glob -nocomplain *.mag]

# device cells, gate contact at the top of each
proc device {type w l} {
    return [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 guard 0 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
}
set unit_cell [device sg13_hv_pmos 4.8 6]
set cascode_cell [device sg13_hv_pmos 2 1]
set switch_cell [device sg13_hv_pmos 1 0.5]
set vbpc_diode_cell [device sg13_hv_pmos 1 5]
set nmos_cell [device sg13_hv_nmos 2 4]

cellname create hc_bias
load hc_bias
snap internal

# geometry of the upper half (um); the lower half is its image turned through 180 degrees
# 0.52 um between unit diffusions
set pitch 7.2
set unit_y 3.25
set cascode_y 7.95
set switch_y 7.65
set cascode_dx 2.5
# Metal3 buses from the cascode gates outwards, 0.4 um wide and 0.7 um apart
set bus_y0 9.0
set bus_pitch 0.7
set bus_width 0.4
array set bus {vss 0 iref 1 vdd_low 2 vbp 3 vdd_high 4 vbpc 5 ibn 6 iba 7 bias_diode 8
    reference_drain 9 ibn_source 10 iba_source 11}
set bus_top [expr {$bus_y0 + $bus_pitch * 11 + $bus_width}]
# last unit column, outermost stub edge, dummy diffusion edge
set half_span [expr {7.5 * $pitch}]
set stub_reach [expr {$half_span + 3.34}]
set dummy_x [expr {8.5 * $pitch}]
set array_edge [expr {$dummy_x + 3.34}]
# Metal4 columns joining the two halves, in the buses' order, right of every stub
set column_x0 [expr {$stub_reach + 0.5}]
set bus_left [expr {-$stub_reach - 0.3}]
set bus_right [expr {$column_x0 + $bus_pitch * 11 + $bus_width + 0.2}]
# M11 in the well beside the array, M9 and M10 outside it
set diode_x [expr {$array_edge + 1.0 + 2.84}]
set well_ring_left [expr {-$array_edge - 1.6}]
set well_ring_right [expr {$diode_x + 2.84 + 1.16 + 0.6}]
set well_ring_top [expr {$bus_top + 1.1}]
set nwell_margin 0.62
set nmos_x [expr {$well_ring_right + $nwell_margin + 0.94 + 2.34}]
set ring_left [expr {$well_ring_left - $nwell_margin - 1.28}]
set ring_right [expr {$nmos_x + 2.34 + 1.26}]
set ring_top [expr {$well_ring_top + $nwell_margin + 1.28}]

# side 1 draws as given, side -1 the image through the centre
set side 1
proc rect {layer x1 y1 x2 y2} {
    global side
    set xa [expr {$side * $x1}]
    set xb [expr {$side * $x2}]
    set ya [expr {$side * $y1}]
    set yb [expr {$side * $y2}]
    box [format %.3fum [expr {min($xa, $xb)}]] [format %.3fum [expr {min($ya, $yb)}]] \
        [format %.3fum [expr {max($xa, $xb)}]] [format %.3fum [expr {max($ya, $yb)}]]
    paint $layer
}
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
array set turned {0 180 180 0 v h h v}
proc place {cell orient x y} {
    global side turned
    if {$side < 0} { set orient $turned($orient) }
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [format %.3fum [expr {$side * $x}]] \
        [format %.3fum [expr {$side * $y}]]
}

proc bus_low {net} {
    global bus bus_y0 bus_pitch
    return [expr {$bus_y0 + $bus_pitch * $bus($net)}]
}
proc bus_middle {net} {
    return [expr {[bus_low $net] + $::bus_width / 2.0}]
}
proc bus_high {net} {
    return [expr {[bus_low $net] + $::bus_width}]
}
proc column_left {net} {
    global bus column_x0 bus_pitch
    return [expr {$column_x0 + $bus_pitch * $bus($net)}]
}
# Metal2 stub from a via1 at (x, y) up to its net's bus
proc stub {net x y} {
    cut via1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [bus_high $net]
    cut via2 $x [bus_middle $net]
}
# Metal1 pad round a via1 on a stripe
proc pad {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
}
# via1 on a source or drain stripe, with the stripe widened round it
proc stripe_via {x y1 y2} {
    rect metal1 [expr {$x - 0.15}] [expr {$y1 - 0.05}] [expr {$x + 0.15}] [expr {$y2 + 0.05}]
    rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# common-centroid order: A reference M1, B ibn copy M4, C iba copy M6, D vbpc branch M8;
# the lower row is this order reversed, so every device shares the centre
set order {B A C A C B C D A B A B C B C A}
array set cascode_drain {A vbp B ibn C iba}
array set cascode_source {A reference_drain B ibn_source C iba_source}
set first -$half_span

foreach side {1 -1} {
    # dummy units at both ends: gate and stripes on vdd
    foreach x [list -$dummy_x $dummy_x] {
        place $unit_cell v $x $unit_y
        rect metal1 [expr {$x - 3.32}] [expr {$unit_y - 2.605}] [expr {$x + 3.32}] [expr {$unit_y - 2.1}]
        stripe_via [expr {$x - 3.19}] [expr {$unit_y - 1.6}] [expr {$unit_y + 1.8}]
        stripe_via [expr {$x + 3.19}] [expr {$unit_y - 1.6}] [expr {$unit_y + 1.8}]
    }

    for {set i 0} {$i < 16} {incr i} {
        set x [expr {$first + $i * $pitch}]
        set device [lindex $order $i]

        # unit: gate on the centre plate, source on the vdd bus, drain up its right stripe
        place $unit_cell v $x $unit_y
        stripe_via [expr {$x - 3.19}] [expr {$unit_y - 1.6}] [expr {$unit_y + 1.8}]
        set drain_x [expr {$x + 3.19}]

        if {$device eq "D"} {
            # vbpc branch: no cascode, drain straight to bias_diode
            rect metal1 [expr {$drain_x - 0.13}] 5.6 [expr {$drain_x + 0.13}] 8.6
            rect metal1 [expr {$drain_x - 0.15}] 8.2 [expr {$drain_x + 0.15}] 8.6
            stub bias_diode $drain_x 8.4
            continue
        }

        # cascode: source stripe over the unit's drain stripe
        set cascode_x [expr {$x + $cascode_dx}]
        place $cascode_cell 0 $cascode_x $cascode_y
        rect metal1 [expr {$drain_x - 0.13}] 5.6 [expr {$drain_x + 0.13}] 7.0
        # gate to vbpc
        rect metal1 [expr {$cascode_x + 0.1 - 0.15}] 8.995 [expr {$cascode_x + 0.1 + 0.15}] 9.6
        stub vbpc [expr {$cascode_x + 0.1}] 9.4
        # drain to its copy's bus
        set cascode_drain_x [expr {$cascode_x - 0.69}]
        rect metal1 [expr {$cascode_drain_x - 0.15}] 8.25 [expr {$cascode_drain_x + 0.15}] 8.75
        stub $cascode_drain($device) $cascode_drain_x 8.45
        # source, the unit's drain, joined to the other units of its copy: the schematic's
        # m=10 shares this node, and LVS merges the units only when it is one net
        pad $drain_x 8.45
        stub $cascode_source($device) $drain_x 8.45

        if {$device ne "A"} continue

        # switch held on: source on the cascode drain, drain to iref, gate to vss
        place $switch_cell 0 $x $switch_y
        rect metal1 [expr {$x + 0.31}] 7.35 [expr {$cascode_drain_x + 0.13}] 7.75
        rect metal1 [expr {$x - 1.35}] 7.35 [expr {$x - 0.31}] 7.75
        stub iref [expr {$x - 1.2}] 7.55
        rect metal1 [expr {$x - 0.15}] 8.195 [expr {$x + 0.15}] 8.8
        stub vss $x 8.6
    }
}
set side 1

# vdd over both unit rows, from one side of the well tie ring to the other
rect metal2 $well_ring_left [expr {$unit_y - 1.8}] $well_ring_right [expr {$unit_y + 2.0}]
rect metal2 $well_ring_left [expr {-$unit_y - 2.0}] $well_ring_right [expr {-$unit_y + 1.8}]

# vbp: centre plate on every unit gate, doubled on Metal2 between the two vdd buses
set plate_end [expr {$half_span + 3.4}]
rect metal1 -$plate_end -0.805 $plate_end 0.805
rect metal2 [expr {-$half_span - 2.0}] -0.5 [expr {[column_left vbp] + $bus_width}] 0.5
for {set i 0} {$i < 16} {incr i} {
    cut via1 [expr {$first + $i * $pitch}] 0
}

# Metal3 buses of both halves
foreach net [array names bus] {
    rect metal3 $bus_left [bus_low $net] $bus_right [bus_high $net]
    rect metal3 $bus_left -[bus_high $net] $bus_right -[bus_low $net]
}

# Metal4 columns: each net's two buses joined, vbp and vdd also to their Metal2
foreach net [array names bus] {
    set x1 [column_left $net]
    set x2 [expr {$x1 + $bus_width}]
    set middle [expr {$x1 + $bus_width / 2.0}]
    rect metal4 $x1 -[bus_high $net] $x2 [bus_high $net]
    cut via3 $middle [bus_middle $net]
    cut via3 $middle -[bus_middle $net]
    if {$net eq "vbp"} {
        set levels {0}
    } elseif {$net in {vdd_low vdd_high}} {
        set levels [list [expr {$unit_y + 0.1}] [expr {-$unit_y - 0.1}]]
    } else {
        continue
    }
    foreach y $levels {
        cut via2 $middle $y
        rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        cut via3 $middle $y
    }
}

# vbpc diode M11
place $vbpc_diode_cell 0 $diode_x 7.95
pad [expr {$diode_x - 2.69}] 7.85
stub vdd_low [expr {$diode_x - 2.69}] 7.85
rect metal1 [expr {$diode_x + 2.0}] 8.2 [expr {$diode_x + 2.84}] 8.655
stub vbpc [expr {$diode_x + 2.5}] 8.45

# vbpc source M10 above and bias diode M9 below; M9 drawn as an image
proc bus_extend {net x2} {
    rect metal3 [expr {$::side * $::bus_right}] [bus_low $net] $x2 [bus_high $net]
}
# vss bus onto the substrate tie ring
proc ring_join {} {
    set x [expr {$::side * ($::ring_right - 0.3)}]
    cut via1 $x [bus_middle vss]
    rect metal2 [expr {$x - 0.25}] [bus_low vss] [expr {$x + 0.25}] [bus_high vss]
    cut via2 $x [bus_middle vss]
    bus_extend vss [expr {$::side * $::ring_right}]
}

place $nmos_cell 0 $nmos_x 7.95
pad [expr {$nmos_x - 2.19}] 7.55
stub vss [expr {$nmos_x - 2.19}] 7.55
pad [expr {$nmos_x + 2.19}] 7.55
stub vbpc [expr {$nmos_x + 2.19}] 7.55
rect metal1 [expr {$nmos_x - 0.15}] 8.995 [expr {$nmos_x + 0.15}] 9.6
stub bias_diode $nmos_x 9.4
ring_join
bus_extend vdd_low [expr {$diode_x - 2.29}]
bus_extend vbpc [expr {$nmos_x + 2.49}]
bus_extend bias_diode [expr {$nmos_x + 0.2}]

set side -1
set x -$nmos_x
place $nmos_cell 0 $x 7.95
rect metal1 [expr {$x - 2.34}] 8.6 [expr {$x - 1.5}] 9.6
stub bias_diode [expr {$x - 1.9}] 9.35
pad [expr {$x + 2.19}] 7.55
stub vss [expr {$x + 2.19}] 7.55
ring_join
bus_extend bias_diode [expr {$x - 2.4}]
set side 1

# rings of diffusion strips with a contact line along each
proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.08}] [expr {$x2 - 0.3}] [expr {$y + 0.08}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.3}] [expr {$x + 0.08}] [expr {$y2 - 0.3}]
    }
}
proc ring {diffusion contact x1 y1 x2 y2} {
    tie $diffusion $contact $x1 $y1 $x2 [expr {$y1 + 0.6}]
    tie $diffusion $contact $x1 [expr {$y2 - 0.6}] $x2 $y2
    tie $diffusion $contact $x1 $y1 [expr {$x1 + 0.6}] $y2
    tie $diffusion $contact [expr {$x2 - 0.6}] $y1 $x2 $y2
}

# n-well at vdd with its tie ring
rect nwell [expr {$well_ring_left - $nwell_margin}] [expr {-$well_ring_top - $nwell_margin}] \
    [expr {$well_ring_right + $nwell_margin}] [expr {$well_ring_top + $nwell_margin}]
ring hvnsd hvnsc $well_ring_left -$well_ring_top $well_ring_right $well_ring_top
foreach y [list $unit_y -$unit_y] {
    foreach x [list [expr {$well_ring_left + 0.3}] [expr {$well_ring_right - 0.3}]] {
        rect via1 [expr {$x - 0.1}] [expr {$y - 1.6}] [expr {$x + 0.1}] [expr {$y + 1.7}]
    }
}

# substrate tie ring at vss
ring hvpsd hvpsc $ring_left -$ring_top $ring_right $ring_top

# ports on the Metal4 columns, in the schematic's order
set index 0
foreach {name net} {vdd vdd_low vss vss iref iref vbp vbp vbpc vbpc ibn ibn iba iba} {
    set x1 [column_left $net]
    box [format %.3fum $x1] 5.5um [format %.3fum [expr {$x1 + $bus_width}]] 6.0um
    label $name c metal4
    port make [incr index]
}

# device cells here, the block one level up
foreach cell [list $unit_cell $cascode_cell $switch_cell $vbpc_diode_cell $nmos_cell] {
    cellname filepath $cell [pwd]
    writeall force $cell
}
cd ..
select top cell
save hc_bias
gds write hc_bias
quit -noprompt
