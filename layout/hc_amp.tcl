# hc_amp: class-AB input pair and its bias

file mkdir build/layout
file delete {*}[glob -nocomplain build/layout/hc_amp_*.mag]
load hc_amp -silent
snap internal
units microns
drc off

# kit device, centred on (x, y)
proc place {device name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x - ($x1 - $x0) / 2.0}] [expr {$y - ($y1 - $y0) / 2.0}]
    select clear
}

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# one via with 0.4 um pads on both metals
proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc via1 {x y} { via via1 metal1 metal2 $x $y }
proc via2 {x y} { via via2 metal2 metal3 $x $y }
proc via3 {x y} { via via3 metal3 metal4 $x $y }

# horizontal and vertical wires, 0.4 um wide
proc hwire {layer x0 x1 y} { rect $layer $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}] }
proc vwire {layer x y0 y1} { rect $layer [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1 }

# source or drain strap to the finger's own tie ring, side -1 or 1
proc strap {x y l w side} {
    set inner [expr {$x + $side * ($l / 2.0 + 0.04)}]
    set outer [expr {$x + $side * ($l / 2.0 + 0.78)}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$y - $w / 2.0 + 0.4}] \
        [expr {max($inner, $outer)}] [expr {$y + $w / 2.0 - 0.4}]
}

# dummy finger: gate, source and drain on its tie ring
proc dummy_ties {x y l w} {
    strap $x $y $l $w -1
    strap $x $y $l $w 1
    rect metal1 [expr {$x - 0.3}] [expr {$y + $w / 2.0 + 0.3}] \
        [expr {$x + 0.3}] [expr {$y + $w / 2.0 + 0.55}]
}

# stack from a tie ring's metal1 up to metal4
proc tie_stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

set yn 0.0
set yp 19.3

# matched NMOS row: dummy, M1, M2, M2, M1, dummy
set wn 6.0
set ln 1.0
set xn {9.0 11.4 13.8 16.2 18.6 21.0}
set names {mn_dummy_left mn_m1_left mn_m2_left mn_m2_right mn_m1_right mn_dummy_right}
foreach x $xn name $names {
    place sg13_hv_nmos $name $x $yn w $wn l $ln nf 1 guard 1 m 1
}
dummy_ties 9.0 $yn $ln $wn
dummy_ties 21.0 $yn $ln $wn

# bias mirror M10, M11
set wb 4.0
set lb 4.0
place sg13_hv_nmos mn_m10 27.0 $yn w $wb l $lb nf 1 guard 1 m 1
place sg13_hv_nmos mn_m11 32.4 $yn w $wb l $lb nf 1 guard 1 m 1
strap 27.0 $yn $lb $wb -1
strap 32.4 $yn $lb $wb 1

# matched PMOS row: dummy, M3, M4, M4, M3, dummy, each in its own well
set wp 22.35
set lp 1.0
set xp {0.0 6.0 12.0 18.0 24.0 30.0}
set names {mp_dummy_left mp_m3_left mp_m4_left mp_m4_right mp_m3_right mp_dummy_right}
foreach x $xp name $names {
    place sg13_hv_pmos $name $x $yp w $wp l $lp nf 1 guard 1 m 1
}
dummy_ties 0.0 $yp $lp $wp
dummy_ties 30.0 $yp $lp $wp
# sources on their wells
strap 6.0 $yp $lp $wp 1
strap 12.0 $yp $lp $wp 1
strap 18.0 $yp $lp $wp -1
strap 24.0 $yp $lp $wp -1

# bias source M9 in two fingers around M12, one vdd well
set w9 21.85
set w12 13.0
place sg13_hv_pmos mp_m9_left 33.0 $yp w $w9 l $lp nf 1 guard 1 m 1
place sg13_hv_pmos mp_m12 36.0 $yp w $w12 l $lp nf 1 guard 1 m 1
place sg13_hv_pmos mp_m9_right 39.0 $yp w $w9 l $lp nf 1 guard 1 m 1
strap 33.0 $yp $lp $w9 -1
strap 36.0 $yp $lp $w12 1
strap 39.0 $yp $lp $w9 1

# level divider: R2 and six series segments of R1
# 22.34 um a segment: the ten extra contact ends would ask for 22.27 um for equal resistance,
# which leaves the total length 1.02 % short for LVS; R1 comes out 0.3 % high instead
set lseg 22.34
set lr2 13.85
set xr2 -4.0
set pitch_r 1.62
set ytop [expr {$yp + $lseg / 2.0}]
set yr2 [expr {$ytop - $lr2 / 2.0}]
place rppd r_r2 $xr2 $yr2 w 0.5 l $lr2 nx 1 bar 0 guard 1 m 1
set xseg {}
for {set k 1} {$k <= 6} {incr k} {
    # R2's tie ring kept apart from R1's: partly overlapped rings of unequal length made contact bars
    set x [expr {$xr2 - 2.3 - $pitch_r * ($k - 1)}]
    lappend xseg $x
    place rppd r_r1_$k $x $yp w 0.5 l $lseg nx 1 bar 0 guard 1 m 1
}
# pad centres of the segment ends
set ypad_top [expr {$ytop + 0.24}]
set ypad_bottom [expr {$yp - $lseg / 2.0 - 0.24}]
set ypad_r2_bottom [expr {$yr2 - $lr2 / 2.0 - 0.24}]
proc join_pads {x0 x1 y} {
    rect metal2 [expr {min($x0, $x1) - 0.18}] [expr {$y - 0.135}] \
        [expr {max($x0, $x1) + 0.18}] [expr {$y + 0.135}]
}
# series joins, bottom and top in turn
join_pads [lindex $xseg 0] [lindex $xseg 1] $ypad_bottom
join_pads [lindex $xseg 1] [lindex $xseg 2] $ypad_top
join_pads [lindex $xseg 2] [lindex $xseg 3] $ypad_bottom
join_pads [lindex $xseg 3] [lindex $xseg 4] $ypad_top
join_pads [lindex $xseg 4] [lindex $xseg 5] $ypad_bottom
# gate_p: R1 first segment and R2 top
join_pads [lindex $xseg 0] $xr2 $ypad_top
# R2 bottom on its tie ring
rect metal1 [expr {$xr2 - 0.1}] [expr {$yr2 - $lr2 / 2.0 - 0.95}] \
    [expr {$xr2 + 0.1}] [expr {$yr2 - $lr2 / 2.0 - 0.3}]
# R1's tie rings to R2's
rect metal1 [expr {[lindex $xseg 0] + 0.73}] [expr {$yr2 - 0.15}] \
    [expr {$xr2 - 0.73}] [expr {$yr2 + 0.15}]

# NMOS row wires
set y_vss [expr {$yn - 2.5}]
set y_dp [expr {$yn - 1.5}]
set y_in_n [expr {$yn - 0.5}]
set y_mid_n [expr {$yn + 0.5}]
set y_gate_n [expr {$yn + $wn / 2.0 + 0.22}]
# vss: dummies, and the bias mirror's ring
hwire metal3 [expr {$xr2 - 0.2}] 35.4 $y_vss
via2 [expr {9.0 - 0.69}] $y_vss
via2 [expr {21.0 + 0.69}] $y_vss
# ring vias off the gate pads, and 0.12 um low to clear them on metal1
set y_ring_b [expr {$yn - $wb / 2.0 - 0.71}]
foreach x {24.6 34.8} {
    via1 $x $y_ring_b
    via2 $x $y_ring_b
}
# dp: drains of M1
hwire metal3 10.3 19.7 $y_dp
via2 10.71 $y_dp
via2 19.29 $y_dp
# in: sources of M1
hwire metal3 11.7 18.3 $y_in_n
via2 12.09 $y_in_n
via2 17.91 $y_in_n
# mid: sources of M2
hwire metal3 13.6 15.9 $y_mid_n
via2 14.49 $y_mid_n
via2 15.51 $y_mid_n
# gate_n: gates of M1 and M2, drains of M2
rect metal3 8.0 [expr {$yn + 2.35}] 23.7 [expr {$y_gate_n + 0.15}]
foreach x {11.4 13.8 16.2 18.6} { via2 $x $y_gate_n }
via2 13.11 [expr {$yn + 2.6}]
via2 16.89 [expr {$yn + 2.6}]
# iba: gates of M10 and M11, drain of M10
set y_gate_b [expr {$yn + $wb / 2.0 + 0.22}]
rect metal3 26.6 [expr {$yn + 1.3}] 32.8 [expr {$y_gate_b + 0.2}]
via2 27.0 $y_gate_b
via2 32.4 $y_gate_b
via2 29.19 [expr {$yn + 1.5}]
# bias_gate: drain of M11
set y_bias_n [expr {$yn - 1.0}]
hwire metal3 29.8 36.1 $y_bias_n
via2 30.21 $y_bias_n

# PMOS row wires
set y_gate_p [expr {$yp + $wp / 2.0 + 0.22}]
set y_dn [expr {$yp + 8.5}]
set y_in_p [expr {$yp + 6.0}]
set y_mid_p [expr {$yp + 3.5}]
set y_vdd [expr {$yp - 3.0}]
set y_gn_p [expr {$yp - 8.0}]
# gate_p: gates of M3 and M4, drains of M4, divider tap
rect metal3 [expr {[lindex $xseg 0] - 0.3}] [expr {$yp + 10.75}] 24.5 [expr {$y_gate_p + 0.2}]
foreach x {6.0 12.0 18.0 24.0} { via2 $x $y_gate_p }
via2 11.31 [expr {$yp + 10.7}]
via2 18.69 [expr {$yp + 10.7}]
via2 [expr {$xr2 - 0.81}] $ypad_top
# dn: drains of M3
hwire metal3 4.9 25.1 $y_dn
via2 5.31 $y_dn
via2 24.69 $y_dn
# in: sources of M3
hwire metal3 6.3 23.7 $y_in_p
via2 6.69 $y_in_p
via2 23.31 $y_in_p
# mid: sources of M4
hwire metal3 12.3 17.7 $y_mid_p
via2 12.69 $y_mid_p
via2 17.31 $y_mid_p
# vdd: dummies, sources of M9 and M12, top of R1
hwire metal3 [expr {[lindex $xseg 5] - 0.2}] 40.1 $y_vdd
foreach x {0.69 30.69 32.31 36.69 39.69} { via2 $x $y_vdd }
via2 [lindex $xseg 5] $ypad_top
via3 [lindex $xseg 5] $ypad_top
vwire metal4 [lindex $xseg 5] $y_vdd $ypad_top
via3 [lindex $xseg 5] $y_vdd
# gate_n: drains of M9
hwire metal3 23.3 38.7 $y_gn_p
via2 33.69 $y_gn_p
via2 38.31 $y_gn_p
# bias_gate: gates of M9 and M12, drain of M12
set y_gate_9 [expr {$yp + $w9 / 2.0 + 0.22}]
set y_gate_12 [expr {$yp + $w12 / 2.0 + 0.22}]
hwire metal3 32.6 39.4 $y_gate_9
via2 33.0 $y_gate_9
via2 39.0 $y_gate_9
vwire metal3 36.0 [expr {$yp + 5.3}] $y_gate_9
via2 36.0 $y_gate_12
hwire metal3 35.11 36.2 [expr {$yp + 5.5}]
via2 35.31 [expr {$yp + 5.5}]

# between the rows, on metal4
# gate_n
via3 23.5 $y_gate_n
vwire metal4 23.5 $y_gate_n $y_gn_p
via3 23.5 $y_gn_p
# in
via3 16.5 $y_in_n
vwire metal4 16.5 $y_in_n $y_in_p
via3 16.5 $y_in_p
# mid
via3 14.0 $y_mid_n
vwire metal4 14.0 $y_mid_n $y_mid_p
via3 14.0 $y_mid_p
# bias_gate
via3 35.7 $y_bias_n
vwire metal4 35.7 $y_bias_n [expr {$yp + 5.5}]
via3 35.7 [expr {$yp + 5.5}]
# vss to the divider's tie ring
set y_r2_ring [expr {$yr2 - $lr2 / 2.0 - 0.99}]
tie_stack $xr2 $y_r2_ring
# R2's bottom pad alone is under the Metal2 minimum area
vwire metal2 $xr2 $y_r2_ring $ypad_r2_bottom
vwire metal4 $xr2 $y_vss $y_r2_ring
via3 $xr2 $y_vss

# EXTBlock over each rppd, which this Magic leaves out of its GDS:
# written as a small GDS cell and read back read-only, so its layer passes through
proc gds_record {type data} {
    return [binary format SSa* [expr {[string length $data] + 4}] $type $data]
}
proc gds_string {text} {
    if {[string length $text] % 2} { append text "\0" }
    return $text
}
proc write_extblock {file cell boxes} {
    set date [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    # GDS reals of 1e-3 um per unit and 1e-9 m per unit
    set units [binary decode hex 3e4189374bc6a7ef3944b82fa09b5a51]
    set out [gds_record 0x0002 [binary format S 600]]
    append out [gds_record 0x0102 $date]
    append out [gds_record 0x0206 [gds_string $cell]]
    append out [gds_record 0x0305 $units]
    append out [gds_record 0x0502 $date]
    append out [gds_record 0x0606 [gds_string $cell]]
    foreach box $boxes {
        lassign [lmap v $box {expr {round($v * 1000)}}] x0 y0 x1 y1
        append out [gds_record 0x0800 ""]
        append out [gds_record 0x0D02 [binary format S 111]]
        append out [gds_record 0x0E02 [binary format S 0]]
        append out [gds_record 0x1003 [binary format I10 \
            [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]]
        append out [gds_record 0x1100 ""]
    }
    append out [gds_record 0x0700 ""]
    append out [gds_record 0x0400 ""]
    set channel [open $file wb]
    puts -nonewline $channel $out
    close $channel
}
# poly of the resistor and its heads, grown by 0.2 um (Rppd.d asks 0.18)
proc extblock_box {x y l} {
    return [list [expr {$x - 0.45}] [expr {$y - $l / 2.0 - 0.63}] \
                 [expr {$x + 0.45}] [expr {$y + $l / 2.0 + 0.63}]]
}
set boxes [list [extblock_box $xr2 $yr2 $lr2]]
foreach x $xseg { lappend boxes [extblock_box $x $yp $lseg] }
write_extblock build/layout/hc_amp_extblock.gds hc_amp_extblock $boxes
gds readonly true
gds read build/layout/hc_amp_extblock.gds
load hc_amp
box values 0 0 0 0
getcell hc_amp_extblock
select clear

# ports, in the schematic's order
set index 0
foreach {name x y} [list vdd 38.0 $y_vdd vss 8.5 $y_vss in 10.0 $y_in_p \
                        iba 27.6 [expr {$yn + 1.6}] dp 10.4 $y_dp dn 5.0 $y_dn] {
    box values $x $y $x $y
    label $name c metal3
    port make [incr index]
}

# subcells named after the block, saved beside it
set cells {}
foreach cell [cellname list children hc_amp] {
    if {$cell eq "hc_amp_extblock"} continue
    cellname rename $cell hc_amp_$cell
    lappend cells hc_amp_$cell
}
foreach cell [concat $cells hc_amp_extblock hc_amp] {
    cellname filepath $cell [file normalize build/layout]
}
writeall force {*}$cells hc_amp_extblock hc_amp
gds write build/layout/hc_amp.gds
quit -noprompt
