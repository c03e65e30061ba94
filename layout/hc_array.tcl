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

# bit driver from layout/hc_driver.tcl, labels off as for the unit; its pins and rails in its own
# coordinates (origin at its lower left)
path search [concat [path search] [file normalize ../hc_driver.work]]
load hc_driver
box values -1 -1 15 23
erase labels
cellname rename hc_driver hc_array_driver
set driver_w 14.0
set driver_h 22.02
array set driver_pin {b 6.0 on 3.13 off 10.87}
set driver_vdd {20.8 22.02}
set driver_vss {0 0.6}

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

# bit drivers in a row below the tracks, b6 at the left; each steering line on one Metal3 track
set driver_top -8.0
set driver_bottom [expr {$driver_top - $driver_h}]
set bottom $driver_bottom
proc track_y {k} { return [expr {-1.55 - 0.45 * $k}] }
set drivers {b6 b5 b4 b3 b2 b1 b0}
proc driver_x {bit} {
    global drivers driver_w
    return [expr {[lsearch $drivers $bit] * $driver_w}]
}
foreach bit $drivers {
    place hc_array_driver 0 [driver_x $bit] $driver_bottom
}
set driver_right [expr {[llength $drivers] * $driver_w}]

# steering buses down the left side to their tracks; each driver output up to its track
foreach name $steering k [lsearch -all $steering *] {
    set x [dict get $steering_x $name]
    set y [track_y $k]
    rect metal4 [expr {$x - 0.12}] [expr {$y - 0.15}] [expr {$x + 0.12}] \
        [expr {($rows - 1) * $pitch_y + [line_y $top_line] + 0.15}]
    via via3 $x $y
    regexp {^(b[0-6])_(on|off)$} $name -> bit side
    set pin_x [expr {[driver_x $bit] + $driver_pin($side)}]
    rect metal2 [expr {$pin_x - 0.11}] [expr {$driver_top - 0.4}] [expr {$pin_x + 0.11}] [expr {$y + 0.2}]
    via via2 $pin_x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$pin_x + 0.4}] [expr {$y + 0.1}]
}

# the drivers' rails carried out past the row on Metal1, then up to a Metal3 line each: vdd to both
# vdd buses, vss to both vss buses
set vdd_y [expr {$driver_bottom + ([lindex $driver_vdd 0] + [lindex $driver_vdd 1]) / 2.0}]
set vss_y [expr {$driver_bottom + ([lindex $driver_vss 0] + [lindex $driver_vss 1]) / 2.0}]
set rail_left -2.0
set rail_right [expr {$driver_right + 2.0}]
foreach y [list $vdd_y $vss_y] {
    rect metal1 $rail_left [expr {$y - 0.3}] $rail_right [expr {$y + 0.3}]
    foreach x [list [expr {$rail_left + 0.6}] [expr {$rail_right - 0.6}]] {
        via via1 $x $y
        via via2 $x $y
        rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}
rect metal3 [expr {$vdd_left - 0.4}] [expr {$vdd_y - 0.3}] [expr {$vdd_right + 0.4}] [expr {$vdd_y + 0.3}]
rect metal3 [expr {$rail_left}] [expr {$vss_y - 0.3}] [expr {[lindex $vss_x 1] + 0.2}] [expr {$vss_y + 0.3}]
foreach x [list $vdd_left $vdd_right] {
    via via3 $x $vdd_y
    rect metal4 [expr {$x - 0.4}] [expr {$vdd_y - 0.3}] [expr {$x + 0.4}] $top
}
foreach x $vss_x {
    via via3 $x $vss_y
    rect metal4 [expr {$x - 0.15}] [expr {$vss_y - 0.3}] [expr {$x + 0.15}] [expr {($rows - 1) * $pitch_y + [line_y $top_line] + 0.15}]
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
    vss metal3 [expr {[lindex $vss_x 1] - 0.5}] [expr {$vss_y - 0.3}] [expr {[lindex $vss_x 1] + 0.2}] [expr {$vss_y + 0.3}] \
    vbp metal2 [expr {$vbp_x - 0.2}] $half [expr {$vbp_x + 0.2}] [expr {$half + 1}] \
    vbpc metal2 [expr {$vbpc_x - 0.2}] $half [expr {$vbpc_x + 0.2}] [expr {$half + 1}]] {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr index]
}
foreach bit {6 5 4 3 2 1 0} {
    set x [expr {[driver_x b$bit] + $driver_pin(b)}]
    box values [expr {$x - 0.11}] $bottom [expr {$x + 0.11}] [expr {$bottom + 0.4}]
    label b$bit c metal2
    port make [incr index]
}
foreach name {x rep} x [list $x_x $rep_x] {
    box values [expr {$x - 0.15}] $half [expr {$x + 0.15}] [expr {$half + 1}]
    label $name c metal4
    port make [incr index]
}

# the unit and the driver renamed after the block and kept here; the block one level up
foreach cell {hc_array_unit hc_array_driver} {
    cellname filepath $cell [pwd]
    writeall force $cell
}
load hc_array
cellname filepath hc_array [file normalize ..]
writeall force hc_array
gds write [file normalize ../hc_array.gds]
quit -noprompt
