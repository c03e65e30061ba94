# Layout

Nothing is drawn yet. This page holds what the layout of helm-current has to meet, so that the
first drawn block lands with its checks.

## Blocks

hc_amp, hc_omirror_p and hc_omirror_n are drawn, each by a short Magic Tcl script under `layout/`.
The matched devices (M1 with M2, M3 with M4, each mirror diode with its five segments) are placed
common-centroid with a ring of dummies. The unit array, the sink, the bias and the inverters stay
schematic. Each drawn block gets a configuration of kind analog with one row on that block alone,
and its layout key in `signoff/helm_current.toml`, where its estimated wire loads are removed.

## Own measurement of two kit rules

The kit's DRC deck runs inside signoff. The specification also asks for two rules to be measured
by a script of our own, so that a deck that omits or misapplies them cannot pass a drawn block
alone. The script reads the finished GDS of every drawn block with KLayout's Python module and
fails `make test` on any violation, and on a layout that is missing or can't be read.

| Rule | Layer | Condition | Required |
|---|---|---|---|
| LU.b | N+ active outside an n-well | every point of the area | within 20 um of a substrate tie |
| wide-line space | Metal1 | line wider than 0.3 um, parallel run above 1 um | 0.22 um |
| wide-line space | Metal2 to Metal5 | line wider than 0.39 um, parallel run above 1 um | 0.24 um |
| wide-line space | Metal1 to Metal5 | width and parallel run both above 10 um | 0.6 um |
| wide-line space | TopMetal2 | line wider than 5 um, parallel run above 50 um | 5 um |

The script comes with its own cases in `tests/cases/`: an N+ area 25 um from the nearest tie, and
a wide Metal2 line with 0.21 um beside it, each of which must fail, and the same shapes drawn to
the rule, which must pass. Until the first block is drawn the script is not written, and the item
stands in `signoff/pending` as `layout_rule_script`.
