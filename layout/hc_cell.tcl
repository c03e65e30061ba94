# hc_cell: one 1 uA array unit on the array's grid pitch

file mkdir build/layout/hc_cell.work
cd build/layout/hc_cell.work
file delete {*}[glob -nocomplain hc_cell_*.mag]

# grid pitch (um); the array abuts cells edge to edge
set pitch_x 5.8
set pitch_y 12.04

proc device {w l topc botc} {
    return [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l $l nf 1 guard 0 \
        topc $topc botc $botc viasrc 0 viadrn 0 viagate 0 doports 0]
}
set source_cell  [device 4.8 6 1 0]
set cascode_cell [device 2 1 0 1]
set switch_cell  [device 1 0.5 0 1]

cellname create hc_cell
load hc_cell
snap internal
units microns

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

# M1 turned so its gate contact runs up the left side and its drain faces the switches
place $source_cell 270 2.8 6.76
# M2 and the switch pair, gate contacts at the bottom; M3 and M4 share their source column
place $cascode_cell 0 4.4 1.6
place $switch_cell 0 1.0 1.5
place $switch_cell 0 1.88 1.5

# cascode drain: shared switch source to the left column of M2
rect metal1 1.31 2.0 1.57 2.42
rect metal1 1.31 2.22 3.84 2.42
# unit drain: right column of M2 to the bottom column of M1
rect metal1 4.96 2.6 5.22 3.5
# vbpc: gate of M2 round to the right edge and up under the bias tracks
rect metal1 3.92 0.355 5.65 0.555
rect metal1 5.43 0.355 5.65 10.52
# vbp: the gate strip of M1 widened, then narrowed past M1's source bar up to the vbp track
rect metal1 0.135 8.45 0.415 9.7
rect metal1 0.135 9.7 0.385 11.34
# vdd plate on Metal1 over the gate of M1, from its source column: the row lines pass over it
rect metal1 0.64 3.92 5.2 9.82

# switch gate pads; the on pad reaches over to its stub beside the off stub
rect metal1 0.895 0.56 1.23 0.955
rect metal1 0.895 0.39 1.59 0.62
via via1 1.44 0.505
rect metal1 1.775 0.56 1.985 0.955
via via1 1.88 0.705

# n-well over the wells of the device cells, which reach past the pitch; n-well tie
rect nwell -0.33 0 6.13 12.36
rect hvnsd 2.8 0.65 3.2 2.0
rect hvnsc 2.92 0.8 3.08 1.85
rect metal1 2.8 0.65 3.2 2.0
via via1 3.0 1.0

# vertical Metal2 stubs across the band of row lines (0.72 to 9.53 um); the array taps them with
# via2. The cascode drain stub, not the on stub, sits beside the x stub: a gate stub beside it
# would couple its full swing into x with no opposite stub to cancel it.
array set stub_x {x 0.56 cascode 1.0 on 1.44 off 1.88 dump 2.32 unit 5.09}
foreach name {x cascode on off dump} {
    set x $stub_x($name)
    rect metal2 [expr {$x - 0.11}] 0.005 [expr {$x + 0.11}] 9.60
}
# the unit drain stub reaches only the bottom line, where a dummy ties it to vdd
rect metal2 4.98 0.005 5.2 1.75
foreach name {x dump unit} {
    via via1 $stub_x($name) 1.6
}
rect metal1 0.85 2.22 1.31 2.47
via via1 1.0 2.35

# vdd: bottom line and top plate on Metal3, three Metal2 tracks, one Metal4 strap; the array
# runs vbpc and vbp between the Metal2 tracks, so each bias track has vdd on both sides
rect metal3 0 0 $pitch_x 0.3
rect metal3 0 9.77 $pitch_x $pitch_y
rect metal2 0 9.81 $pitch_x 10.01
rect metal2 0 10.63 $pitch_x 10.83
rect metal2 0 11.45 $pitch_x 11.83
rect metal4 3.8 0 4.3 $pitch_y
# via1 on M1's source bar, the top of the Metal1 plate
foreach x {0.9 2.9 4.9} {
    via via1 $x 9.91
    via via2 $x 9.91
    via via2 $x 10.73
    via via2 $x 11.64
}
via via3 4.05 0.15
via via3 4.05 11.0
# well tie stub to the bottom line, widened into a vdd shield over M2 and up the vbpc line
rect metal2 2.89 0.005 3.11 1.3
via via2 3.0 0.15
rect metal2 2.89 0.4 4.74 3.3
rect metal2 4.74 1.99 5.76 3.3
rect metal2 5.33 1.99 5.76 9.60

# ports, in the schematic's order, for the cell alone
set index 0
foreach {name layer x1 y1 x2 y2} [list \
    vdd metal3 0 10.0 $pitch_x 11.0 \
    vbp metal1 0.135 8.45 0.415 9.7 \
    vbpc metal1 5.43 6.0 5.65 7.0 \
    on metal2 1.33 4.0 1.55 5.0 \
    off metal2 1.77 4.0 1.99 5.0 \
    x metal2 0.45 4.0 0.67 5.0 \
    dump metal2 2.21 4.0 2.43 5.0] {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr index]
}

# device cells named after the block, saved here; the cell itself one level up
set cells {}
foreach cell [list $source_cell $cascode_cell $switch_cell] {
    cellname rename $cell hc_cell_$cell
    lappend cells hc_cell_$cell
}
foreach cell $cells {
    cellname filepath $cell [pwd]
    writeall force $cell
}
load hc_cell
cellname filepath hc_cell [file normalize ..]
writeall force hc_cell
gds write [file normalize ../hc_cell.gds]
quit -noprompt
