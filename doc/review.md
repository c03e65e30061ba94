# Review findings and the runs that close them

The design review of the plan (doc/design_review.rst) found the faults DR-1 to DR-9 and, in a
second round, R2-1. This page names, for each, the run or test that shows it closed, or says why it
is still open. Every figure is from the schematic (first-cut transistors with estimated wire
loads). "The corner runs" below are `signoff sim signoff/helm_current.toml transfer settle -j 8`,
which ran both benches at tt, ss_cold, ss_hot and ff_hot. "The stage deck" is `python3 -m
helm.gmid --tradeoff --mismatch 30 --checks`, which simulates the netlists of hc_amp, hc_omirror_p
and hc_omirror_n with the code current applied at X as an ideal current (-64, 0 and +63 uA for
codes 0, 64 and 127); its tables are in doc/amplifier.md.

| ID | State | Shown by |
|---|---|---|
| DR-1 | closed | M3 and M4 sit in their own n-wells tied to their sources. The oppoints bench (`signoff sim signoff/helm_current.toml oppoints --corner ss_cold`) lists every current-carrying device of the bias, the array units, the sink, hc_amp and both mirrors in the whole circuit at codes 0, 64 and 127 in the high range. At ss_cold the smallest Vds - Vdsat is 0.142 V (hc_amp M1 at code 0), and M9 has 0.153 V. The stage deck gives the same for both ranges (doc/amplifier.md, "Headroom at ss_cold"). The whole circuit meets function (0.42 %) and settle (218 ns) at ss_cold in the corner runs. |
| DR-2 | closed | M2 and M4 are in one series branch fed by M9 alone, with the level set by an rppd divider at gate_p. A 5 % step of the amplifier's bias current moves X by 15.3 mV at ss_cold and 15.7 mV at ff_hot, 17.7 mV at worst (ss_hot), within 20 mV (stage deck, table "Bias offset"). |
| DR-3 | closed at tt | The transfer bench prints the systematic zero-code output: -0.0044 LSB in both ranges at tt, and -0.030 LSB at worst (ss_hot), in the corner runs. eps_p - eps_n is +0.004 % at Iq at tt (stage deck). In the 30-sample mismatch run at tt (`signoff run`), mean -/+ 3 sigma of the zero-code output is -0.49 to +0.41 LSB in the low range and -0.44 to +0.37 LSB in the high range. |
| DR-4 | closed for the schematic | Iq is tabulated against the zero-code sigma and the settling time in doc/amplifier.md (four values of Iq). At Iq = 33.5 uA the 0 -> 127 step settles in 218 to 277 ns over the four corners (corner runs), against 500 ns. |
| DR-5 | closed at ss_cold | The output mirrors are plain long-channel mirrors, with no cascode. The oppoints bench lists every device with its Vds - Vdsat at codes 0, 64 and 127. The smallest margins are 0.142 V at ss_cold and 0.141 V at tt, against the plan's 0.1 V. At the other two corners the same bench finds less: 0.073 V at ss_hot (hc_amp M3 at code 127) and 0.092 V at ff_hot (the input cascode of hc_sink). Every device is still saturated and every row is met, but the margin is below the plan's, so the item `headroom_corners` is in signoff/pending. |
| DR-6 | open | The model and its bench are not built yet (signoff/pending: model, fault_model, helm_current:spec:model_agreement). |
| DR-7 | open | The linearity bench runs two DC sweeps of 128 codes a sample with continuation, as planned. A sample takes about 4 minutes alone and about 8 minutes with eight side by side, far over the 15 s estimate, because every code step that turns the LSB group off falls back to gmin stepping. The planted fault is aimed at function_tt and took 10 to 18 s. `.ci/run` on a clean clone with an empty HOME took 944 s once (spec check 929 s) and 1287 s on the next commit (spec check 1262 s), with the same benches and samples. The second run is over the 20 minute target, so this finding stays open until the linearity sweep is made faster. |
| DR-8 | closed | ss_hot is a locked corner. The settle bench takes its final values from DC operating points at codes 127 and 0 in the same deck, and the slowest 0 -> 127 step is 277 ns at ss_hot (corner runs). The test `test_window_that_ends_too_early_does_not_pass` in tests/test_measure.py shows that a window that ends before the signal settles gives no time. |
| DR-9 | closed | Every device whose gate swings rail to rail is at the kit's rated length or longer. The list follows. The datasheet, not written yet, must state the 0.3 V overstress at 3.6 V. |
| R2-1 | open, not built yet | No block is drawn. The rule is written into doc/layout.md and the item stands in signoff/pending as layout_rule_script. |

## Devices with rail-to-rail gates (DR-9)

| Cell | Device | Type | W / L (um) | Rated L (um) |
|---|---|---|---|---|
| hc_inv | M1 | sg13_hv_nmos | 2 / 0.6 | 0.6 |
| hc_inv | M2 | sg13_hv_pmos | 4 / 0.5 | 0.5 |
| hc_cell | M3, M4 (steering pair) | sg13_hv_pmos | 1 / 0.5 | 0.5 |
| hc_omirror_p | M13, M14 (range switches) | sg13_hv_pmos | 4 / 0.5, 1 / 0.5 | 0.5 |
| hc_omirror_n | M15, M16 (range switches) | sg13_hv_nmos | 4 / 0.6, 1 / 0.6 | 0.6 |
| hc_bias | M3 (gate at vss) | sg13_hv_pmos | 1 / 0.5 | 0.5 |
