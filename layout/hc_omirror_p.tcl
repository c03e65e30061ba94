# hc_omirror_p: PMOS output mirror, diode and five segments in common centroid

file mkdir build/layout
cd build/layout
load hc_omirror_p -silent
snap internal
box 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name index layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# via1 on a drain or source stripe, inside a Metal2 bus
proc stripe_via {x y1 y2} {
    rect metal1 [expr {$x - 0.15}] [expr {$y1 - 0.05}] [expr {$x + 0.15}] [expr {$y2 + 0.05}]
    rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# via2 where a Metal3 column crosses its own Metal2 bus
proc column_via {x1 x2 y1 y2} {
    rect via2 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# device cells from the kit generator, vias drawn here
proc device {w l topc botc} {
    magic::gencell sg13g2::sg13_hv_pmos scratch w $w l $l nf 1 m 1 guard 0 \
        topc $topc botc $botc full_metal 1 viasrc 0 viadrn 0 viagate 0 doports 0
    set name [instance list celldef scratch]
    select cell scratch
    delete
    return $name
}
set finger_low  [device 15 3 0 1]
set finger_high [device 15 3 1 0]
set switch_pass [device 4 0.5 1 0]
set switch_pull [device 1 0.5 1 0]

# array geometry (um)
set pitch 4.4
set row_y 10.5
set stripe_x 1.69
set gate_offset 0.7

# Metal2 buses over a row, relative to its centre; row 2 is the mirror image
set bus_vdd {-7.0 -3.0}
set bus_out {-2.0 2.0}
set bus_dp  {3.0 7.0}
# gate buses between the rows
set gate_dp  {0.6 1.8}
set gate_seg {-1.8 -0.6}

# common-centroid order: A is M5, B is M6A, C to F are M6B to M6E
# each device has one finger in each half of each row, and the rows run in opposite order
set row_order(1) {X C D A B E F F E B A D C X}
set row_order(2) {X F E B A D C C D A B E F X}
array set gate_net  {A dp B dp C seg D seg E seg F seg}
array set drain_net {A dp B out C out D out E out F out}

proc bus_range {bus row} {
    global row_y
    set lo [lindex $bus 0]
    set hi [lindex $bus 1]
    if {$row == 1} {
        return [list [expr {$row_y + $lo}] [expr {$row_y + $hi}]]
    }
    return [list [expr {-$row_y - $hi}] [expr {-$row_y - $lo}]]
}

# fingers, stripe vias and gate stubs
foreach row {1 2} {
    set cell [expr {$row == 1 ? $finger_low : $finger_high}]
    set y [expr {$row == 1 ? $row_y : -$row_y}]
    set side [expr {$row == 1 ? 1 : -1}]
    for {set i 0} {$i < 14} {incr i} {
        set x [expr {$i * $pitch}]
        set device [lindex $row_order($row) $i]
        box 0 0 0 0
        getcell $cell child 0 0 parent ${x}um ${y}um

        # gate pad edges, nearest the channel and farthest from it
        set pad_near [expr {$y - $side * 7.705}]
        set pad_far  [expr {$y - $side * 7.545}]
        if {$device eq "X"} {
            # dummy: gate strapped to both stripes, which both go to vdd
            rect metal1 [expr {$x - 1.82}] [expr {min($pad_near, $y - $side * 7.2)}] \
                [expr {$x + 1.82}] [expr {max($pad_near, $y - $side * 7.2)}]
            foreach s {-1 1} {
                lassign [bus_range $bus_vdd $row] lo hi
                stripe_via [expr {$x + $s * $stripe_x}] [expr {$lo + 0.3}] [expr {$hi - 0.3}]
            }
            continue
        }

        # left half: source outside, drain inside; right half mirrored
        set half [expr {$i < 7 ? -1 : 1}]
        set source_x [expr {$x + $half * $stripe_x}]
        set drain_x  [expr {$x - $half * $stripe_x}]
        lassign [bus_range $bus_vdd $row] lo hi
        stripe_via $source_x [expr {$lo + 0.3}] [expr {$hi - 0.3}]
        if {$drain_net($device) eq "dp"} {
            lassign [bus_range $bus_dp $row] lo hi
        } else {
            lassign [bus_range $bus_out $row] lo hi
        }
        stripe_via $drain_x [expr {$lo + 0.3}] [expr {$hi - 0.3}]

        # gate stub into the channel, offset so the two rows' stubs never meet
        set stub_x [expr {$x + $half * $side * $gate_offset}]
        if {$gate_net($device) eq "dp"} {
            lassign $gate_dp lo hi
        } else {
            lassign $gate_seg lo hi
        }
        if {$row == 1} {
            rect metal1 [expr {$stub_x - 0.15}] $lo [expr {$stub_x + 0.15}] $pad_far
        } else {
            rect metal1 [expr {$stub_x - 0.15}] $pad_far [expr {$stub_x + 0.15}] $hi
        }
        rect via1 [expr {$stub_x - 0.1}] [expr {$lo + 0.2}] [expr {$stub_x + 0.1}] [expr {$hi - 0.2}]
    }
}

# column and ring positions
set array_right [expr {13 * $pitch}]
set dp_column_left   {-6.2 -5.2}
set out_column_left  {-4.2 -3.2}
set out_column_right [list [expr {$array_right + 3.2}] [expr {$array_right + 4.2}]]
set dp_column_right  [list [expr {$array_right + 5.2}] [expr {$array_right + 6.2}]]
set vdd_column       [list [expr {$array_right + 7.2}] [expr {$array_right + 8.2}]]
set ring_left  -9.5
set ring_right 73.5
set ring_top   21.5
set ring_width 1.0

# row buses
foreach row {1 2} {
    foreach bus [list $bus_out $bus_dp] {
        lassign [bus_range $bus $row] lo hi
        rect metal2 -6.4 $lo [expr {$array_right + 6.4}] $hi
    }
    lassign [bus_range $bus_vdd $row] lo hi
    rect metal2 $ring_left $lo [expr {[lindex $vdd_column 1] + 0.2}] $hi
    # vdd bus onto the left side of the tie ring
    rect via1 [expr {$ring_left + 0.3}] [expr {$lo + 0.3}] [expr {$ring_left + $ring_width - 0.3}] [expr {$hi - 0.3}]
}

# switch positions
set pass_x 67.5
set pull_x 70.0
set pull_y -1.2

# gate buses
lassign $gate_dp lo hi
rect metal2 -6.4 $lo [expr {$pass_x}] $hi
lassign $gate_seg lo hi
rect metal2 -6.4 $lo [expr {$pull_x}] $hi

# Metal3 columns join the rows at both ends
foreach column [list $dp_column_left $dp_column_right] {
    lassign $column x1 x2
    rect metal3 $x1 [expr {-$row_y - 7.5}] $x2 [expr {$row_y + 7.5}]
    foreach row {1 2} {
        lassign [bus_range $bus_dp $row] lo hi
        column_via $x1 $x2 $lo $hi
    }
    lassign $gate_dp lo hi
    column_via $x1 $x2 $lo $hi
}
foreach column [list $out_column_left $out_column_right] {
    lassign $column x1 x2
    rect metal3 $x1 [expr {-$row_y - 2.5}] $x2 [expr {$row_y + 2.5}]
    foreach row {1 2} {
        lassign [bus_range $bus_out $row] lo hi
        column_via $x1 $x2 $lo $hi
    }
}

# vdd column: right ends of the vdd buses to the top and bottom of the tie ring
lassign $vdd_column x1 x2
rect metal3 $x1 -$ring_top $x2 $ring_top
foreach row {1 2} {
    lassign [bus_range $bus_vdd $row] lo hi
    column_via $x1 $x2 $lo $hi
}
foreach y [list [expr {$ring_top - $ring_width}] -$ring_top] {
    set y2 [expr {$y + $ring_width}]
    rect metal2 $x1 $y $x2 $y2
    rect via1 [expr {$x1 + 0.3}] [expr {$y + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    rect via2 [expr {$x1 + 0.3}] [expr {$y + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}

# range switches
box 0 0 0 0
getcell $switch_pass child 0 0 parent ${pass_x}um 0um
getcell $switch_pull child 0 0 parent ${pull_x}um ${pull_y}um

# M13: source to dp, drain to segment_gate, gate to rngb
lassign $gate_dp lo hi
stripe_via [expr {$pass_x - 0.44}] [expr {$lo + 0.2}] [expr {$hi - 0.2}]
lassign $gate_seg lo hi
stripe_via [expr {$pass_x + 0.44}] [expr {$lo + 0.2}] [expr {$hi - 0.2}]
rect metal1 [expr {$pass_x - 0.15}] 2.045 [expr {$pass_x + 0.15}] 3.5
rect via1 [expr {$pass_x - 0.1}] 2.7 [expr {$pass_x + 0.1}] 3.3
rect metal2 [expr {$pass_x - 0.5}] 2.5 [expr {$pass_x + 0.5}] 3.5

# M14: drain to segment_gate, source to the ring, gate to rng
stripe_via [expr {$pull_x - 0.44}] -1.6 -1.0
rect metal1 [expr {$pull_x + 0.31}] -1.6 [expr {$ring_right - $ring_width}] -1.0
rect metal1 [expr {$pull_x - 0.15}] [expr {$pull_y + 0.545}] [expr {$pull_x + 0.15}] 3.5
rect via1 [expr {$pull_x - 0.1}] 2.7 [expr {$pull_x + 0.1}] 3.3
rect metal2 [expr {$pull_x - 0.5}] 2.5 [expr {$pull_x + 0.5}] 3.5

# n-well and its tie ring at vdd
set nwell_margin 1.0
rect nwell [expr {$ring_left - $nwell_margin}] [expr {-$ring_top - $nwell_margin}] \
    [expr {$ring_right + $nwell_margin}] [expr {$ring_top + $nwell_margin}]
proc ring {diffusion contact metal x1 y1 x2 y2 width} {
    foreach {a b c d} [list \
        $x1 $y1 $x2 [expr {$y1 + $width}] \
        $x1 [expr {$y2 - $width}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + $width}] $y2 \
        [expr {$x2 - $width}] $y1 $x2 $y2] {
        rect $diffusion $a $b $c $d
        rect $metal $a $b $c $d
        rect $contact [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    }
}
ring hvnsd hvnsc metal1 $ring_left -$ring_top $ring_right $ring_top $ring_width

# substrate ties outside the n-well
set sub_gap 1.5
set sub_left   [expr {$ring_left - $nwell_margin - $sub_gap - $ring_width}]
set sub_right  [expr {$ring_right + $nwell_margin + $sub_gap + $ring_width}]
set sub_top    [expr {$ring_top + $nwell_margin + $sub_gap + $ring_width}]
ring hvpsd hvpsc metal1 $sub_left -$sub_top $sub_right $sub_top $ring_width

# ports, in the schematic's order
pin vdd 1 metal1 $ring_left -1.0 [expr {$ring_left + $ring_width}] 1.0
pin vss 2 metal1 $sub_left -1.0 [expr {$sub_left + $ring_width}] 1.0
lassign $dp_column_left x1 x2
pin dp 3 metal3 $x1 -1.0 $x2 1.0
lassign $out_column_left x1 x2
pin out 4 metal3 $x1 -1.0 $x2 1.0
pin rng 5 metal2 [expr {$pull_x - 0.5}] 2.5 [expr {$pull_x + 0.5}] 3.5
pin rngb 6 metal2 [expr {$pass_x - 0.5}] 2.5 [expr {$pass_x + 0.5}] 3.5

# write
select top cell
writeall force hc_omirror_p $finger_low $finger_high $switch_pass $switch_pull
gds write hc_omirror_p.gds
quit -noprompt
