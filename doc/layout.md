# Layout

Every leaf of helm-current is drawn: the unit array with its replica and bit drivers (hc_array,
with its unit cell hc_cell), the sink, the bias, the range inverter, the amplifier, both output
mirrors and the make-before-break bit driver hc_driver, seven of which stand in the array's driver
row. Each is a
short Magic Tcl script in `layout/` that places the kit's device generators
(`sg13g2::sg13_hv_nmos`, `sg13_hv_pmos`, `rppd`) finger by finger and draws every wire by hand.
`make layout` runs the scripts and writes `build/layout/CELL.mag` and `CELL.gds`; the scripts of
the later cells keep their generated device cells in `build/layout/CELL.work`, so that no two
scripts overwrite each other's. Nothing under `build/` is committed.

| Cell | Area (um2) | Extracted wiring (fF) | Script |
|---|---|---|---|
| hc_array | 23689 | 15327 | layout/hc_array.tcl (reads spice/hc_array_placement.txt) |
| hc_cell | 80 | 25 | layout/hc_cell.tcl |
| hc_sink | 13669 | 814 | layout/hc_sink.tcl |
| hc_bias | 6073 | 793 | layout/hc_bias.tcl |
| hc_inv | 57 | 2 | layout/hc_inv.tcl |
| hc_driver | 308 | 39 | layout/hc_driver.tcl |
| hc_amp | 2020 | 140 | layout/hc_amp.tcl |
| hc_omirror_p | 4576 | 275 | layout/hc_omirror_p.tcl |
| hc_omirror_n | 8722 | 574 | layout/hc_omirror_n.tcl |

Areas and wiring are from `signoff run signoff/core.toml` on the commit that drew every leaf
(hc_driver's and hc_array's on the commit that drew the driver's 16/12 um line inverters). The leaves, with
hc_cell and hc_driver inside the array, add up to about 58,800 um2, against the plan's 42,000: the
array is 23,700 um2 against about 15,000, because every grid row carries 22 row lines and two bias
tracks between vdd tracks and the driver row takes 2,100 um2 of it, and the sink is 13,700 um2
against about 10,000. The pictures come from `make plots` (layout/plot.py on the GDS of `make layout`).

![hc_array](plots/hc_array_layout.png)

![hc_cell](plots/hc_cell_layout.png)

![hc_sink](plots/hc_sink_layout.png)

![hc_bias](plots/hc_bias_layout.png)

![hc_inv](plots/hc_inv_layout.png)

![hc_driver](plots/hc_driver_layout.png)

![hc_amp](plots/hc_amp_layout.png)

![hc_omirror_p](plots/hc_omirror_p_layout.png)

![hc_omirror_n](plots/hc_omirror_n_layout.png)

## hc_array and hc_cell

One placement table, spice/hc_array_placement.txt, gives each grid position its group (b0 to b6,
the replica rep, or a dummy) and, in its `steer` lines, the two steering lines that each code
group's switches take. spice/gen_array.py types the array's netlist from it and
layout/hc_array.tcl draws the array from it, so the netlist, the drawing and the placement row read
the same file. spice/place_array.py wrote the table once and is kept beside it.

The grid is 17 columns by 15 rows on a pitch of 5.8 um by 12.04 um. The outer ring is 60 dummy
units, and four more sit at the corners inside it. b0 is the centre unit. Every other position is
paired with its mirror image through the centre and both go to the same group, so every group's
centroid is the array's centre. The pairs were dealt out from the centre outwards, each to the
group furthest behind its share, so b6 and the replica alternate over the whole array and every
group spreads over every radius. Under any 1 % linear gradient the zero-code output and the
endpoint INL are therefore zero (the placement rows of core.toml compute them from the table).

The unit cell places M1 (4.8/6 um) turned along the cell, with its gate contact up the left edge,
the cascode and the two switches below it, and five vertical Metal2 stubs (x, cascode drain, on,
off, dump) across the band of row lines. The array taps each stub to its line with one via, so a
unit's group is only a matter of which vias are drawn. A dummy has every stub on vdd and its gate
pads on the vdd tracks; its devices are shorted and LVS drops them.

| Band | Lines, bottom to top |
|---|---|
| row lines (Metal3) | vss, rep, vss, x, vss, rep, vss, vss, then b6_off, b6_on, b5_off, b5_on ... b0_off, b0_on |
| bias tracks (Metal2, under a Metal3 vdd plate) | vdd, vbpc, vdd, vbp, vdd |

x sits between two rep lines with vss lines between all three, and each bit's two lines run side by
side. Every steering line crosses the gate strip of every M1, and both lines of a pair cross the
same strips, so their opposite swings cancel there. vdd reaches the units as a mesh: a Metal3 plate
over each row, a bottom line in each row, a Metal4 strap in every column and Metal4 buses down both
sides. The seven bit drivers (hc_driver, 14.0 um wide) stand side by side in one row under the
grid, b6 at the left, their n-wells and tie strips abutting. Each line rises from its driver's top
edge on Metal2 to its own Metal3 track above the row and runs on it to its Metal4 bus down the left
side; the bit pins leave the drivers' bottom edge on Metal2. The drivers' vdd and vss strips are
carried past the row on Metal1 and joined there to Metal3 lines that reach the side buses, so no
via lands inside a driver.

An rc extraction of the array (`make array_ir`: layout/array_ir_rc.toml and helm/array_ir.py) runs
the array at code 64 fed by hc_bias, finds each unit's own piece of vdd, and averages the drop per
group. At tt the units sit 270 to 277 uV below the vdd pin, and the b6 group's mean vdd is 0.22 uV
above the replica's, against the plan's 30 uV. The zero-code output of the array (I(x) - I(rep))
is 1.3e-4 LSB with wire resistance and 4e-8 LSB with capacitance only. The other three corners
were not run.

## hc_sink

The mirror pair M1 and M2 (16 fingers each of 8/16 um) fills four rows of eight fingers between
dummy fingers, ordered A B A B | B A B A and B A B A | A B A B, each row mirrored about its middle
with drains outward; the rows face each other in pairs across substrate-tie strips, to which every
source runs by the same stub. Gates reach the `in` bus by equal stubs, and the drains run on
Metal3 buses joined at both ends. The cascodes M3 and M4 (four fingers each of 10/1 um) stand
beside the array in two mirrored rows, dummy A B B A dummy and dummy B A A B dummy, with M5 beside
them. hc_sink has no device on vdd, so vdd is a labelled Metal1 strip.

## hc_bias

The 32 units of 4.8/6 um (ten reference units M1, ten each for the copies M4 and M6, two for M8)
sit in two rows of sixteen in one vdd n-well, with a dummy at each end of each row. The upper row
is B A C A C B C D A B A B C B C A and the lower row the same reversed, so the array is its own
image turned through 180 degrees and every device has its centroid at the centre. Each unit has its
cascode beside it, as in the unit cell, and each reference unit its switch M3. Buses join the
drains of each device's units, since the schematic's m=10 shares that node. vbp is a Metal1 plate
between the two rows, doubled on Metal2 and run on Metal3 and Metal4 with vdd on both sides. The
cascode and switch rows have no end dummies, and the copies have no dummy switches.

## hc_inv

The NMOS (2/0.6 um) sits under the PMOS (4/0.5 um) with their gate contacts facing, each with its
tie strip. It is the range inverter; the array's bit drivers are hc_driver. Its bench still drives
the drawn b6 line (4.7 to 9.2 ns, no row reads it), the load for which hc_driver was sized.

## hc_driver

14.0 x 22.02 um, so that seven fit side by side under the array's 98.6 um. From the bottom: the vss
strip (Metal1, full width, y 0 to 0.6 um, its substrate tie 0.27 um inside the cell's edges), the
inverters' NMOS (M9, 2 um, at the outer edge, and the line NMOS M11 in four fingers of 3 um), the
NOR NMOS (M6 and M5 about their shared drain, the tie M7), the n-well from y = 7.3 um to the top
across the full width, the NOR PMOS (M4 and M3), the inverters' PMOS (M8, and the line PMOS M10 in
four fingers of 4 um) and the vdd strip (Metal1, full width, y 20.8 to 22.02 um, its n-well tie
0.62 um inside the well). The off half is the on half mirrored about x = 7 um; M1 over M2 stand on
that axis. Each NOR's PMOS pair sits over its NMOS pair on the same poly gates, which cross the
well edge, so the channel between them holds only the NOR's output, its series node and its bit
input on Metal1, and the two fed-back lines on Metal2. The line inverters reach in towards the
axis, so the NOR rows' sources go to the rails along one Metal1 line under the NOR NMOS (to M2's
source, vss) and one over the NOR PMOS (to M1's source, vdd); M11's gate bar runs over M9 to the
on_m line at the cell's side edge. The line NMOS fingers are 3 um tall rather than 2 so that the
row keeps its length within the half. Pins: b on Metal2 (0.22 um wide, centred at x = 6.0 um) from
the bottom edge, on and off on Metal2 (0.22 um, centred at x = 3.13 and 10.87 um) from the top
edge, vdd and vss the strips. The cell draws no Metal3 or Metal4, so the array's tracks and buses
may run over it. The fingers of M10, M11, M19 and M20 are merged by LVS at the schematic's total
widths.

The line inverters were first 12/4 um, then 16/8 um and are now 16/12 um, each a redrawing of the
same cell outline, against the coupling between the two lines of a pair in the array
(doc/design-notes.md, "The driver sized against its partner, in the array"). `signoff run
signoff/core.toml` on the commit that drew 16/12 um: no DRC violation, 20 devices and 5 ports
matched, 38.5 fF of wiring, and on the extracted cell into the drawn b6 load with its partner
coupling:

| Corner | inv_edge (ns) | driver_mbb (ns) | array_mbb, in the drawn array (ns) |
|---|---|---|---|
| tt | 1.53 | 0.701 | 0.534 |
| ss_cold | 1.91 | 0.878 | 0.628 |
| ss_hot | 2.43 | 1.232 | 0.877 |
| ff_hot | 1.24 | 0.575 | 0.465 |

In the array the lines of a pair now cross at 0.17 to 0.64 V, below the 0.73 to 0.81 V at which a
switch carries the unit current, and the worst edge is b0's on the 127 -> 0 step at every corner.

## hc_amp

| Row | Order | Finger | Matching |
|---|---|---|---|
| NMOS | dummy, M1, M2, M2, M1, dummy | 6 um x 1 um | M1 with M2, common-centroid |
| PMOS | dummy, M3, M4, M4, M3, dummy | 22.35 um x 1 um | M3 with M4, common-centroid |
| bias | M9, M12, M9 in one vdd well; M10 and M11 side by side | 21.85 um, 13 um; 4 um x 4 um | M9 around M12 |
| divider | R2 (13.85 um) and R1 (six segments of 22.34 um) | rppd 0.5 um wide | |

Each PMOS finger of the matched row sits in its own n-well, so the row holds four wells: the two M3
wells are tied to `in` and the two M4 wells to `mid`, as the schematic asks. The dummies of the
NMOS row have gate, source and drain on vss; those of the PMOS row on vdd in a vdd well. Every finger
carries the generator's own tie ring. R1 is split into six straight series segments, which LVS
merges. A split sized for equal resistance (22.27 um a segment, making up for the ten extra contact
ends) left the total length 1.02 % short of the schematic's 135 um and failed LVS, so the segments
are 22.34 um and R1 comes out 0.3 % high. X moves by -0.4 mV at tt for it (amp_block, extracted
against schematic). Magic writes the rppd resistors without the EXTBlock layer (111/0), so the
script writes a small cell of EXTBlock boxes and reads it back with `gds readonly true`.

Area 2020 um2. Ports are labelled on Metal3.

## hc_omirror_p and hc_omirror_n

Each mirror splits its diode and its five segments into four fingers (24 fingers) in two rows of
twelve, with a dummy finger at each end of each row. A is the diode, B segment 1 and C to F
segments 2 to 5.

| Cell | Upper row | Lower row | Finger (W x L) |
|---|---|---|---|
| hc_omirror_p | C D A B E F F E B A D C | F E B A D C C D A B E F | 15 x 3 um, all six devices |
| hc_omirror_n | A B C D E F F E D C B A | F E D C B A A B C D E F | diode 15.00 x 10 um, segments 14.97 x 10 um |

Each device has one finger in each half of each row, mirrored about the centre, so every device has
the same centroid and the same spread. The NMOS segment fingers are drawn 0.2 % narrower than the
diode's, as in the schematic, because LVS compares sizes only within 1 % and would pass a lost trim.
The block row `trim_n` of signoff/core.toml measures the drawn ratio directly and fails it (the
planted fault `lost_segment_trim`).

In hc_omirror_p the whole array sits in one n-well at vdd with an n-tap ring and a p-tap ring
outside it; gates reach two Metal2 buses (dp and segment_gate) in the channel between the rows by
equal stubs. In hc_omirror_n the sources run to a substrate-tie strip between the rows, which with
the tie ring round the array keeps every part of every N+ area within 14 um of a tie; drains and
gates run out on equal Metal2 verticals to Metal3 buses. The range switches sit at the right end of
each array. hc_omirror_n has no device on vdd, so vdd is a labelled Metal1 strip.


## Checks

`signoff run signoff/core.toml` runs the kit's DRC deck, LVS (Magic and Netgen), the
capacitance-only extraction, and one row set on each block alone at the four locked corners:

| Row | Block | Figure | Limit | Why |
|---|---|---|---|---|
| amp_x_shift | hc_amp | shift of X for a 5 % step of iba | 20 mV | no bias source pushed towards triode when the bias currents mismatch |
| eps_p | hc_omirror_p | segments against diode at Iq, out at vdd/2 | 0.044 to 0.408 % | schematic spread widened by 0.1 %: the zero-code budget allows Iq x abs(eps_p - eps_n) of 0.1 LSB |
| trim_p | hc_omirror_p | the same with both drains at the diode's level | -0.1 to 0.1 % | drawn width ratio 1 : 1 |
| eps_n | hc_omirror_n | segments against diode at Iq, out at vdd/2 | 0.05 to 0.39 % | as eps_p |
| trim_n | hc_omirror_n | the same with both drains at the diode's level | -0.3 to -0.1 % | the drawn 0.2 % trim |
| sink_ratio | hc_sink | out against in at 64 uA, out at 0.42 vdd | -0.1 to 0.1 % | the plan's systematic budget for the sink |
| bias_ibn, bias_iba | hc_bias | each copy against 10 uA, into its next stage's level | -1 to 1 % | the plan's 10:1 ratio error |
| bias_unit | hc_bias | one unit (as hc_cell) on vbp and vbpc against 1 uA, into 0.42 vdd | -1 to 1 % | as above |
| inv_edge | hc_driver | slower 10-90 % edge of either line of the array's bit driver, either direction, into the drawn b6 line (1.1 pF and 64 gates) | 5 ns | the plan's edge budget |
| driver_mbb | hc_driver | make before break, the shorter of the two edges of b, at the switch's conduction level | 0 ns | no unit cut off while a bit changes |
| array_step | hc_array | full-scale step against 127 units taken from the replica | -0.2 to 0.2 % | a lost or extra unit is 0.79 % |
| placement_centroid | hc_array | farthest group centroid from the centre, from the table | 0.5 pitch | the plan's placement rule |
| placement_gradient_zero, placement_gradient_inl | hc_array | zero-code and worst INL under a 1 % linear gradient, worst direction | 0.05 LSB each | the plan's placement rule |
| array_vbp_kick, array_rep_kick | hc_array | largest move of vbp and of rep after a 0 -> 127 or a 127 -> 0 step, the worse of the two, with hc_bias and hc_sink | 1 mV each | R5-2 of the design review |

The placement bench (helm/placement.py) computes its figures from the table, and first checks that
the extracted array holds the table's units: as many in each group, and each code group's switches
to x on the line that the table names. A table that the drawing does not follow fails the bench.

Figures of `signoff run signoff/core.toml` in the 2-core CI run of e68d3ab (hc_driver in the
array), over the four corners: sink_ratio +0.003 to +0.009 %; bias_ibn, bias_iba and bias_unit
+0.39 to +0.55 % (all of it the current that the reference's 50 Mohm takes; the three outputs agree
within 0.002 %); array_step -4e-5 % at worst; the placement rows 0; inv_edge 2.08 to 3.44 ns and
driver_mbb 0.086 to 0.657 ns on the extracted hc_driver with each line loaded to ground (with the
partner coupling that the bench has since, 3.47 to 5.78 ns and -0.56 to +0.89 ns, both pending;
doc/design-notes.md). The coupling bench steps 0 -> 127 and
127 -> 0, and its rows read the worse step: vbp moves 0.91 to 1.07 mV, so array_vbp_kick misses at
tt and ff_hot, and rep 2.66 to 2.96 mV; both stand in signoff/pending (doc/design-notes.md, "The
bit drivers in the array"). The bench also prints vbpc's kick, 9 to 15 mV (53 to 128 mV on the
127 -> 0 step with the first hc_inv pairs, which broke before they made), and the code current 500
ns after the step, within 0.019 to 0.021 LSB of its DC value.

The eps rows alone cannot hold the NMOS trim at every corner: eps_n of the drawn mirror runs from
0.10 % (ss_hot) to 0.33 % (ff_hot), more than the 0.2 % that the trim is worth, so a lost trim lands
inside any single window at the ss corners. With both drains at the diode's level the drain-induced
gain drops out and the figure is the drawn ratio: -0.204 % at all four corners, and about 0 % with
the trim lost.

## Own measurement of two kit rules

`layout/rules.py` (KLayout's Python module) measures two rules with the specification's figures on
the GDS of every drawn block, besides the kit's deck. `make rules`, part of `make test`, fails on a
violation and on a layout that is missing or unreadable.

| Rule | Layer | Condition | Required |
|---|---|---|---|
| LU.b | N+ active outside an n-well | every part of the area | within 20 um of a substrate tie |
| wide-line space | Metal1 | line wider than 0.3 um, parallel run above 1 um | 0.22 um |
| wide-line space | Metal2 to Metal5 | line wider than 0.39 um, parallel run above 1 um | 0.24 um |
| wide-line space | Metal1 to Metal5 | width and parallel run both above 10 um | 0.6 um |
| wide-line space | TopMetal2 | line wider than 5 um, parallel run above 50 um | 5 um |

The kit's LU.b flags an N+ area only when no part of it is within reach of a tie. The script grows
the ties by 20 um in steps of 0.5 um that cut every corner (so the reach stays inside the true
circle) and reports every part of an N+ area left outside. An N+ area is active not covered by pSD
or nSD:block and outside NWell; a tie is active with pSD outside NWell. A wide line is the part of a
shape that survives shrinking and growing by half the width limit, and a space is counted against
it when one of its two edges lies on such a part.

Its cases (tests/cases/layout_cases.py, run by tests/test_rules.py) hold an N+ area 25 um from the
nearest tie and a 30 um strip that starts 1 um from one, a wide Metal2 line with a 0.3 um line
0.21 um beside it, and 11 um Metal1 blocks 0.5 um apart; each fails. The same shapes drawn to the
rule, an N+ area inside a well, narrow lines and a short parallel run pass. On all nine drawn
cells (`make rules`) the script finds no violation.
