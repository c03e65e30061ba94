# Layout

The amplifier hc_amp and the two output mirrors hc_omirror_p and hc_omirror_n are drawn. The
unit array, the replica, the sink, the bias and the inverters stay schematic, as the
specification allows. Each drawn block is a short Magic Tcl script in `layout/` that places the
kit's device generators (`sg13g2::sg13_hv_nmos`, `sg13_hv_pmos`, `rppd`) finger by finger and
draws every wire by hand. `make layout` runs the three scripts one after another and writes
`build/layout/CELL.mag` and `CELL.gds`. Nothing under `build/` is committed.

![hc_amp](plots/hc_amp_layout.png)

![hc_omirror_p](plots/hc_omirror_p_layout.png)

![hc_omirror_n](plots/hc_omirror_n_layout.png)

The pictures come from `make plots` (layout/plot.py on the GDS of `make layout`).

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

| Cell | Area (um2) | Extracted wiring (fF) |
|---|---|---|
| hc_amp | 2020 | 140 |
| hc_omirror_p | 4576 | 275 |
| hc_omirror_n | 8722 | 574 |

Areas and wiring are from `signoff run signoff/core.toml`.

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
rule, an N+ area inside a well, narrow lines and a short parallel run pass. On the three drawn
blocks the script finds no violation.
