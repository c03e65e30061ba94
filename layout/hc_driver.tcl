# hc_driver: make-before-break bit driver, 14.0 um wide for the array's driver row
#
# Rows, bottom to top: vss tie strip; the inverter NMOS (M9, 2 um, at the outer edge, then M11 in
# four fingers of 3 um | M18, M20); the NOR NMOS (M6 M5, M7 | M2 | M16, M15 M14); n-well edge; the NOR
# PMOS (M4 M3 | M1 | M12 M13); the inverter PMOS (M8, and M10 in four 4 um fingers | M17, M19); vdd
# tie strip. The off half is the on half mirrored about x = 7.0, M1 and M2 stand on the axis. Each
# NOR gate's PMOS sits over its NMOS and the two share a poly gate across the well edge, so their
# channel holds only the NOR's own nets and its inputs. The inverters' NMOS and PMOS, at the outer
# sides, meet through the free ends of the NOR rows. The line inverters (16 um PMOS, 12 um NMOS,
# for the partner line's coupling: xschem/hc_driver.sch) reach in towards the axis, so the NOR rows'
# sources go to the rails along one Metal1 line under the NOR NMOS (to M2's source, vss) and one
# over the NOR PMOS (to M1's source, vdd). The line NMOS fingers are 3 um tall rather than 2 so
# that the row keeps its length; M11's gate bar runs over M9 to the on_m line at the outer edge.

file mkdir build/layout/hc_driver.work
cd build/layout/hc_driver.work
file delete {*}[glob -nocomplain hc_driver_*.mag]

set width 14.0
set height 22.02

proc device {type w l nf topc botc} {
    return [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf guard 0 \
        topc $topc botc $botc viasrc 0 viadrn 0 viagate 0 doports 0]
}
# w is the width of one finger
set mid_n  [device sg13_hv_nmos 2 0.6 1 1 0]
set out_n  [device sg13_hv_nmos 3 0.6 4 1 0]
set nor_n  [device sg13_hv_nmos 1 0.6 2 0 0]
set tie_n  [device sg13_hv_nmos 0.5 0.6 1 0 0]
set bit_n  [device sg13_hv_nmos 1 0.6 1 0 0]
set nor_p  [device sg13_hv_pmos 4 0.5 2 0 0]
set bit_p  [device sg13_hv_pmos 2 0.5 1 0 0]
set mid_p  [device sg13_hv_pmos 4 0.5 1 0 1]
set out_p  [device sg13_hv_pmos 4 0.5 4 0 1]

cellname create hc_driver
load hc_driver
snap internal
units microns
box values 0 0 0 0

# the half being drawn: 1 for the on half, -1 for the off half, mirrored about x = 7.0
set side 1
proc mx {x} {
    global side width
    if {$side == 1} { return $x }
    return [expr {$width - $x}]
}
proc rect {layer x1 y1 x2 y2} {
    set a [mx $x1]
    set b [mx $x2]
    box values [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
    paint $layer
}
proc via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc polycontact {x y} {
    rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
}
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent [mx $x]um ${y}um
}

# channel tracks between the NOR rows: the NOR output (y1), the series node (y2), the bit input
# (y3, on Metal1), the fed-back on line (y_on) and off line (y_off), both on Metal2
set y1 6.35
set y2 6.8
set y3 7.3
set y_on 7.8
set y_off 8.25

proc half {feedback_y input_end} {
    global mid_n out_n nor_n tie_n nor_p mid_p out_p height y1 y2 y3
    # inverter NMOS: M9 (gate from the NOR, 2 um), diffusion 1.3 to 3.3 and 0.57 to 1.85 across,
    # drain on_m at the outer edge; then M11 in four fingers of 3 um, diffusion 1.03 to 4.03 (the
    # HV channel 0.43 um from the vss tie) and 2.06 to 6.28 across, sources at 2.21, 4.17 and 6.13,
    # drains (on) at 3.19 and 5.15. All the sources straight down to the vss strip
    place $mid_n 1.21 2.395
    place $out_n 4.17 2.625
    rect metal1 1.57 0.6 1.83 1.4
    rect metal1 2.08 0.6 2.34 1.2
    rect metal1 4.04 0.6 4.30 1.2
    rect metal1 6.0 0.6 6.26 1.2
    # NOR NMOS, diffusion 5.0 to 6.0: M6 (gate off) and M5 (gate b) about their shared drain,
    # then the tie M7 (gate b); sources joined under the row, and along it to the source of M2
    # on the axis, which goes down to the vss strip
    place $nor_n 3.35 5.5
    place $tie_n 5.42 5.25
    rect metal1 2.24 4.51 2.5 5.1
    rect metal1 4.2 4.51 4.46 5.1
    rect metal1 4.8 4.51 5.06 5.1
    # NOR PMOS, diffusion 8.6 to 12.6: M4 (gate off) over M6 and M3 (gate b) over M5
    place $nor_p 3.35 10.6
    # inverter PMOS, diffusion 14.1 to 18.1: M8 4 um, M10 four fingers of 4 um (2.1 to 5.92
    # across); sources up to vdd
    place $mid_p 1.21 16.005
    place $out_p 4.01 16.005
    rect metal1 1.52 18.0 1.78 20.85
    rect metal1 2.12 18.0 2.38 20.85
    rect metal1 3.88 18.0 4.14 20.85
    rect metal1 5.64 18.0 5.9 20.85

    # shared gates of the NOR: poly across the well edge, and the tie's gate up to the bit track
    rect poly 2.66 5.9 3.16 8.7
    rect poly 3.54 5.9 4.04 8.7
    rect poly 5.12 5.4 5.72 [expr {$y3 + 0.15}]

    # on_n: the NOR drains (PMOS left column, NMOS middle column) along y1 to a Metal2 line that
    # runs up to the gate of M8 and down to the gate of M9
    rect metal1 2.39 $y1 2.55 8.7
    rect metal1 3.27 5.9 3.43 [expr {$y1 + 0.1}]
    rect metal1 1.06 [expr {$y1 - 0.1}] 3.43 [expr {$y1 + 0.1}]
    rect metal1 1.06 [expr {$y1 - 0.15}] 1.36 [expr {$y1 + 0.15}]
    via 1.21 $y1
    rect metal1 1.06 3.44 1.36 3.9
    via 1.21 3.7
    rect metal1 1.06 13.5 1.36 13.96
    via 1.21 13.7
    rect metal2 1.1 3.55 1.32 13.85

    # na: the series node of M3 and M4 along y2 to the drain of M7
    rect metal1 3.27 [expr {$y2 - 0.1}] 3.43 8.7
    rect metal1 3.27 [expr {$y2 - 0.1}] 6.04 [expr {$y2 + 0.1}]
    rect metal1 5.83 5.4 5.99 [expr {$y2 + 0.1}]

    # the bit (or its complement) on y3: gates of M3 and M5, and of M7, out to the centre column
    polycontact 3.79 $y3
    polycontact 5.42 $y3
    rect metal1 3.66 [expr {$y3 - 0.1}] $input_end [expr {$y3 + 0.1}]

    # the other half's line into the gates of M4 and M6
    polycontact 2.91 $feedback_y
    rect metal1 2.78 [expr {$feedback_y - 0.2}] 3.04 [expr {$feedback_y + 0.2}]
    via 2.91 $feedback_y

    # on_m: drain of M9 and drain of M8 on a Metal1 line at the outer edge, to the gate bars of
    # M11 (above the row, over the gate of M9) and of M10 (below it)
    rect metal1 0.2 2.0 0.85 2.3
    rect metal1 0.2 2.0 0.4 16.3
    rect metal1 0.2 16.0 0.9 16.3
    rect metal1 0.2 4.17 5.92 4.33
    rect metal1 2.46 13.8 5.56 13.96
    rect metal1 2.46 12.95 2.66 13.96
    rect metal1 0.2 12.95 2.66 13.15

    # on: drains of M11 and drains of M10 on Metal2, past the NOR rows at x = 1.85, and up to the
    # top edge as the pin
    via 3.19 2.6
    via 5.15 2.6
    via 3.13 15.0
    via 4.89 15.0
    rect metal2 1.74 2.45 5.26 2.75
    rect metal2 3.02 14.85 5.0 15.15
    rect metal2 1.74 2.45 1.96 13.12
    rect metal2 1.74 12.9 3.24 13.12
    rect metal2 3.02 12.9 3.24 $height
}

# on half, then the off half; the NOR input of the on half ends at the bit's contact on the
# centre gate, that of the off half at the complement's drain column
set side 1
half $y_off 7.13
set side -1
half $y_on 6.59
set side 1

# bit complement M1 over M2 on the axis, one poly gate; bb drains joined across the channel
place $bit_n 7.0 5.5
place $bit_p 7.0 9.6
rect poly 6.75 5.9 7.25 8.7
polycontact 7.0 $y3
rect metal1 7.41 5.9 7.57 8.7
rect metal1 6.38 0.6 6.64 5.1
# and joined to the last source of M11 beside it
rect metal1 6.26 0.6 6.38 3.96
rect metal1 6.43 10.5 6.69 20.85
# the NOR NMOS sources of both halves to the source of M2 (vss), the NOR PMOS sources of both
# halves to the source of M1 (vdd)
rect metal1 2.24 4.51 11.76 4.75
rect metal1 4.1 12.3 9.9 12.6

# fed-back lines: on from its Metal2 column to the gates of M13 and M15, off likewise to M4 and M6
rect metal2 1.74 [expr {$y_on - 0.11}] 11.24 [expr {$y_on + 0.11}]
rect metal2 2.76 [expr {$y_off - 0.11}] 12.26 [expr {$y_off + 0.11}]

# bit input: Metal2 from the bottom edge to the bit track
rect metal2 5.89 0 6.11 [expr {$y3 + 0.15}]
rect metal2 5.85 [expr {$y3 - 0.15}] 6.15 [expr {$y3 + 0.15}]
rect metal1 5.85 [expr {$y3 - 0.15}] 6.15 [expr {$y3 + 0.15}]
via 6.0 $y3

# vss: substrate tie strip, its diffusion kept 0.27 um inside the cell so that the thick-oxide
# layer drawn around it stays inside too
rect hvpsd 0.27 0.27 13.73 0.6
rect hvpsc 0.47 0.355 13.53 0.515
rect metal1 0 0 $width 0.6
# vdd: n-well tie strip 0.62 um inside the well, Metal1 up to the top edge
rect nwell 0 7.3 $width $height
rect hvnsd 0.62 20.8 13.38 21.4
rect hvnsc 0.82 21.02 13.18 21.18
rect metal1 0 20.8 $width $height

# ports, in the schematic's order
set index 0
foreach {name layer x1 y1 x2 y2} [list \
    vdd metal1 0 20.8 $width $height \
    vss metal1 0 0 $width 0.6 \
    b metal2 5.89 0 6.11 0.4 \
    on metal2 3.02 [expr {$height - 0.4}] 3.24 $height \
    off metal2 10.76 [expr {$height - 0.4}] 10.98 $height] {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr index]
}

# device cells named after the block and kept here; the block one level up
set cells {}
foreach cell [list $mid_n $out_n $nor_n $tie_n $bit_n $nor_p $bit_p $mid_p $out_p] {
    cellname rename $cell hc_driver_$cell
    lappend cells hc_driver_$cell
}
foreach cell $cells {
    cellname filepath $cell [pwd]
    writeall force $cell
}
load hc_driver
cellname filepath hc_driver [file normalize ..]
writeall force hc_driver
gds write [file normalize ../hc_driver.gds]
quit -noprompt
