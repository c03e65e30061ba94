# Crossings

The locked corners are tt, ss_cold, ss_hot and ff_hot. Before they count as closed, the shortest
benches ran once at the other crossings that the specification's ranges allow. The corners are in
`crossings/corners.toml`, and the configurations `crossings/helm_current.toml` and
`crossings/core.toml` add them to signoff/helm_current.toml and signoff/core.toml. They live
outside signoff/, so CI does not run them.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 V | -40 C | wcs |
| ff_hot_3v0 | ff | 3.0 V | 85 C | bcs |
| sf_cold, sf_hot | sf | 3.0 V | -40 C, 85 C | typical |
| fs_cold, fs_hot | fs | 3.0 V | -40 C, 85 C | typical |
| ss_hot_bcs | ss | 3.0 V | 85 C | bcs, against the transistors |
| ff_hot_wcs | ff | 3.6 V | 85 C | wcs, against the transistors |

The run is `make crossings JOBS=4` on commit "Crossings configurations and make target" with the
drawn core extracted (capacitance only). It took 10.7 minutes while `signoff run
signoff/helm_current.toml` shared the machine. It runs transfer and settle on the whole circuit,
oppoints on the schematic (its device names are the schematic's), and the three block benches on
the extracted core. Every figure below comes from that run.

## Whole circuit

| Corner | func_err_pct | span_ratio | halves_low_pct | halves_high_pct | settle_ns | settle_down_ns | smallest Vds - Vdsat (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.559 | 4.9993 | -0.079 | -0.075 | 242.9 | 396.1 | 0.171 |
| ss_cold | 0.425 | 4.9993 | -0.081 | -0.079 | 226.1 | 391.9 | 0.109 |
| ss_hot | 0.455 | 4.9991 | -0.068 | -0.063 | 287.6 | 453.8 | 0.108 |
| ff_hot | 0.702 | 4.9993 | -0.081 | -0.076 | 264.5 | 419.2 | 0.129 |
| ss_cold_3v6 | 0.603 | 4.9994 | -0.085 | -0.081 | 213.2 | 364.9 | 0.149 |
| ff_hot_3v0 | 0.515 | 4.9993 | -0.071 | -0.067 | 275.9 | 435.9 | 0.075 |
| sf_cold | 0.477 | 4.9994 | -0.087 | -0.085 | 221.3 | 382.5 | 0.143 |
| sf_hot | 0.512 | 4.9992 | -0.075 | -0.070 | 282.7 | 445.7 | 0.034 |
| fs_cold | 0.424 | 4.9994 | -0.075 | -0.073 | 220.6 | 378.7 | 0.140 |
| fs_hot | 0.458 | 4.9992 | -0.064 | -0.059 | 280.0 | 441.2 | 0.149 |
| ss_hot_bcs | 0.455 | 4.9993 | -0.067 | -0.062 | 286.7 | 449.9 | 0.067 |
| ff_hot_wcs | 0.702 | 4.9992 | -0.082 | -0.076 | 265.2 | 420.9 | 0.129 |

Limits: func_err_pct 6 % (3 % at tt), span_ratio 4.85 to 5.15, halves within 1 %, settle_ns
500 ns; settle_down_ns has the project's stretch limit of 500 ns.

Every row holds at every crossing. The smallest Vds - Vdsat falls below the plan's 0.1 V at three
crossings, each time on hc_amp's M3 at code 127: 0.034 V at sf_hot, 0.067 V at ss_hot_bcs and
0.075 V at ff_hot_3v0. M3 stays saturated and every row is met there. The level of X comes from a
resistor divider and M3's own Vsg, while the drain of M3 sits at the Vgs of the NMOS diode M7, so a
slow NMOS at 85 C (sf_hot) or a low divider level (bcs resistors) narrows M3's margin. A level that
tracks M7's Vgs would close it; that is a change of the bias, not made here, and the case stands in
signoff/pending as headroom_crossings.

## Drawn core, each block alone

| Corner | x_v (V) | iq_ua | x_shift_mv | eps_p_pct | trim_p_pct | eps_n_pct | trim_n_pct |
|---|---|---|---|---|---|---|---|
| tt | 1.384 | 33.47 | 16.84 | 0.224 | 0.000 | 0.240 | -0.204 |
| ss_cold | 1.468 | 31.71 | 16.23 | 0.144 | 0.000 | 0.130 | -0.204 |
| ss_hot | 1.381 | 32.54 | 18.35 | 0.172 | 0.000 | 0.102 | -0.204 |
| ff_hot | 1.295 | 34.63 | 16.66 | 0.307 | 0.000 | 0.333 | -0.204 |
| ss_cold_3v6 | 1.535 | 33.46 | 17.13 | 0.225 | 0.000 | 0.289 | -0.204 |
| ff_hot_3v0 | 1.232 | 33.49 | 16.47 | 0.227 | 0.000 | 0.199 | -0.204 |
| sf_cold | 1.366 | 32.48 | 15.66 | 0.182 | 0.000 | 0.156 | -0.204 |
| sf_hot | 1.279 | 33.06 | 17.47 | 0.213 | 0.000 | 0.124 | -0.204 |
| fs_cold | 1.422 | 32.35 | 15.73 | 0.156 | 0.000 | 0.212 | -0.204 |
| fs_hot | 1.334 | 33.02 | 17.58 | 0.186 | 0.000 | 0.173 | -0.204 |
| ss_hot_bcs | 1.339 | 32.66 | 16.46 | 0.172 | 0.000 | 0.102 | -0.204 |
| ff_hot_wcs | 1.339 | 34.58 | 18.79 | 0.307 | 0.000 | 0.333 | -0.204 |

Every block row of signoff/core.toml holds at every crossing; the largest shift of X is 18.8 mV
(ff_hot_wcs) against 20 mV.

## Commands

```
make crossings JOBS=4
```

which runs, after the netlists, the array and the layouts:

```
signoff sim crossings/helm_current.toml transfer settle -j 4
signoff sim crossings/helm_current.toml oppoints --schematic -j 4
signoff sim crossings/core.toml amp_block omirror_p omirror_n -j 4
```
