# hc_inv: hv inverter, NMOS 2/0.6 um under PMOS 4/0.5 um

# own folder for the device cells
file mkdir build/layout/hc_inv.work
cd build/layout/hc_inv.work
file delete {*}[glob -nocomplain *.mag]

# device cells, gate contacts facing each other
set nmos_cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 0.6 nf 1 guard 0 \
    topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
set pmos_cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w 4 l 0.5 nf 1 guard 0 \
    topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0]

cellname create hc_inv
load hc_inv
snap internal

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# the PMOS 4.05 um up: its well 0.62 um clear of the NMOS diffusion
set pmos_y 4.05
box 0 0 0 0
getcell $nmos_cell 0 child 0 0 parent 0um 0um
getcell $pmos_cell 0 child 0 0 parent 0um ${pmos_y}um

# a: both gate contacts, out to the left
rect metal1 -0.28 1.045 0.28 2.005
rect metal1 -2.0 1.35 0.28 1.7

# y: both drains, out to the right
rect metal1 0.36 0.45 1.4 0.835
rect metal1 0.31 2.215 1.4 2.6
rect metal1 1.0 0.45 1.4 2.6
rect metal1 1.0 1.35 2.0 1.7

# vss: NMOS source to a substrate tie strip
rect metal1 -0.62 -2.0 -0.36 -1.0
rect hvpsd -2.0 -2.6 2.0 -2.0
rect hvpsc -1.8 -2.38 1.8 -2.22
rect metal1 -2.0 -2.6 2.0 -2.0

# vdd: PMOS source to an n-well tie strip
set tap_y [expr {$pmos_y + 2.8}]
rect metal1 -0.57 [expr {$pmos_y + 2.0}] -0.31 $tap_y
rect hvnsd -2.0 $tap_y 2.0 [expr {$tap_y + 0.6}]
rect hvnsc -1.8 [expr {$tap_y + 0.22}] 1.8 [expr {$tap_y + 0.38}]
rect metal1 -2.0 $tap_y 2.0 [expr {$tap_y + 0.6}]
rect nwell -2.62 [expr {$pmos_y - 2.525}] 2.62 [expr {$tap_y + 1.22}]

# ports, in the schematic's order
set index 0
foreach {name x1 y1 x2 y2} [list \
    vdd -2.0 $tap_y 2.0 [expr {$tap_y + 0.6}] \
    vss -2.0 -2.6 2.0 -2.0 \
    a -2.0 1.35 -1.5 1.7 \
    y 1.5 1.35 2.0 1.7] {
    rect metal1 $x1 $y1 $x2 $y2
    label $name c metal1
    port make [incr index]
}

# device cells here, the block one level up
foreach cell [list $nmos_cell $pmos_cell] {
    cellname filepath $cell [pwd]
    writeall force $cell
}
cd ..
select top cell
save hc_inv
gds write hc_inv
quit -noprompt
