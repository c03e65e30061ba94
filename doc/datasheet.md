# helm-current: 7-bit bipolar current DAC, IHP SG13G2

## Description

helm-current cancels dark current and baseline offset at the summing node of a photodiode readout
channel. A 7-bit offset-binary code sets a current of either sign into the node: code 64 gives
zero, codes above 64 sink current from the node, codes below source it. The range pin selects an
LSB of 1 uA (about -64 to +63 uA) or 5 uA (about -320 to +315 uA). The current is the code
current of a binary array of cascoded PMOS units, less a replica of 64 units, carried into the
summing node by a class-AB current amplifier with output mirrors of gain 1 or 5. The IP has no
trim: every offset figure below is untrimmed. It uses sg13_hv MOS devices only and runs from one
supply of 3.0 to 3.6 V at -40 to 85 C.

- 7-bit code, zero at code 64, both polarities from one output pin
- 1 uA or 5 uA LSB, range ratio 5.000 +- 0.001 over the corners
- DNL 0.13 LSB and endpoint INL 0.11 LSB at worst over 30 mismatch samples (0.21 and 0.14 LSB
  over 299 before the drivers changed)
- settles to 0.5 LSB within 301 ns (0 -> 127) and 448 ns (127 -> 0) at the worst corner, high range
  (run spec; Electrical characteristics below)
- 1.69 mW at 3.3 V, 27 C
- a Verilog-A model (model/helm_current.va) within 0.01 LSB of the transistors at every corner

## Block diagram

```
 iref (10 uA out) ──► hc_bias ──vbp, vbpc──┬──────────────────────────┐
                        │  │               ▼                          ▼
 b6..b0 ──► hc_driver ───► hc_array: 127 cascoded PMOS    replica: 64 units,
                        │  │        units in binary groups,        always on
                        │  │        steered to X or to vss               │ 64 Iu
                        │  │               │ code x Iu                   ▼
                        │  └──ibn──────────┼──────────────────────► hc_sink (1:1 NMOS,
                        │                  ▼                          cascoded)
                        │                  X ◄───────── 64 Iu ───────────┘
                        │                  │
                        └──iba──► hc_amp: class-AB current amplifier
                                    dp │                       │ dn
                         hc_omirror_p: M5 + 5 x M6    hc_omirror_n: M7 + 5 x M8
                                       └──────► iout ◄─────────┘
 rng ──► hc_inv ──► rngb: segments 2 to 5 of both mirrors on (gain 5) or off (gain 1)
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground |
| iref | reference | the IP sources the 10 uA reference out of this pin into the channel's reference sink; the pin sits about 0.96 V below vdd at tt |
| b6 .. b0 | digital input, static | offset-binary code, b6 the MSB; CMOS levels (0 and vdd); no current in DC |
| rng | digital input, static | 0: LSB 1 uA; vdd: LSB 5 uA |
| iout | analog output | current into the pin is positive: I_out = (code - 64) x LSB |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference current out of iref | | 10 | | uA |
| Summing node level (the bench's mid-supply) | | vdd / 2 | | V |
| Output voltage for 0.5 LSB compliance | see the electrical table | | | V |

Gate overstress at 3.6 V: the kit rates the sg13_hv gate oxide for 3.3 V. The bit drivers, the
range inverter, the steering switches of the array, the range switches of the mirrors and the
reference switch of hc_bias take a rail-to-rail gate swing, so at 3.6 V they stand 0.3 V above that
rating. Each of them
is drawn at or above L = 0.6 um (NMOS) and 0.5 um (PMOS) (the device list is in doc/review.md,
DR-9). On each code step the array's steering lines also dip 0.57 to 0.81 V below ground for about
a nanosecond, pushed by their partner lines (waveforms of the coupling bench in run core, ss_cold
to ff_hot; doc/design-notes.md, "The bit drivers in the array"), so a switch's gate then stands
that much further from its n-well. No lifetime figure at 3.6 V was
simulated or measured here.

The figures below were taken in the benches' common environment (benches/environment.inc): the
reference is a 10 uA sink with 50 Mohm and 1 pF across it, so the pin gives 10.05 uA (the sink gives
out below 0.3 V on iref, as a transistor sink would, which only matters while ngspice searches for
an operating point);
each code and range pin is driven through 1 kohm; iout feeds the summing node, an rsil resistor of
100 ohm to the mid-supply in parallel with a 2 pF MIM capacitor.

## Runs behind the figures

| Run | Command | What ran |
|---|---|---|
| spec | `.ci/run` held to two cores on a clean clone of e261610, with the bit drivers making before they break in the drawn array (whole `signoff run signoff/helm_current.toml`) | the whole circuit at tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C), and 30 mismatch samples at tt, with every leaf extracted from its layout (capacitance only) ("extracted leaves"). Figures marked "extracted core" come from the same run on commit d832fa9, with only hc_amp and both mirrors extracted |
| model | the model bench inside spec (helm/model_bench.py), and so inside the same CI run | block runs for the parameters (their leaves extracted), then the Verilog-A model and the extracted leaves over 128 codes in both ranges at the four corners |
| core | `signoff run signoff/core.toml` in the same CI run | each drawn leaf alone, extracted, at the four corners |
| compliance | `make compliance JOBS=3`, before the leaves were drawn | the extracted core at the four corners, output node and supply swept |
| mismatch300 | `make mismatch300 JOBS=8` (records below), before the leaves were drawn | the zero-code output of 300 mismatch samples and the DNL and INL of 300 more runs of the same samples at tt, extracted core |
| oppoints | `signoff sim signoff/helm_current.toml oppoints --schematic` (the commit that added the drawn core) | every current-carrying device at codes 0, 64, 127, both ranges, four corners, schematic |
| crossings | `make crossings` (doc/crossings.md) | transfer and settle at eight crossings beyond the locked corners, extracted core |

## Electrical characteristics

Min and max are over the four locked corners; typ is tt. Where a figure is set at tt alone, it
says so. LSB is 1 uA (low range) or 5 uA (high range); span is 127 LSB.

| Parameter | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| Endpoint LSB, low range | (I(127) - I(0)) / 127 | 1.0038 | 1.0052 | 1.0067 uA | | spec, transfer, extracted leaves |
| Endpoint LSB, high range | (I(127) - I(0)) / 127 | 5.0181 | 5.0254 | 5.0326 uA | | spec, transfer, extracted leaves |
| Output error at codes 0, 64, 127 | both ranges, of 64 LSB | 0.43 | 0.56 | 0.70 % | 3 % at tt, 6 % at every corner | spec, transfer, extracted leaves |
| Range ratio | high span over low span, codes 0 to 127 | 4.9991 | 4.9993 | 4.9993 | 4.85 to 5.15 | spec, transfer, extracted leaves |
| Halves agreement, low range | positive over negative half endpoint gain, less one | -0.082 | -0.079 | -0.069 % | +-1 % | spec, transfer, extracted leaves |
| Halves agreement, high range | same | -0.079 | -0.075 | -0.063 % | +-1 % | spec, transfer, extracted leaves |
| Zero-code output, nominal | code 64, both ranges, no mismatch | -0.025 | +0.001 | +0.002 LSB | | spec, transfer, extracted leaves |
| Zero-code output, low range | code 64, mean -/+ 3 sigma of 30 samples, tt | -0.280 | | +0.317 LSB | +-1 LSB (stretch +-0.5) | spec, linearity, extracted leaves |
| Zero-code output, high range | same | -0.259 | | +0.303 LSB | +-1 LSB (stretch +-0.5) | spec, linearity, extracted leaves |
| Zero-code output, low range, 300 samples | code 64, tt; mean 0.019, sigma 0.158 LSB | -0.455 (mean - 3 sigma) | | +0.493 (mean + 3 sigma) LSB | (stretch +-0.5) | mismatch300, extracted core |
| Zero-code output, high range, 300 samples | code 64, tt; mean 0.011, sigma 0.132 LSB | -0.384 | | +0.405 LSB | (stretch +-0.5) | mismatch300, extracted core |
| DNL, worst of all codes, 299 samples | each range, tt | 0.011 | 0.063 (mean) | 0.205 LSB | 0.5 LSB | mismatch300, extracted core |
| Endpoint INL, worst of all codes, 299 samples | low range, tt | 0.027 | 0.067 (mean) | 0.137 LSB | 1 LSB (stretch 0.5) | mismatch300, extracted core |
| DNL, worst of all codes | 30 samples at tt, each range | 0.016 | 0.063 (median) | 0.129 LSB | 0.5 LSB | spec, linearity, extracted leaves |
| Endpoint INL, worst of all codes, low range | 30 samples at tt | 0.033 | 0.068 (median) | 0.104 LSB | 1 LSB (stretch 0.5) | spec, linearity, extracted leaves |
| Endpoint INL, high range | 30 samples at tt | 0.030 | 0.070 (median) | 0.111 LSB | | spec, linearity, extracted leaves |
| Settling, 0 -> 127 | high range, to 0.5 LSB | 238 | 255 | 301 ns | 500 ns | spec, settle, extracted leaves |
| Settling, 127 -> 0 | high range, to 0.5 LSB | 386 | 391 | 448 ns | 500 ns (the project's own stretch row) | spec, settle, extracted leaves |
| Supply power | code 64, high range, tt, 3.3 V, 27 C | | 1.69 | | 2.6 mW | spec, power, extracted leaves |
| Amplifier input resistance at X | code 64, tt, both ranges | | 1706 | | 2000 ohm | spec, amp_ri, extracted leaves |
| Output coefficient, code 0 | slope of I_out against V(iout) at vmid +- 0.1 V, both ranges | 0.213 | 0.229 | 0.243 % of span / V | | compliance, extracted core |
| Output coefficient, code 64 | same | 0.181 | 0.199 | 0.218 % of span / V | | compliance, extracted core |
| Output coefficient, code 127 | same | 0.206 | 0.234 | 0.271 % of span / V | | compliance, extracted core |
| Supply coefficient, code 0 | (I(3.6 V) - I(3.0 V)) / 0.6 V, summing node held at the corner's vmid (1.65 V at tt) while vdd moves | -0.298 | -0.270 (low), -0.273 (high) | -0.252 % of span / V | | compliance, extracted core |
| Supply coefficient, code 64 | same | -0.083 | -0.075 | -0.070 % of span / V | | compliance, extracted core |
| Supply coefficient, code 127 | same | 0.075 | 0.076 | 0.078 % of span / V | | compliance, extracted core |
| Output voltage range, low end | current at codes 0, 64, 127 within 0.5 LSB of its value at vmid, both ranges | 0.571 | 0.612 | 0.652 V | | compliance, extracted core |
| Output voltage range, high end | same | 2.408 | 2.684 | 2.888 V | | compliance, extracted core |
| Model against transistors | worst code, both ranges | 0.0088 | 0.0091 | 0.0094 LSB | 0.3 LSB | model, Verilog-A model and extracted leaves |
| Smallest Vds - Vdsat | every current-carrying device, codes 0, 64, 127, both ranges | 0.108 | 0.171 | | 0.1 V (the design's budget, not a row) | oppoints, schematic |

The output coefficient is small but not zero at code 64: the two output mirrors each carry the
amplifier's quiescent current, and their output conductances add. At the bench's summing node,
which moves at most 100 ohm x 320 uA = 32 mV, it moves the output by at most 0.01 LSB. The
output voltage range is set by code 127 at its low end and by code 0 at its high end; at every
corner it is narrower than 0.5 V to vdd - 0.5 V (at tt 0.61 to 2.68 V), and it is meant for a
summing node held near mid-supply. The output current scales with the reference pin current.

Every row of the specification also holds at the eight crossings of doc/crossings.md. There the
smallest Vds - Vdsat falls to 0.034 V (hc_amp M3 at code 127, sf_hot), below the design's 0.1 V
budget, with M3 still in saturation; that case stands open in signoff/pending.

## Records too long for CI

- `make mismatch300` (run with JOBS=8 on commit 469e01f's circuit, 117 minutes on 8 cores) runs
  the zero bench over 300 samples, then the linearity bench over 300 samples, then
  `python3 -m helm.records` on both run folders for mean, sigma and abs(mean) + 3 sigma. Its record
  (build/records/mismatch300_summary.txt), in LSB:

  | Figure | Samples | Mean | Sigma | abs(mean) + 3 sigma | Least | Greatest | Limit |
  |---|---|---|---|---|---|---|---|
  | Zero-code, low range (zero bench) | 300 | 0.0189 | 0.1579 | 0.4927 | -0.4728 (88) | 0.5497 (291) | +-1 (stretch +-0.5) |
  | Zero-code, high range (zero bench) | 300 | 0.0106 | 0.1316 | 0.4054 | -0.4320 (43) | 0.3435 (297) | +-1 (stretch +-0.5) |
  | Worst DNL, low range | 299 | 0.0627 | 0.0306 | 0.1545 | 0.0106 (220) | 0.2050 (50) | 0.5 every sample |
  | Worst DNL, high range | 299 | 0.0627 | 0.0306 | 0.1545 | 0.0106 (220) | 0.2050 (50) | 0.5 every sample |
  | Worst endpoint INL, low range | 299 | 0.0667 | 0.0204 | 0.1279 | 0.0267 (287) | 0.1372 (49) | 1 every sample (stretch 0.5) |
  | Worst endpoint INL, high range | 299 | 0.0670 | 0.0196 | 0.1259 | 0.0280 (233) | 0.1379 (50) | |

  Failures, written down as found: the linearity sweep of sample 148 stopped in the low range at
  code 45 ("timestep too small, trouble with node iref" after gmin and source stepping failed), so
  DNL and INL have 299 samples; signoff sim therefore printed no row statistics for the linearity
  bench, only the failed run. The zero bench solved sample 148 (the operating point at code 64 is
  not a sweep). Sample 291's zero-code output in the low range, +0.550 LSB, lies outside the
  stretch bound of +-0.5 LSB, while mean + 3 sigma (0.493 LSB) lies inside it. Every DNL and INL
  of the 299 samples meets its limit and its stretch bound. Samples 1 to 30 give the spec run's
  figures exactly.
  In sample 209 one point of the sweep was solved only by ngspice's transient operating point;
  the record above counts it. The linearity post script now refuses such a sweep
  (doc/design-notes.md), so a rerun of the target would list sample 209 as failed as well.
  Both samples were later rebuilt as they ran and solved another way, a fresh operating point at
  each code: sample 148 gives worst DNL 0.068 LSB in both ranges, INL (low) 0.080 LSB and
  zero-code +0.183 and +0.137 LSB; sample 209 gives 0.036, 0.046 and +0.017 and -0.075 LSB. The
  cause was the bench's ideal reference sink, which dragged iref far below ground whenever an
  operating point was lost; with a sink that gives out below 0.3 V both sweeps run to the end
  with the same curves (doc/design-notes.md). This record was taken before the leaves were drawn.
- `make crossings` is recorded in doc/crossings.md.
- `make compliance` took 25 minutes at the four corners with three runs side by side, most of it
  ss_cold.

## The Verilog-A model

model/helm_current.va, compiled by OpenVAF (`make model`), has the IP's pins in the same order and

    bit_K  = 0.5 (1 + tanh((V(bK) - V(vdd) / 2) / v_smooth))        code = sum of bit_K 2^K
    i_ref  = g_iref (V(vdd, iref) - v_iref)                         current out of iref
    I_out  = gain(range, half) x (code - 64) x i_unit x i_ref / i_ref_nom + i_zero(range)
             + g_out(range) x (V(iout) - v_out_ref)

with the range pin decoded like a bit and `half` the side of code 64. It uses continuous-time
constructs only; the pins draw no current but the reference and the output. The model bench
(helm/model_bench.py) takes every parameter from block runs at the corner, none of which holds the
generated array or its replica:

| Parameter | Block run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| i_unit (uA) | unit: one hc_cell fed by hc_bias, 10 uA into the reference pin | 1.00001 | 1.00000 | 1.00001 | 1.00002 |
| gain_low_pos / gain_low_neg | amp: hc_bias, hc_amp, both mirrors, +63 and -64 units into X, output at vmid | 1.00019 / 1.00093 | 0.99951 / 1.00028 | 0.99950 / 1.00014 | 1.00080 / 1.00156 |
| gain_high_pos / gain_high_neg | amp | 5.00093 / 5.00464 | 4.99757 / 5.00141 | 4.99748 / 5.00072 | 5.00399 / 5.00781 |
| i_zero_low (LSB) | amp at zero input, plus the sink's error for 64 bench units (sink) times the gain of its half | +0.0013 | -0.0051 | -0.0248 | +0.0022 |
| i_zero_high (LSB) | same | +0.0013 | -0.0051 | -0.0248 | +0.0022 |
| g_out_low / g_out_high (nS) | amp, output moved 0.1 V at the two end inputs | 293 / 1464 | 324 / 1620 | 297 / 1485 | 265 / 1326 |
| v_iref (V), g_iref (uS) | unit, reference at 10 and 11 uA | 0.795, 59.8 | 0.903, 64.8 | 0.786, 50.3 | 0.684, 55.4 |

The model's output conductance agrees with the compliance run's output coefficient at codes 0 and
127: at tt 0.229 and 0.234 % of span per V are 291 and 298 nS in the low range, against the
model's 293 nS. The planted fault replica_one_short (tests/faults/replica_one_short.patch) makes
the replica one unit short; every code then moves by one LSB, which a model fitted to the whole
curve would take into its offset. The model bench's parameters do not see it, and model_agreement
fails at 1.012 to 1.016 LSB at the four corners (the faults check of the spec run, and again in
the CI run).

## Typical curves

All from the runs named under each picture; tt unless the picture says otherwise. `make plots`
draws them again from the runs' own output files (helm/plots.py).

![Transfer, low range](plots/transfer_low.png)

![Transfer, high range](plots/transfer_high.png)

Output current against code at tt, transistors and model, with the model's error in LSB (run
model).

![DNL and INL](plots/dnl_inl.png)

DNL and endpoint INL of the 30 mismatch samples at tt (run spec).

![Zero-code histogram](plots/zero_hist.png)

Zero-code output of the 300 mismatch samples at tt (run mismatch300, zero bench).

![Settling](plots/settle.png)

Both settling steps in the high range at the four corners (run spec).

![Output current against output voltage](plots/iout_vout.png)

Output current at codes 0, 64 and 127 against the output voltage, at tt (run compliance).

## Layout

Every leaf is drawn by a short Magic Tcl script (layout/, doc/layout.md): the array from the same
placement table as its netlist, with every group's centroid at the centre and a ring of dummy
units and a row of seven bit drivers (hc_driver); the sink, the bias and both output mirrors
common-centroid with dummies. Areas from run core: hc_array 23689 um2 (its driver row 2,100 um2),
hc_sink 13669 um2, hc_omirror_n 8722 um2, hc_bias 6073 um2, hc_omirror_p 4576 um2, hc_amp 2020
um2, hc_inv 57 um2; about 58,800 um2 of leaves before the macro's wiring.

![hc_array](plots/hc_array_layout.png)

![hc_sink](plots/hc_sink_layout.png)

![hc_bias](plots/hc_bias_layout.png)

![hc_amp](plots/hc_amp_layout.png)

![hc_omirror_p](plots/hc_omirror_p_layout.png)

![hc_omirror_n](plots/hc_omirror_n_layout.png)

## Open items

- On a 0 -> 127 step the replica bus rep moves 3.11 to 3.45 mV for a few nanoseconds (2.79 to
  3.11 mV on 127 -> 0), against the design's 1 mV, and the bias line vbp 1.12 to 1.31 mV (0.97 to
  1.14 mV) (run core; signoff/pending: core:spec:array_rep_kick, core:spec:array_vbp_kick). The bit
  drivers now turn each unit's new switch on 0.47 to 0.88 ns before the old one turns off, at
  every corner and on both edges, so for that time both switches of a unit conduct and both lines
  of a pair are low together; half of a line's wiring is to its partner, and the pair's
  common-mode dip couples into rep and vbp. What is left is in the layout: a shield between the
  lines of a pair and rep's stubs shielded where they cross the steering band. The code current
  500 ns after either step is within 0.016 to 0.021 LSB of its final value.
- At three crossings the smallest Vds - Vdsat is below the design's 0.1 V budget
  (signoff/pending: headroom_crossings). The crossings were not rerun on the drawn leaves.
- A DC sweep of the whole circuit falls back to gmin stepping at a fifth of its codes at tt and at
  every code at ss_cold, so the linearity and model benches take their curves from a transient
  staircase whose settled holds agree with the sweep within 2e-5 LSB; a sample still takes about
  75 s a range against the design's aim of 20 s (signoff/pending: sweep_time). This is a cost of
  simulation, not a property of the circuit.
- Samples 148 and 209 of the 300-sample record were solved by other means and work; the cause of
  their failed sweeps was the bench's reference source, now mended (doc/design-notes.md).
