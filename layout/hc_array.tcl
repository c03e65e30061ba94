# hc_array: the unit grid of spice/hc_array_placement.txt, its row lines and the bit drivers

# placement table, read before leaving the project root
set table spice/hc_array_placement.txt
if {[info exists env(HC_ARRAY_PLACEMENT)]} { set table $env(HC_ARRAY_PLACEMENT) }
set table [file normalize $table]

file mkdir build/layout/hc_array.work
cd build/layout/hc_array.work
file delete {*}[glob -nocomplain hc_array_*.mag]

# row lines on Metal3, bottom to top: x between two rep lines, vss lines between them all, then
# each bit's on and off lines side by side. Every line above the bottom eight crosses the gate
# strip of M1 (vbp), so both lines of a pair cross it and their opposite swings cancel there, as
# they do at x and rep, which lie below them behind vss lines.
set line_names {vss rep vss x vss rep vss vss b6_off b6_on b5_off b5_on b4_off b4_on
                b3_off b3_on b2_off b2_on b1_off b1_on b0_off b0_on}
set vss_line 0
set rep_line 1
set x_line 3
set top_line [expr {[llength $line_names] - 1}]
set steering {b6_on b6_off b5_on b5_off b4_on b4_off b3_on b3_off
              b2_on b2_off b1_on b1_off b0_on b0_off}

# table
set grid {}
array set steer {}
set channel [open $table r]
while {[gets $channel text] >= 0} {
    set words [lsearch -all -inline -not -exact [split [string trim $text]] {}]
    if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} continue
    if {[lindex $words 0] eq "steer"} {
        lassign $words keyword group on off
        foreach name [list $on $off] {
            if {$name ni $steering} { error "$table: unknown steering line $name" }
        }
        set steer($group) [list $on $off]
        continue
    }
    foreach word $words {
        if {![regexp {^(b[0-6]|rep|dum)$} $word]} { error "$table: unknown group $word" }
        if {[string match b* $word] && ![info exists steer($word)]} { error "$table: no steer line for $word" }
    }
    if {[llength $grid] && [llength $words] != [llength [lindex $grid 0]]} {
        error "$table: rows of unequal length"
    }
    lappend grid $words
}
close $channel
set rows [llength $grid]
set columns [llength [lindex $grid 0]]

# unit cell from layout/hc_cell.tcl, its labels taken off so that only the top cell names nets
path search [concat [path search] [file normalize ..] [file normalize ../hc_cell.work]]
units microns
load hc_cell
box values -1 -1 7 12
erase labels
cellname rename hc_cell hc_array_unit

proc driver {device w l topc botc} {
    return [magic::gencell_makecell sg13g2::$device w $w l $l nf 1 guard 0 \
        topc $topc botc $botc viasrc 0 viadrn 0 viagate 0 doports 0]
}
set pull_up [driver sg13_hv_pmos 4 0.5 0 1]
set pull_down [driver sg13_hv_nmos 2 0.6 1 0]

cellname create hc_array
load hc_array
snap internal
units microns
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc place {cell orient x y} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# grid pitch and the unit's own coordinates (layout/hc_cell.tcl)
set pitch_x 5.8
set pitch_y 12.04
array set stub_x {x 0.56 cascode 1.0 on 1.44 off 1.88 dump 2.32 unit 5.09}
set vbp_pad_x 0.275
set vbpc_pad_x 5.54
set vdd_line_y 0.15
set vdd_shields {{9.81 10.01} {10.63 10.83}}
set vdd_top {11.45 11.83}
set vbpc_track {10.22 10.42}
set vbp_track {11.04 11.24}
proc line_y {index} { return [expr {0.82 + 0.41 * $index}] }
set line_index {}
foreach name $line_names {
    if {![dict exists $line_index $name]} { dict set line_index $name [lsearch $line_names $name] }
}
set right [expr {$columns * $pitch_x}]
set top [expr {$rows * $pitch_y}]

# side buses: steering lines on Metal4 at the left, x, rep and vss at the right
set steering_x {}
foreach name $steering {
    dict set steering_x $name [expr {-0.45 * ([llength [dict keys $steering_x]] + 1)}]
}
set vdd_left -7.2
set vbp_x -8.3
set rep_x [expr {$right + 0.6}]
set vss_x [list [expr {$right + 1.2}] [expr {$right + 2.4}]]
set x_x [expr {$right + 1.8}]
set vdd_right [expr {$right + 3.4}]
set vbpc_x [expr {$right + 4.4}]

# units and their taps
proc tap {x y} { via via2 $x $y }
for {set row 0} {$row < $rows} {incr row} {
    set y0 [expr {($rows - 1 - $row) * $pitch_y}]
    for {set column 0} {$column < $columns} {incr column} {
        set group [lindex $grid $row $column]
        set x0 [expr {$column * $pitch_x}]
        place hc_array_unit 0 $x0 $y0
        if {$group eq "dum"} {
            # every terminal on vdd: the devices are shorted and drop out of LVS
            foreach name {x on cascode off dump unit} {
                tap [expr {$x0 + $stub_x($name)}] [expr {$y0 + $vdd_line_y}]
            }
            via via1 [expr {$x0 + $vbpc_pad_x}] [expr {$y0 + 9.91}]
            via via1 [expr {$x0 + $vbp_pad_x}] [expr {$y0 + 10.73}]
            continue
        }
        if {$group eq "rep"} {
            # replica: switch to x always on and drained into rep, switch to dump off
            tap [expr {$x0 + $stub_x(on)}] [expr {$y0 + [line_y $vss_line]}]
            tap [expr {$x0 + $stub_x(off)}] [expr {$y0 + $vdd_line_y}]
            tap [expr {$x0 + $stub_x(x)}] [expr {$y0 + [line_y $rep_line]}]
        } else {
            lassign $steer($group) on off
            tap [expr {$x0 + $stub_x(on)}] [expr {$y0 + [line_y [dict get $line_index $on]]}]
            tap [expr {$x0 + $stub_x(off)}] [expr {$y0 + [line_y [dict get $line_index $off]]}]
            tap [expr {$x0 + $stub_x(x)}] [expr {$y0 + [line_y $x_line]}]
        }
        tap [expr {$x0 + $stub_x(dump)}] [expr {$y0 + [line_y $vss_line]}]
        via via1 [expr {$x0 + $vbp_pad_x}] [expr {$y0 + ([lindex $vbp_track 0] + [lindex $vbp_track 1]) / 2.0}]
        via via1 [expr {$x0 + $vbpc_pad_x}] [expr {$y0 + ([lindex $vbpc_track 0] + [lindex $vbpc_track 1]) / 2.0}]
    }

    # row lines and their joins to the side buses
    foreach name $line_names index [lsearch -all $line_names *] {
        set y [expr {$y0 + [line_y $index]}]
        switch $name {
            vss {
                rect metal3 0 [expr {$y - 0.1}] [expr {[lindex $vss_x 1] + 0.2}] [expr {$y + 0.1}]
                foreach x $vss_x { via via3 $x $y }
            }
            rep {
                rect metal3 0 [expr {$y - 0.1}] [expr {$rep_x + 0.2}] [expr {$y + 0.1}]
                via via3 $rep_x $y
            }
            x {
                rect metal3 0 [expr {$y - 0.1}] [expr {$x_x + 0.2}] [expr {$y + 0.1}]
                via via3 $x_x $y
            }
            default {
                set x [dict get $steering_x $name]
                rect metal3 [expr {$x - 0.2}] [expr {$y - 0.1}] $right [expr {$y + 0.1}]
                via via3 $x $y
            }
        }
    }

    # bias tracks, each under the row's vdd plate and between vdd tracks
    rect metal2 [expr {$vbp_x - 0.2}] [expr {$y0 + [lindex $vbp_track 0]}] $right [expr {$y0 + [lindex $vbp_track 1]}]
    rect metal2 0 [expr {$y0 + [lindex $vbpc_track 0]}] [expr {$vbpc_x + 0.2}] [expr {$y0 + [lindex $vbpc_track 1]}]
    foreach track [concat $vdd_shields [list $vdd_top]] {
        rect metal2 [expr {$vbp_x + 0.5}] [expr {$y0 + [lindex $track 0]}] 0 [expr {$y0 + [lindex $track 1]}]
        rect metal2 $right [expr {$y0 + [lindex $track 0]}] [expr {$vbpc_x - 0.5}] [expr {$y0 + [lindex $track 1]}]
    }
    # vdd plate and bottom line carried out to the vdd buses, the plate over the bias buses
    rect metal3 [expr {$vbp_x - 0.5}] [expr {$y0 + 9.77}] [expr {$vbpc_x + 0.5}] [expr {$y0 + $pitch_y}]
    rect metal3 [expr {$vdd_left - 0.4}] $y0 [expr {$vdd_right + 0.4}] [expr {$y0 + 0.3}]
    foreach x [list $vdd_left $vdd_right] {
        via via3 $x [expr {$y0 + 11.0}]
        via via3 $x [expr {$y0 + $vdd_line_y}]
    }
}

# bit drivers below the grid, with one Metal3 track a steering line running over them
set driver_pitch 2.2
set driver_left -5.0
set p_y -4.0
set n_y -8.6
set gate_y -6.8
set tie_n {-1.1 -0.7}
set tie_p {-10.6 -10.2}
set bottom -11.3
set driver_right [expr {$driver_left + 13 * $driver_pitch}]
proc track_y {k} { return [expr {-1.55 - 0.45 * $k}] }

# steering buses down the left side to their tracks
foreach name $steering k [lsearch -all $steering *] {
    set x [dict get $steering_x $name]
    set y [track_y $k]
    rect metal4 [expr {$x - 0.12}] [expr {$y - 0.15}] [expr {$x + 0.12}] \
        [expr {($rows - 1) * $pitch_y + [line_y $top_line] + 0.15}]
    via via3 $x $y
}

foreach name $steering k [lsearch -all $steering *] {
    set x [expr {$driver_left + $k * $driver_pitch}]
    place $pull_up 0 $x $p_y
    place $pull_down 0 $x $n_y
    # sources to the ties
    rect metal1 [expr {$x - 0.57}] [expr {$p_y + 1.9}] [expr {$x - 0.31}] [lindex $tie_n 1]
    rect metal1 [expr {$x - 0.62}] [lindex $tie_p 0] [expr {$x - 0.36}] [expr {$n_y - 0.9}]
    # gate join and drain join
    rect metal1 [expr {$x - 0.115}] [expr {$n_y + 1.045}] [expr {$x + 0.115}] [expr {$p_y - 2.045}]
    rect metal1 [expr {$x + 0.48}] [expr {$n_y + 0.7}] [expr {$x + 0.7}] [expr {$p_y - 1.7}]
    via via1 $x $gate_y
    via via1 [expr {$x + 0.59}] $gate_y
    rect metal2 [expr {$x - 0.16}] [expr {$gate_y - 0.16}] [expr {$x + 0.16}] [expr {$gate_y + 0.16}]
    # output up to its track
    set y [track_y $k]
    rect metal2 [expr {$x + 0.48}] [expr {min($gate_y, $y) - 0.2}] [expr {$x + 0.7}] [expr {max($gate_y, $y) + 0.2}]
    via via2 [expr {$x + 0.59}] $y
    set bus_x [dict get $steering_x $name]
    # long enough for the Metal3 minimum area where the bus and the output nearly meet
    set x2 [expr {max($bus_x + 0.2, $x + 0.75)}]
    set x1 [expr {min($bus_x - 0.2, $x + 0.43, $x2 - 0.8)}]
    rect metal3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    if {[string match *_on $name]} {
        # bit input down to the bottom edge
        rect metal2 [expr {$x - 0.11}] $bottom [expr {$x + 0.11}] $gate_y
    } else {
        # input from the on line of the same bit
        rect metal2 [expr {$x - $driver_pitch + 0.48}] [expr {$gate_y - 0.11}] [expr {$x + 0.11}] [expr {$gate_y + 0.11}]
    }
    # vdd from the upper tie to the driver vdd line; vss from the lower tie to the vss line
    set x_tie [expr {$x - 1.0}]
    via via1 $x_tie [expr {[lindex $tie_n 0] + 0.2}]
    via via2 $x_tie [expr {[lindex $tie_n 0] + 0.2}]
    rect metal2 [expr {$x_tie - 0.2}] [lindex $tie_n 0] [expr {$x_tie + 0.2}] [lindex $tie_n 1]
    via via1 $x_tie [expr {[lindex $tie_p 0] + 0.2}]
    via via2 $x_tie [expr {[lindex $tie_p 0] + 0.2}]
    rect metal2 [expr {$x_tie - 0.2}] [lindex $tie_p 0] [expr {$x_tie + 0.2}] [lindex $tie_p 1]
}

# driver wells and ties
rect nwell [expr {$driver_left - 2.2}] [expr {$p_y - 2.7}] [expr {$driver_right + 2.2}] 0
proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
    rect metal1 $x1 $y1 $x2 $y2
}
tie hvnsd hvnsc [expr {$driver_left - 1.5}] [lindex $tie_n 0] [expr {$driver_right + 1.5}] [lindex $tie_n 1]
tie hvpsd hvpsc [expr {$driver_left - 1.5}] [lindex $tie_p 0] [expr {$driver_right + 1.5}] [lindex $tie_p 1]

# driver vdd line to both vdd buses; vss line to both vss buses
rect metal3 [expr {$vdd_left - 0.4}] [lindex $tie_n 0] [expr {$vdd_right + 0.4}] [lindex $tie_n 1]
rect metal3 [expr {$driver_left - 1.5}] [lindex $tie_p 0] [expr {[lindex $vss_x 1] + 0.2}] [lindex $tie_p 1]
set y_tie_n [expr {[lindex $tie_n 0] + 0.2}]
set y_tie_p [expr {[lindex $tie_p 0] + 0.2}]
foreach x [list $vdd_left $vdd_right] {
    via via3 $x $y_tie_n
    rect metal4 [expr {$x - 0.4}] [lindex $tie_n 0] [expr {$x + 0.4}] $top
}
foreach x $vss_x {
    via via3 $x $y_tie_p
    rect metal4 [expr {$x - 0.15}] [lindex $tie_p 0] [expr {$x + 0.15}] [expr {($rows - 1) * $pitch_y + [line_y $top_line] + 0.15}]
}
# x and rep buses over the rows
foreach x [list $rep_x $x_x] {
    rect metal4 [expr {$x - 0.15}] [expr {[line_y 0] - 0.15}] [expr {$x + 0.15}] [expr {($rows - 1) * $pitch_y + [line_y $top_line] + 0.15}]
}
# bias buses on Metal2
foreach x [list $vbp_x $vbpc_x] track [list $vbp_track $vbpc_track] {
    rect metal2 [expr {$x - 0.2}] [lindex $track 0] [expr {$x + 0.2}] [expr {($rows - 1) * $pitch_y + [lindex $track 1]}]
}

# ports, in the netlist's order
set index 0
set half [expr {$top / 2.0}]
foreach {name layer x1 y1 x2 y2} [list \
    vdd metal4 [expr {$vdd_left - 0.4}] $half [expr {$vdd_left + 0.4}] [expr {$half + 1}] \
    vss metal3 [expr {$driver_right + 2}] [lindex $tie_p 0] [expr {$driver_right + 3}] [lindex $tie_p 1] \
    vbp metal2 [expr {$vbp_x - 0.2}] $half [expr {$vbp_x + 0.2}] [expr {$half + 1}] \
    vbpc metal2 [expr {$vbpc_x - 0.2}] $half [expr {$vbpc_x + 0.2}] [expr {$half + 1}]] {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr index]
}
foreach bit {6 5 4 3 2 1 0} {
    set x [expr {$driver_left + [lsearch $steering b${bit}_on] * $driver_pitch}]
    box values [expr {$x - 0.11}] $bottom [expr {$x + 0.11}] [expr {$bottom + 0.4}]
    label b$bit c metal2
    port make [incr index]
}
foreach name {x rep} x [list $x_x $rep_x] {
    box values [expr {$x - 0.15}] $half [expr {$x + 0.15}] [expr {$half + 1}]
    label $name c metal4
    port make [incr index]
}

# device cells named after the block and kept here; the block one level up
set cells {}
foreach cell [list $pull_up $pull_down] {
    cellname rename $cell hc_array_$cell
    lappend cells hc_array_$cell
}
foreach cell [concat $cells hc_array_unit] {
    cellname filepath $cell [pwd]
    writeall force $cell
}
load hc_array
cellname filepath hc_array [file normalize ..]
writeall force hc_array
gds write [file normalize ../hc_array.gds]
quit -noprompt
