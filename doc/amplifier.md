# Class-AB current amplifier and output mirrors

The amplifier takes the DAC's net code current at the summing node X and copies it, inverted, to
iout with a gain of 1 or 5. It is the circuit of Fig. 1 of "Design Considerations for Current Mode
Amplifier in Deep Sub-micron CMOS Technology" (Kostadinov, Uzunov, Gaydazhiev and Manolov), moved
to sg13_hv devices at 3.0 to 3.6 V and sized by that paper's procedure. Three leaf cells make it up:
hc_amp (input pair and its bias), hc_omirror_p and hc_omirror_n (the two output mirrors).

## Circuit

M1 (NMOS) and M3 (PMOS) have their sources at X. At zero input they are in series, so one
quiescent current Iq flows from vdd through the PMOS diode M5 (in hc_omirror_p), M1, M3 and the
NMOS diode M7 (in hc_omirror_n) to vss. Current pushed into X turns M3 up and M1 down. The NMOS
mirror then sinks more from iout than the PMOS mirror sources, so the output current, counted
positive into iout, is (code - 64) x LSB. Each mirror copies its diode current to iout through five
equal segments. Segment 1 is always on, and segments 2 to 5 share a gate node that a range switch
joins to the diode gate (rng = 1) or parks at the rail (rng = 0). No switch sits in a segment's
drain or source path.

The gates of M1 and M3 come from the bias branch M9, M2, M4. M2 and M4 are copies of M1 and M3 in
one series branch, fed by the single PMOS source M9, so no difference of two bias currents can reach
the midpoint. The level of the branch is set at gate_p, the drain of M4, by an rppd divider
(70 k to vdd, 7.2 k to vss at tt). The divider holds gate_p through 6.5 k instead of the 15 k
that a single resistor would need for the same level. A 5 % step of iba then moves X by 16.8 mV at
tt instead of about 29 mV, from operating points of the script's amplifier deck. R2 sets X where
M1 at ss_cold (code 0) and M3 at ss_hot (code 127) keep equal headroom (doc/design-notes.md).
M3 and M4 each sit in their own n-well tied to their source. M1 and M2 have their bulk at vss, so
the sizing uses the NMOS tables at the real back-gate bias (Vsb equal to X).

The 10 uA from hc_bias enters iba, an NMOS diode (M10). M11 copies it into the PMOS diode M12, and
M9 is 3.36 x M12, which sets Iq. The ratio was re-centred by the procedure below.

| cell | ports |
|---|---|
| hc_amp | vdd vss in iba dp dn |
| hc_omirror_p | vdd vss dp out rng rngb |
| hc_omirror_n | vdd vss dn out rng rngb |

| device | cell | W/L (um) | job and reason for the size |
|---|---|---|---|
| M1 | hc_amp | 12 / 1 | input NMOS, gm/ID 8 at Vsb 1.35 V gives gm 267 uS at 33.5 uA |
| M3 | hc_amp | 44.7 / 1 | input PMOS, same gm as M1 at the same current (step 4) |
| M2, M4 | hc_amp | 12 / 1, 44.7 / 1 | bias copies of M1 and M3 |
| M9 | hc_amp | 43.7 / 1 | bias branch source, 3.36 x M12; short L for headroom at ss_cold |
| M10, M11 | hc_amp | 4 / 4 | iba diode and its 1:1 copy |
| M12 | hc_amp | 13 / 1 | 10 uA PMOS diode at gm/ID 8 |
| R1, R2 | hc_amp | rppd 0.5 / 135, 0.5 / 13.85 | level divider at gate_p, 70 k and 7.2 k; R2 balances the headroom of M1 and M3 |
| M5, M6A-E | hc_omirror_p | 60 / 3 | 180 um2 for 0.3 % ratio sigma, Vsg 1.24 V at 74 uA at ss_cold |
| M7 | hc_omirror_n | 60 / 10 | 600 um2 for 0.3 % ratio sigma, long L against DIBL |
| M8A-E | hc_omirror_n | 59.88 / 10 | 0.2 % narrower than M7 (four fingers of 14.97 um against 15 um), which cancels the segments' DIBL gain at tt |
| M13, M14 | hc_omirror_p | 4 / 0.5, 1 / 0.5 | range pass switch and pull-up, rail-to-rail gates |
| M15, M16 | hc_omirror_n | 4 / 0.6, 1 / 0.6 | range pass switch and pull-down, rail-to-rail gates |

The segments sit with their drains at vdd/2 while the diodes sit at their own Vgs (about 1 V), so
the segments gain a little from drain-induced barrier lowering. The PMOS segments gain +0.22 % at
Iq, and NMOS segments of the diode's own width gain +0.44 %. Only the difference of the two reaches
the zero-code output (as Iq x (eps_p - eps_n)), so the NMOS segments are drawn 0.2 % narrower
than their diode. That brings eps_p - eps_n from -0.21 % to -0.013 % at tt (step 6).

The three cells are drawn (doc/layout.md), and their extracted capacitance replaces the estimated
wire loads they carried as schematics. The wires between cells, which no extraction of one cell
sees, keep their estimates as cap_cpara in spice/helm_current.spice: 50 fF on X (300 um of Metal2
to the array) and 30 fF on dp, dn and iout.

## Design procedure

The tables below are the output of `python3 -m helm.gmid --tradeoff --mismatch 30 --checks`, run
from the project root after `make netlists`. The script writes its ngspice decks into a temporary
folder (or `--run DIR`). Steps 1 to 4 use its own deck of the amplifier, which holds the same
devices as xschem/hc_amp.sch with the mirror diodes as load. Steps 5 and 6 use the netlists of the
three cells. Every figure is from the schematic.

The sizing rule of the specification is gm1 = gm3 = gm = 1/(2.2 Ri). With a design target of
Ri = 1.7 kohm this gives gm = 267 uS. The back-gate term of M1 turns out to be 19 % of gm1 (the
paper allows 10 %), but M3 has none, so Ri = 1/(gm1 + gmb1 + gm3) still lands at the target.

### Step 1: gm/ID tables

Each device is swept in Vgs at Vds = 1 V and W = 10 um. The NMOS is taken at Vsb = 1.35 V, which
is X at zero input from step 4. The PMOS is taken at Vsb = 0 because its well is tied to its source.
The NMOS at Vsb = 0 is the output mirror's device. ID/W is in uA/um.

sg13_hv_nmos, Vsb 1.35 V, Vds 1 V, tt, ID/W (uA/um):

| gm/ID (1/V) | L 0.5 um | L 1 um | L 2 um | L 3 um | L 4 um | L 8 um |
|---|---|---|---|---|---|---|
| 4 | 29.979 | 13.690 | 6.447 | 4.201 | 3.115 | 1.531 |
| 6 | 13.287 | 5.529 | 2.519 | 1.629 | 1.203 | 0.588 |
| 8 | 6.956 | 2.790 | 1.254 | 0.808 | 0.595 | 0.290 |
| 10 | 4.060 | 1.606 | 0.716 | 0.459 | 0.338 | 0.164 |
| 12 | 2.546 | 1.004 | 0.445 | 0.284 | 0.209 | 0.101 |
| 15 | 1.380 | 0.546 | 0.240 | 0.152 | 0.111 | 0.054 |

sg13_hv_nmos, Vsb 1.35 V, Vds 1 V, tt, Vgs (V):

| gm/ID (1/V) | L 0.5 um | L 1 um | L 2 um | L 3 um | L 4 um | L 8 um |
|---|---|---|---|---|---|---|
| 4 | 1.378 | 1.441 | 1.443 | 1.441 | 1.439 | 1.437 |
| 6 | 1.211 | 1.255 | 1.250 | 1.246 | 1.244 | 1.241 |
| 8 | 1.118 | 1.156 | 1.149 | 1.145 | 1.142 | 1.138 |
| 10 | 1.057 | 1.094 | 1.086 | 1.081 | 1.079 | 1.075 |
| 12 | 1.015 | 1.051 | 1.043 | 1.038 | 1.035 | 1.030 |
| 15 | 0.969 | 1.006 | 0.997 | 0.991 | 0.988 | 0.983 |

sg13_hv_nmos, Vsb 1.35 V, Vds 1 V, tt, gds/ID (%/V):

| gm/ID (1/V) | L 0.5 um | L 1 um | L 2 um | L 3 um | L 4 um | L 8 um |
|---|---|---|---|---|---|---|
| 4 | 13.54 | 6.65 | 3.26 | 2.21 | 1.68 | 0.88 |
| 6 | 17.22 | 7.91 | 4.03 | 2.74 | 2.08 | 1.08 |
| 8 | 21.64 | 9.68 | 4.93 | 3.34 | 2.52 | 1.30 |
| 10 | 26.20 | 11.50 | 5.79 | 3.89 | 2.93 | 1.49 |
| 12 | 30.78 | 13.25 | 6.57 | 4.38 | 3.29 | 1.66 |
| 15 | 37.54 | 15.69 | 7.56 | 4.98 | 3.71 | 1.84 |

sg13_hv_pmos, Vsb 0 V, Vds 1 V, tt, ID/W (uA/um):

| gm/ID (1/V) | L 0.5 um | L 1 um | L 2 um | L 3 um | L 4 um | L 8 um |
|---|---|---|---|---|---|---|
| 4 | 7.535 | 3.523 | 1.674 | 1.093 | 0.811 | 0.399 |
| 6 | 3.168 | 1.488 | 0.704 | 0.459 | 0.340 | 0.167 |
| 8 | 1.611 | 0.766 | 0.363 | 0.236 | 0.175 | 0.086 |
| 10 | 0.913 | 0.438 | 0.208 | 0.135 | 0.100 | 0.049 |
| 12 | 0.552 | 0.267 | 0.127 | 0.083 | 0.061 | 0.030 |
| 15 | 0.276 | 0.134 | 0.064 | 0.042 | 0.031 | 0.015 |

sg13_hv_pmos, Vsb 0 V, Vds 1 V, tt, Vgs (V):

| gm/ID (1/V) | L 0.5 um | L 1 um | L 2 um | L 3 um | L 4 um | L 8 um |
|---|---|---|---|---|---|---|
| 4 | 1.101 | 1.126 | 1.137 | 1.141 | 1.142 | 1.145 |
| 6 | 0.924 | 0.949 | 0.960 | 0.963 | 0.964 | 0.966 |
| 8 | 0.826 | 0.853 | 0.864 | 0.867 | 0.868 | 0.869 |
| 10 | 0.762 | 0.791 | 0.802 | 0.804 | 0.806 | 0.807 |
| 12 | 0.716 | 0.746 | 0.756 | 0.759 | 0.760 | 0.762 |
| 15 | 0.665 | 0.694 | 0.705 | 0.708 | 0.709 | 0.711 |

sg13_hv_pmos, Vsb 0 V, Vds 1 V, tt, gds/ID (%/V):

| gm/ID (1/V) | L 0.5 um | L 1 um | L 2 um | L 3 um | L 4 um | L 8 um |
|---|---|---|---|---|---|---|
| 4 | 3.94 | 1.23 | 0.64 | 0.50 | 0.42 | 0.30 |
| 6 | 3.59 | 1.13 | 0.58 | 0.45 | 0.38 | 0.26 |
| 8 | 3.94 | 1.18 | 0.58 | 0.43 | 0.36 | 0.25 |
| 10 | 4.46 | 1.27 | 0.59 | 0.43 | 0.36 | 0.24 |
| 12 | 5.04 | 1.37 | 0.60 | 0.43 | 0.35 | 0.24 |
| 15 | 5.96 | 1.53 | 0.63 | 0.44 | 0.35 | 0.23 |

sg13_hv_nmos, Vsb 0 V, Vds 1 V, tt, ID/W (uA/um):

| gm/ID (1/V) | L 0.5 um | L 1 um | L 2 um | L 3 um | L 4 um | L 8 um |
|---|---|---|---|---|---|---|
| 4 | 30.274 | 14.012 | 6.598 | 4.300 | 3.188 | 1.566 |
| 6 | 13.348 | 5.545 | 2.515 | 1.624 | 1.199 | 0.586 |
| 8 | 6.872 | 2.726 | 1.216 | 0.781 | 0.575 | 0.280 |
| 10 | 3.920 | 1.526 | 0.674 | 0.431 | 0.317 | 0.153 |
| 12 | 2.398 | 0.928 | 0.407 | 0.259 | 0.190 | 0.091 |
| 15 | 1.244 | 0.483 | 0.209 | 0.132 | 0.096 | 0.046 |

sg13_hv_nmos, Vsb 0 V, Vds 1 V, tt, Vgs (V):

| gm/ID (1/V) | L 0.5 um | L 1 um | L 2 um | L 3 um | L 4 um | L 8 um |
|---|---|---|---|---|---|---|
| 4 | 1.126 | 1.137 | 1.117 | 1.109 | 1.105 | 1.098 |
| 6 | 0.959 | 0.947 | 0.920 | 0.909 | 0.904 | 0.896 |
| 8 | 0.863 | 0.844 | 0.815 | 0.804 | 0.798 | 0.789 |
| 10 | 0.800 | 0.779 | 0.749 | 0.737 | 0.731 | 0.722 |
| 12 | 0.755 | 0.734 | 0.702 | 0.690 | 0.684 | 0.675 |
| 15 | 0.706 | 0.685 | 0.653 | 0.640 | 0.634 | 0.624 |

sg13_hv_nmos, Vsb 0 V, Vds 1 V, tt, gds/ID (%/V):

| gm/ID (1/V) | L 0.5 um | L 1 um | L 2 um | L 3 um | L 4 um | L 8 um |
|---|---|---|---|---|---|---|
| 4 | 10.71 | 5.39 | 2.77 | 1.91 | 1.47 | 0.79 |
| 6 | 13.43 | 6.47 | 3.46 | 2.40 | 1.84 | 0.98 |
| 8 | 16.76 | 7.90 | 4.21 | 2.90 | 2.22 | 1.16 |
| 10 | 20.19 | 9.31 | 4.90 | 3.35 | 2.55 | 1.33 |
| 12 | 23.59 | 10.63 | 5.49 | 3.73 | 2.83 | 1.46 |
| 15 | 28.55 | 12.40 | 6.19 | 4.14 | 3.11 | 1.57 |

gmb/gm of sg13_hv_nmos at L 1 um, Vsb 1.35 V: 0.192 (gm/ID 4), 0.190 (gm/ID 6), 0.190 (gm/ID 8), 0.190 (gm/ID 10), 0.190 (gm/ID 12), 0.191 (gm/ID 15)

### Step 2: M1

We picked gm/ID = 8 for M1, which is the middle of the moderate-inversion region of the NMOS table
and leaves Vdsat near 0.2 V for the headroom at ss_cold. A first try at gm/ID = 6.7 (Iq = 40 uA)
left M1 and M9 in triode at ss_cold (see design notes). gm/ID = 8 gives Iq = 33.4 uA, inside
the 30 to 60 uA window.

| gm target (uS) | gm/ID (1/V) | Iq (uA) | ID/W (uA/um) | W1 (um) | W1 drawn (um) | Vgs (V) | gmb/gm |
|---|---|---|---|---|---|---|---|
| 267.4 | 8 | 33.4 | 2.790 | 11.98 | 12.0 | 1.156 | 0.190 |

### Step 3: M3

The PMOS gm(ID) family at L = 1 um, read at Iq, gives W3 where gm reaches the target.

| W (um) | 30 | 35 | 40 | 45 | 50 | 55 |
|---|---|---|---|---|---|---|
| gm at Iq (uS) | 226.9 | 242.4 | 256.5 | 269.4 | 281.3 | 292.4 |

W3 = 44.22 um (drawn 44.2 um), Vsg 0.853 V, gm/W 6.05 uS/um, ID/W 0.756 uA/um

### Step 4: operating point and re-centring

The first operating point puts gm1 at 266.0 uS and gm3 0.31 % low. Sweeping M9/M12 (Iq)
re-centres gm1 on 267 uS, and sweeping W3 = W4 then brings gm3 onto gm1. The two sweeps and the
iterations are shown below, in the form of the paper's Table 1.

| M9/M12 | 2.838 | 3.005 | 3.172 | 3.338 | 3.505 | 3.672 | 3.839 |
|---|---|---|---|---|---|---|---|
| gm1 (uS) | 242.6 | 250.6 | 258.4 | 266.0 | 273.3 | 280.5 | 287.5 |

| W3 (um) | 39.78 | 40.88 | 41.99 | 43.09 | 44.20 | 45.30 | 46.41 | 47.52 | 48.62 |
|---|---|---|---|---|---|---|---|---|---|
| gm3 - gm1 (uS) | -12.24 | -9.32 | -6.43 | -3.61 | -0.82 | +1.92 | +4.59 | +7.25 | +9.83 |

| iteration | Id1 (uA) | gm1 (uS) | Id3 (uA) | gm3 (uS) | Id2 (uA) | gm2 (uS) | Id4 (uA) | gm4 (uS) | X (V) | Ri est. (ohm) | gm3/gm1 - 1 (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| I: widths from the tables | 33.2 | 266.0 | 33.2 | 265.2 | 33.7 | 268.8 | 33.7 | 268.4 | 1.384 | 1720 | -0.31 |
| II: Iq re-centred on gm1 | 33.5 | 267.4 | 33.5 | 266.5 | 34.0 | 270.3 | 34.0 | 269.8 | 1.387 | 1711 | -0.31 |
| III: W3 re-centred on gm3 = gm1 | 33.5 | 267.4 | 33.5 | 267.3 | 34.0 | 270.3 | 34.0 | 270.6 | 1.386 | 1709 | -0.03 |

Final sizes (W/L) from this run: m5 60.0/3 um, m7 60.0/10 um, m10 4.0/4 um, m11 4.0/4 um, m12 13.0/1 um, m1 12.0/1 um, m2 12.0/1 um, m3 44.5/1 um, m4 44.5/1 um, m9 43.8/1 um

The result meets the budget at tt: gm1 and gm3 agree within 0.03 %, and Iq is 33.5 uA. The
drawn sizes (M3 and M4 44.7 um, M9 43.7 um) come from the same procedure run with the earlier
divider (R2 = 12.8 um); at the present divider this run would take 44.5 um and 43.8 um, and the
W3 sweep above puts the drawn 44.7 um 0.16 % above gm1, well inside the 2 % budget. The amp_ri
bench (whole circuit, drawn core extracted, code 64) measures 1706 ohm at tt in both ranges against
the specification's 2 kohm (`signoff run signoff/helm_current.toml`).

### Rerun at ss_cold and ff_hot

The same sweeps at the two extreme corners are reported and were not tuned on. The NMOS is taken
at that corner's X. ID/W is in uA/um.

sg13_hv_nmos, Vsb 1.44 V, Vds 1 V, ss_cold, ID/W (uA/um):

| gm/ID (1/V) | L 0.5 um | L 1 um | L 2 um | L 3 um | L 4 um | L 8 um |
|---|---|---|---|---|---|---|
| 4 | 34.588 | 16.825 | 7.875 | 5.116 | 3.787 | 1.857 |
| 6 | 15.780 | 6.685 | 3.019 | 1.947 | 1.437 | 0.702 |
| 8 | 8.417 | 3.366 | 1.501 | 0.965 | 0.711 | 0.346 |
| 10 | 5.001 | 1.953 | 0.865 | 0.555 | 0.408 | 0.198 |
| 12 | 3.206 | 1.242 | 0.547 | 0.350 | 0.257 | 0.124 |
| 15 | 1.813 | 0.703 | 0.308 | 0.196 | 0.143 | 0.069 |

sg13_hv_nmos, Vsb 1.44 V, Vds 1 V, ss_cold, Vgs (V):

| gm/ID (1/V) | L 0.5 um | L 1 um | L 2 um | L 3 um | L 4 um | L 8 um |
|---|---|---|---|---|---|---|
| 4 | 1.483 | 1.558 | 1.567 | 1.567 | 1.567 | 1.567 |
| 6 | 1.323 | 1.368 | 1.370 | 1.369 | 1.368 | 1.367 |
| 8 | 1.232 | 1.269 | 1.269 | 1.268 | 1.267 | 1.265 |
| 10 | 1.174 | 1.208 | 1.207 | 1.205 | 1.204 | 1.203 |
| 12 | 1.133 | 1.167 | 1.165 | 1.163 | 1.162 | 1.160 |
| 15 | 1.090 | 1.124 | 1.122 | 1.120 | 1.119 | 1.116 |

sg13_hv_pmos, Vsb 0 V, Vds 1 V, ss_cold, ID/W (uA/um):

| gm/ID (1/V) | L 0.5 um | L 1 um | L 2 um | L 3 um | L 4 um | L 8 um |
|---|---|---|---|---|---|---|
| 4 | 8.707 | 4.336 | 2.103 | 1.380 | 1.026 | 0.506 |
| 6 | 3.762 | 1.892 | 0.915 | 0.599 | 0.445 | 0.218 |
| 8 | 1.968 | 1.006 | 0.487 | 0.319 | 0.236 | 0.116 |
| 10 | 1.154 | 0.598 | 0.291 | 0.190 | 0.141 | 0.069 |
| 12 | 0.729 | 0.382 | 0.186 | 0.121 | 0.090 | 0.044 |
| 15 | 0.398 | 0.211 | 0.103 | 0.067 | 0.050 | 0.024 |

sg13_hv_pmos, Vsb 0 V, Vds 1 V, ss_cold, Vgs (V):

| gm/ID (1/V) | L 0.5 um | L 1 um | L 2 um | L 3 um | L 4 um | L 8 um |
|---|---|---|---|---|---|---|
| 4 | 1.226 | 1.250 | 1.262 | 1.266 | 1.268 | 1.271 |
| 6 | 1.054 | 1.080 | 1.091 | 1.095 | 1.096 | 1.099 |
| 8 | 0.961 | 0.988 | 1.000 | 1.003 | 1.005 | 1.007 |
| 10 | 0.901 | 0.930 | 0.942 | 0.946 | 0.947 | 0.949 |
| 12 | 0.859 | 0.889 | 0.901 | 0.905 | 0.906 | 0.908 |
| 15 | 0.814 | 0.845 | 0.857 | 0.861 | 0.862 | 0.864 |

sg13_hv_nmos, Vsb 1.26 V, Vds 1 V, ff_hot, ID/W (uA/um):

| gm/ID (1/V) | L 0.5 um | L 1 um | L 2 um | L 3 um | L 4 um | L 8 um |
|---|---|---|---|---|---|---|
| 4 | 25.911 | 11.491 | 5.423 | 3.539 | 2.626 | 1.292 |
| 6 | 11.178 | 4.634 | 2.122 | 1.374 | 1.016 | 0.497 |
| 8 | 5.734 | 2.318 | 1.047 | 0.675 | 0.498 | 0.243 |
| 10 | 3.276 | 1.312 | 0.588 | 0.378 | 0.278 | 0.135 |
| 12 | 2.001 | 0.801 | 0.356 | 0.228 | 0.167 | 0.081 |
| 15 | 1.024 | 0.412 | 0.181 | 0.115 | 0.084 | 0.040 |

sg13_hv_nmos, Vsb 1.26 V, Vds 1 V, ff_hot, Vgs (V):

| gm/ID (1/V) | L 0.5 um | L 1 um | L 2 um | L 3 um | L 4 um | L 8 um |
|---|---|---|---|---|---|---|
| 4 | 1.269 | 1.325 | 1.320 | 1.316 | 1.313 | 1.309 |
| 6 | 1.097 | 1.139 | 1.128 | 1.122 | 1.118 | 1.113 |
| 8 | 1.001 | 1.039 | 1.026 | 1.019 | 1.015 | 1.009 |
| 10 | 0.938 | 0.975 | 0.961 | 0.954 | 0.950 | 0.944 |
| 12 | 0.893 | 0.930 | 0.915 | 0.908 | 0.904 | 0.897 |
| 15 | 0.843 | 0.881 | 0.865 | 0.857 | 0.852 | 0.845 |

sg13_hv_pmos, Vsb 0 V, Vds 1 V, ff_hot, ID/W (uA/um):

| gm/ID (1/V) | L 0.5 um | L 1 um | L 2 um | L 3 um | L 4 um | L 8 um |
|---|---|---|---|---|---|---|
| 4 | 6.633 | 2.963 | 1.388 | 0.904 | 0.670 | 0.329 |
| 6 | 2.709 | 1.213 | 0.566 | 0.368 | 0.272 | 0.133 |
| 8 | 1.335 | 0.603 | 0.282 | 0.183 | 0.135 | 0.066 |
| 10 | 0.727 | 0.331 | 0.155 | 0.100 | 0.074 | 0.036 |
| 12 | 0.416 | 0.190 | 0.089 | 0.058 | 0.043 | 0.021 |
| 15 | 0.182 | 0.083 | 0.039 | 0.025 | 0.019 | 0.009 |

sg13_hv_pmos, Vsb 0 V, Vds 1 V, ff_hot, Vgs (V):

| gm/ID (1/V) | L 0.5 um | L 1 um | L 2 um | L 3 um | L 4 um | L 8 um |
|---|---|---|---|---|---|---|
| 4 | 0.974 | 1.001 | 1.011 | 1.014 | 1.016 | 1.017 |
| 6 | 0.791 | 0.818 | 0.828 | 0.830 | 0.831 | 0.833 |
| 8 | 0.689 | 0.717 | 0.727 | 0.729 | 0.730 | 0.731 |
| 10 | 0.621 | 0.650 | 0.660 | 0.662 | 0.663 | 0.664 |
| 12 | 0.570 | 0.600 | 0.609 | 0.611 | 0.612 | 0.614 |
| 15 | 0.509 | 0.538 | 0.547 | 0.550 | 0.551 | 0.552 |

The final sizes at each corner:

| corner | Id1 (uA) | gm1 (uS) | Id3 (uA) | gm3 (uS) | Id2 (uA) | gm2 (uS) | Id4 (uA) | gm4 (uS) | X (V) | Ri est. (ohm) | gm3/gm1 - 1 (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 33.5 | 267.4 | 33.5 | 267.3 | 34.0 | 270.3 | 34.0 | 270.6 | 1.386 | 1709 | -0.03 |
| ss_cold | 31.7 | 276.5 | 31.7 | 292.0 | 33.4 | 288.6 | 33.4 | 301.4 | 1.469 | 1612 | +5.60 |
| ff_hot | 34.6 | 254.1 | 34.6 | 247.6 | 34.3 | 252.3 | 34.3 | 247.5 | 1.297 | 1818 | -2.55 |

At ss_cold gm3 runs 5.6 % above gm1 and at ff_hot 2.6 % below, because the NMOS and PMOS move
apart with process and temperature. The halves of the transfer feel this only weakly (the stage
below shows halves agreeing within 0.16 % at every corner).

## Iq against zero-code offset and settling

The mirror area is fixed by the 0.3 % ratio sigma, so Iq trades the amplifier's share of the
zero-code offset (Iq x sqrt(sp^2 + sn^2), low range) against settling. A smaller Iq leaves the off
half at a smaller minimum current and a smaller gm at the slow mirror node. The sigma columns are
the Pelgrom estimate from each mirror diode's gm/ID and area. The settling time is for a 0 -> 127
step (-64 uA to +63 uA into X with a 2 ns edge) in the high range, into the bench load, to
2.5 uA (0.5 LSB) of a DC point at the end code. The step comes from an ideal current source with
1 pF on X as an estimate of the array's drains, so these times are estimates for the amplifier
alone and not the settle row, which runs on the whole circuit.

| iba (uA) | Iq (uA) | sp (%) | sn (%) | zero-code sigma, low (LSB) | settle_ns tt | settle_ns ss_hot |
|---|---|---|---|---|---|---|
| 9.0 | 30.3 | 0.275 | 0.239 | 0.110 | 243 | 286 |
| 10.0 | 33.5 | 0.263 | 0.230 | 0.117 | 233 | 276 |
| 12.0 | 39.8 | 0.243 | 0.214 | 0.129 | 219 | 262 |
| 15.0 | 49.1 | 0.221 | 0.197 | 0.145 | 204 | 252 |

Iq = 33.5 uA sits in the middle of the table. A mismatch run of the two mirrors at tt
(mos_tt_mismatch, seeds 1 to 30, one segment or all five against the diode, drains at vdd/2)
checks the estimate:

| gain | samples | P mean ratio | P sigma (%) | N mean ratio | N sigma (%) |
|---|---|---|---|---|---|
| 1 | 30 | 1.00188 | 0.289 | 1.00236 | 0.290 |
| 5 | 30 | 1.00198 | 0.246 | 1.00232 | 0.191 |

Both mirrors meet the 0.3 % budget for one segment against its diode, the NMOS mirror only just.
With the sigmas from the mismatch run, the amplifier adds 33.5 uA x 0.41 % = 0.14 LSB (one
sigma) to the zero-code output of the low range.

On the whole circuit with the drawn core extracted, the 0 -> 127 step settles in 226 to 288 ns
and the reverse step (127 -> 0) in 392 to 454 ns over the four corners (`signoff run
signoff/helm_current.toml`); the reverse step is slower because there the NMOS node dn is the one
that falls to the minimum current.

## Output mirror ratios

Segment against diode, low range, with the diode fed from an ideal current and the segment's drain
held at vdd/2 (step 6). eps is the ratio less one.

| corner | current (uA) | eps_p (%) | eps_n (%) | eps_p - eps_n (%) |
|---|---|---|---|---|
| tt | 14 | +0.281 | +0.487 | -0.206 |
| tt | 33.5 | +0.224 | +0.237 | -0.013 |
| tt | 80 | +0.152 | +0.037 | +0.115 |
| tt | change 14 to 80 | -0.129 | -0.450 |  |
| ss_cold | 14 | +0.192 | +0.352 | -0.160 |
| ss_cold | 33.5 | +0.144 | +0.130 | +0.015 |
| ss_cold | 80 | +0.081 | -0.041 | +0.123 |
| ss_cold | change 14 to 80 | -0.111 | -0.393 |  |
| ss_hot | 14 | +0.237 | +0.307 | -0.071 |
| ss_hot | 33.5 | +0.173 | +0.101 | +0.072 |
| ss_hot | 80 | +0.089 | -0.066 | +0.155 |
| ss_hot | change 14 to 80 | -0.147 | -0.373 |  |
| ff_hot | 14 | +0.376 | +0.602 | -0.227 |
| ff_hot | 33.5 | +0.308 | +0.329 | -0.020 |
| ff_hot | 80 | +0.226 | +0.104 | +0.122 |
| ff_hot | change 14 to 80 | -0.149 | -0.498 |  |

eps_p is within 0.013 % of eps_n at tt at Iq (budget 0.25 %). The PMOS ratio changes by 0.13 %
from 14 to 80 uA (budget 0.2 %). The NMOS ratio changes by 0.45 % at tt and up to 0.50 % at
ff_hot, over the 0.2 % budget. Its diode's Vgs moves by about 0.3 V over that range while the
segment's drain stays at vdd/2. In the class-AB stage the large current of a half always flows
in the mirror that conducts it, so this change bends the transfer only a little. An operating-point
run of the whole stage (ideal input currents at codes 0, 64 and 127, with the earlier divider) gave a mid-scale bow of
+0.024 LSB at tt and at most +0.025 LSB at the four corners, with the halves agreeing within
0.16 %. A cascoded NMOS mirror would close the budget, but it needs a cascode bias that
hc_omirror_n has no port for, and its headroom at ss_cold has not been checked.

## Bias offset

X moves with iba changed by 5 %, at zero input (step 6). The budget is 20 mV.

| corner | X (V) | iba +5 % (mV) | iba -5 % (mV) |
|---|---|---|---|
| tt | 1.3861 | +16.6 | -16.8 |
| ss_cold | 1.4694 | +15.6 | -16.1 |
| ss_hot | 1.3821 | +17.9 | -18.3 |
| ff_hot | 1.2975 | +16.4 | -16.6 |

## Headroom at ss_cold

Every current-carrying device at ss_cold (ss, 3.0 V, -40 C) at input currents of -64, 0 and
+63 uA (codes 0, 64 and 127), in both ranges (step 6). Vdsat is the model's saturation voltage.
The range switches carry no current and are left out, as are the segments that are off in the
low range.

Low range (rng = 0):

| code | X (V) | dp (V) | dn (V) | I_out (uA) |
|---|---|---|---|---|
| 0 | 1.369 | 1.760 | 0.843 | -64.02 |
| 64 | 1.469 | 1.924 | 0.992 | -0.00 |
| 127 | 1.574 | 2.089 | 1.142 | +62.97 |

| device | code 0: Id (uA) | Vgs | Vds | Vdsat | Vds - Vdsat | code 64: Id (uA) | Vgs | Vds | Vdsat | Vds - Vdsat | code 127: Id (uA) | Vgs | Vds | Vdsat | Vds - Vdsat |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| xamp.xm10 | 10.0 | 1.118 | 1.118 | 0.338 | +0.780 | 10.0 | 1.118 | 1.118 | 0.338 | +0.780 | 10.0 | 1.118 | 1.118 | 0.338 | +0.780 |
| xamp.xm11 | 10.1 | 1.118 | 2.041 | 0.338 | +1.703 | 10.1 | 1.118 | 2.041 | 0.338 | +1.703 | 10.1 | 1.118 | 2.041 | 0.338 | +1.703 |
| xamp.xm12 | 10.1 | 0.959 | 0.959 | 0.163 | +0.796 | 10.1 | 0.959 | 0.959 | 0.163 | +0.796 | 10.1 | 0.959 | 0.959 | 0.163 | +0.796 |
| xamp.xm9 | 33.4 | 0.959 | 0.275 | 0.163 | +0.112 | 33.4 | 0.959 | 0.275 | 0.163 | +0.112 | 33.4 | 0.959 | 0.275 | 0.163 | +0.112 |
| xamp.xm2 | 33.4 | 1.251 | 1.251 | 0.203 | +1.047 | 33.4 | 1.251 | 1.251 | 0.203 | +1.047 | 33.4 | 1.251 | 1.251 | 0.203 | +1.047 |
| xamp.xm4 | 33.4 | 0.954 | 0.954 | 0.161 | +0.793 | 33.4 | 0.954 | 0.954 | 0.161 | +0.793 | 33.4 | 0.954 | 0.954 | 0.161 | +0.793 |
| xamp.xm1 | 74.0 | 1.355 | 0.390 | 0.280 | +0.110 | 31.8 | 1.255 | 0.455 | 0.203 | +0.252 | 7.8 | 1.151 | 0.515 | 0.129 | +0.386 |
| xamp.xm3 | 10.0 | 0.849 | 0.526 | 0.114 | +0.412 | 31.8 | 0.950 | 0.477 | 0.159 | +0.319 | 70.8 | 1.054 | 0.432 | 0.213 | +0.220 |
| xmirp.xm5 | 74.0 | 1.240 | 1.240 | 0.307 | +0.933 | 31.8 | 1.076 | 1.076 | 0.215 | +0.861 | 7.8 | 0.911 | 0.911 | 0.133 | +0.778 |
| xmirp.xm6a | 74.1 | 1.240 | 1.494 | 0.307 | +1.187 | 31.8 | 1.076 | 1.500 | 0.215 | +1.285 | 7.8 | 0.911 | 1.506 | 0.133 | +1.373 |
| xmirn.xm7 | 10.0 | 0.843 | 0.843 | 0.176 | +0.668 | 31.8 | 0.992 | 0.992 | 0.264 | +0.728 | 70.8 | 1.142 | 1.142 | 0.358 | +0.783 |
| xmirn.xm8a | 10.0 | 0.843 | 1.506 | 0.176 | +1.330 | 31.8 | 0.992 | 1.500 | 0.264 | +1.236 | 70.8 | 1.142 | 1.494 | 0.359 | +1.136 |

High range (rng = 1):

| code | X (V) | dp (V) | dn (V) | I_out (uA) |
|---|---|---|---|---|
| 0 | 1.369 | 1.760 | 0.843 | -320.06 |
| 64 | 1.469 | 1.924 | 0.992 | -0.01 |
| 127 | 1.574 | 2.089 | 1.142 | +314.80 |

| device | code 0: Id (uA) | Vgs | Vds | Vdsat | Vds - Vdsat | code 64: Id (uA) | Vgs | Vds | Vdsat | Vds - Vdsat | code 127: Id (uA) | Vgs | Vds | Vdsat | Vds - Vdsat |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| xamp.xm10 | 10.0 | 1.118 | 1.118 | 0.338 | +0.780 | 10.0 | 1.118 | 1.118 | 0.338 | +0.780 | 10.0 | 1.118 | 1.118 | 0.338 | +0.780 |
| xamp.xm11 | 10.1 | 1.118 | 2.041 | 0.338 | +1.703 | 10.1 | 1.118 | 2.041 | 0.338 | +1.703 | 10.1 | 1.118 | 2.041 | 0.338 | +1.703 |
| xamp.xm12 | 10.1 | 0.959 | 0.959 | 0.163 | +0.796 | 10.1 | 0.959 | 0.959 | 0.163 | +0.796 | 10.1 | 0.959 | 0.959 | 0.163 | +0.796 |
| xamp.xm9 | 33.4 | 0.959 | 0.275 | 0.163 | +0.112 | 33.4 | 0.959 | 0.275 | 0.163 | +0.112 | 33.4 | 0.959 | 0.275 | 0.163 | +0.112 |
| xamp.xm2 | 33.4 | 1.251 | 1.251 | 0.203 | +1.047 | 33.4 | 1.251 | 1.251 | 0.203 | +1.047 | 33.4 | 1.251 | 1.251 | 0.203 | +1.047 |
| xamp.xm4 | 33.4 | 0.954 | 0.954 | 0.161 | +0.793 | 33.4 | 0.954 | 0.954 | 0.161 | +0.793 | 33.4 | 0.954 | 0.954 | 0.161 | +0.793 |
| xamp.xm1 | 74.0 | 1.355 | 0.390 | 0.280 | +0.110 | 31.8 | 1.255 | 0.455 | 0.203 | +0.252 | 7.8 | 1.151 | 0.515 | 0.129 | +0.386 |
| xamp.xm3 | 10.0 | 0.849 | 0.526 | 0.114 | +0.412 | 31.8 | 0.950 | 0.477 | 0.159 | +0.319 | 70.8 | 1.054 | 0.432 | 0.213 | +0.220 |
| xmirp.xm5 | 74.0 | 1.240 | 1.240 | 0.307 | +0.933 | 31.8 | 1.076 | 1.076 | 0.215 | +0.861 | 7.8 | 0.911 | 0.911 | 0.133 | +0.778 |
| xmirp.xm6a | 74.1 | 1.240 | 1.472 | 0.307 | +1.165 | 31.8 | 1.076 | 1.500 | 0.215 | +1.285 | 7.8 | 0.911 | 1.528 | 0.133 | +1.395 |
| xmirp.xm6b | 74.1 | 1.240 | 1.472 | 0.307 | +1.165 | 31.8 | 1.076 | 1.500 | 0.215 | +1.285 | 7.8 | 0.911 | 1.528 | 0.133 | +1.395 |
| xmirp.xm6c | 74.1 | 1.240 | 1.472 | 0.307 | +1.165 | 31.8 | 1.076 | 1.500 | 0.215 | +1.285 | 7.8 | 0.911 | 1.528 | 0.133 | +1.395 |
| xmirp.xm6d | 74.1 | 1.240 | 1.472 | 0.307 | +1.165 | 31.8 | 1.076 | 1.500 | 0.215 | +1.285 | 7.8 | 0.911 | 1.528 | 0.133 | +1.395 |
| xmirp.xm6e | 74.1 | 1.240 | 1.472 | 0.307 | +1.165 | 31.8 | 1.076 | 1.500 | 0.215 | +1.285 | 7.8 | 0.911 | 1.528 | 0.133 | +1.395 |
| xmirn.xm7 | 10.0 | 0.843 | 0.843 | 0.176 | +0.668 | 31.8 | 0.992 | 0.992 | 0.264 | +0.728 | 70.8 | 1.142 | 1.142 | 0.358 | +0.783 |
| xmirn.xm8a | 10.0 | 0.843 | 1.528 | 0.176 | +1.353 | 31.8 | 0.992 | 1.500 | 0.264 | +1.236 | 70.8 | 1.142 | 1.472 | 0.359 | +1.114 |
| xmirn.xm8b | 10.0 | 0.843 | 1.528 | 0.176 | +1.353 | 31.8 | 0.992 | 1.500 | 0.264 | +1.236 | 70.8 | 1.142 | 1.472 | 0.359 | +1.114 |
| xmirn.xm8c | 10.0 | 0.843 | 1.528 | 0.176 | +1.353 | 31.8 | 0.992 | 1.500 | 0.264 | +1.236 | 70.8 | 1.142 | 1.472 | 0.359 | +1.114 |
| xmirn.xm8d | 10.0 | 0.843 | 1.528 | 0.176 | +1.353 | 31.8 | 0.992 | 1.500 | 0.264 | +1.236 | 70.8 | 1.142 | 1.472 | 0.359 | +1.114 |
| xmirn.xm8e | 10.0 | 0.843 | 1.528 | 0.176 | +1.353 | 31.8 | 0.992 | 1.500 | 0.264 | +1.236 | 70.8 | 1.142 | 1.472 | 0.359 | +1.114 |

The smallest margins are M1 at code 0 (0.110 V), M9 (0.112 V) and M3 at code 127 (0.220 V), all
above the 0.1 V the budget asks for. The midpoint sits at 1.47 V (0.49 vdd) at ss_cold and 1.39 V
(0.42 vdd) at tt. It is set where M1's margin at ss_cold and M3's at ss_hot balance (0.109 V and
0.108 V in the whole circuit, from the oppoints bench), since X sits about 90 mV lower at 85 C than
at -40 C.

## Range switches

The range switches swing their gates from rail to rail, so they keep the kit's gate-oxide lengths.
M13 and M14 (PMOS) have L = 0.5 um, and M15 and M16 (NMOS) have L = 0.6 um. hc_amp has no device
with a rail-to-rail gate.

## Supply current

At tt (3.3 V, 27 C) and code 64, the stage draws 297 uA from vdd in the high range and 162 uA in
the low range, including the 10 uA of iba (an operating point of the stage deck). In the high range
this is 10 uA (iba) + 10 uA (M12) + 33.9 uA (bias branch) + 40 uA (level divider) + 33.5 uA (input
branch) + 5 x 33.5 uA (output).

## Not met

- NMOS mirror ratio change from 14 to 80 uA is 0.45 % at tt against a budget of 0.2 %. The effect
  on the transfer is 0.024 LSB of bow.
- gm1 = gm3 within 2 % holds at tt only. At ss_cold gm3 is 5.6 % high and at ff_hot 2.6 % low.
  These corners were reported and not tuned on.
- The settling times of the Iq table come from an ideal step into the amplifier, not from the
  settle bench.

