# Design notes

Each failure met while building helm-current, with its cause and the fix. Figures are from the
schematic, at the corner named, in the run named.

## The linearity sweep stopped at code 2

The first linearity deck decoded the code voltage in two steps: one behavioural source rounded the
swept voltage to a whole code, and seven more took floor() of that source's output divided by the
bit weight. The sweep stopped at code 2 in the low range, with every node reported as nan, and the
gmin and source stepping that ngspice tries next failed as well.

The cause was the second floor(). Its argument was the solved voltage of another node, which sits
within rounding noise of a whole number at exact powers of two (2/2, 4/4 and so on). From one
Newton iteration to the next the bit flipped, so the iteration never settled. Each bit is now
decoded straight from the swept source, as floor((code + 0.5) / weight), so no argument of floor()
is ever a whole number. The same sweep then ran both ranges to the end (`signoff sim
signoff/helm_current.toml linearity --corner tt --samples 2`).

Two other ways round it were tried on the way and dropped. A slow ramp of the bits between codes
made every in-between point an inverter near its threshold, and took four times as many iterations.
A transient staircase of 1 us a code ran at about 50 ms a time step and stopped at 73 us with
"timestep too small".

## Operating points took minutes at ss_cold

At ss_cold the transfer bench spent more than ten minutes on the operating point at code 64,
although the same circuit solved in seconds at tt. The iteration count was normal (about 500). The
time went into single iterations: ngspice's first plain Newton pass from all nodes at zero visits
states in which the device models at -40 C are very slow to evaluate. With the circuit option
`noopiter`, which goes straight to gmin stepping, one operating point at code 64 at ss_cold took
6 s. The option is set for every simulation in the signoff configuration.

## NMOS segments gained more from the output swing than PMOS segments

The output segments sit with their drains at mid-supply, while each diode sits at its own gate
voltage (about 1 V). With equal widths the NMOS segments gained 0.44 % over their diode at Iq, and
the PMOS segments 0.22 %. Only the difference reaches the zero-code output (Iq x (eps_p - eps_n)),
so the NMOS segments are drawn 0.2 % narrower than their diode (59.87 um against 60 um). That
brought eps_p - eps_n from -0.21 % to +0.004 % at tt (doc/amplifier.md, output mirror ratios).

## One resistor under M4 moved X too far

A single rppd resistor under M4 set the level of the bias branch, but a 5 % step of the amplifier's
bias current then moved X by 29.3 mV at tt, over the 20 mV budget. The level is now set by a
divider from vdd (70 k and 6.8 k), which holds gate_p through 6.3 k. X moves by 15.9 mV at tt and
at most 17.7 mV at ss_hot (doc/amplifier.md, bias offset).

## Less than 0.1 V of headroom at the hot corners

The plan asks for 0.1 V of Vds - Vdsat on every current-carrying device. The oppoints bench
(`signoff sim signoff/helm_current.toml oppoints`) meets it at tt (0.141 V) and ss_cold (0.142 V)
but not at ss_hot, where hc_amp's M3 has 0.073 V at code 127, or at ff_hot, where the input
cascode of hc_sink has 0.092 V. At 85 C the saturation voltage of M3 at 71 uA rises to 0.27 V
while X sits lower, and at ff_hot the sink's cascode bias diode gives a smaller gate voltage, so
the cascode's drain sits lower. Every device is still saturated and every row is met. The fix
belongs to closing the corners (a lower midpoint for M3, a longer cascode bias diode for the
sink), and the item stands in signoff/pending as headroom_corners until then.

## Headroom at the hot corners, closed

The oppoints bench now lists both ranges. At ss_hot hc_amp's M3 had 0.073 V at code 127 and at
ff_hot 0.095 V, while at ss_cold M1 had 0.142 V at code 0: X sits 88 mV lower at 85 C than at
-40 C, and the two devices want it to move in opposite directions. R2 of the level divider went
from 12.8 um to 13.85 um (6.8 k to 7.2 k at tt), which raises X by about 35 mV; a sweep of R2
(13.4 and 13.7 um) showed the margins of M1 at ss_cold and M3 at ss_hot crossing near 13.85 um.
The input cascode of hc_sink had 0.092 V at ff_hot. Its cascode bias diode M5 was widened from
1 um to 1.2 um, which moves the cascode gate down and splits the headroom evenly between the
cascode and the mirror device below it; 1.6 um and 2 um took too much from the mirror devices
(0.072 V and 0.018 V at ss_cold). The smallest margin over both ranges, codes 0, 64 and 127 and
the four corners is now 0.108 V (ss_hot, hc_amp M3 at code 127), from `signoff sim
signoff/helm_current.toml oppoints --schematic`.

## The 128-code sweep falls back to gmin stepping

A linearity sweep spends most of its time in gmin stepping. At tt, one nominal sample on the
schematic, the low-range sweep (`dc vcode 0 127 1`) took 77 s and 16769 Newton iterations, of
which 31 points fell back to a fresh operating point. A point that converges from its neighbour
takes about 10 iterations; a fallback restarts dynamic gmin stepping from zero and takes about
500. Sweeping one step at a time (codes 0 to 34, each as a two-point sweep) showed which steps
fall back: 3 to 4, 7 to 8, 15 to 16, and from 17 to 18 on every step into an even code, the step
that turns the b0 unit off. Reducing the circuit located part of it: with the amplifier replaced
by a source at X, 7 of the 25 steps from 16 to 40 fell back (11 in the whole circuit); with the
bias sources ideal as well, 4; with the array and its inverters alone, 2 (23 to 24 and 31 to 32).

The cause is Newton's first steps from the previous point. The kit's PSP103, compiled with
OpenVAF, has no `$limit`, so nothing limits the step of a node whose device is just turning on,
and ngspice applies its node damping only in operating points, never in a DC sweep. Three groups
of changes were tried on the 25 steps from 16 to 40 (11 fallbacks, 6091 iterations):

1. Solver options: itl2 = 200 (the same 31 fallbacks over the whole sweep, 126 s), gminsteps of
   3, 6 or 9 (the first operating point then fails), gminfactor = 100 (11, 6586 iterations), gmin
   of 1e-11 to 1e-9 (11), KLU (11, slower), pivrel = 0.1 (11) and rshunt = 1e12 (11).
2. The path through the codes: a descending sweep (20), each step with its bits at half level in
   between (25 in 48 points), and a path that flips one bit a point (20 in 48 points).
3. Other analyses: one operating point a code with node damping (each `op` restarts from zero, so
   25 of 25 ran gmin stepping), and a transient staircase of 1 us a code, which stopped at a code
   edge with "timestep too small" even with the inverters replaced by behavioural ones; it ran only
   with the reference switch M3 of hc_bias replaced by a resistor, and then took 52 s for 25 codes.

At ss_cold a fallback is far more expensive. A fresh operating point there takes 422 iterations
and 2 s, but the step from code 17 to 18 took 626 more iterations and 161 s, about 0.26 s an
iteration against 4.6 ms: the iterations after a failed Newton step run in states where the device
models are slow to evaluate. A whole low-range sweep at ss_cold had not finished after 27 minutes.

None is faster than the plain sweep, so the bench keeps it. The sweep times at the four corners
are in doc/review.md (DR-7), and the item stands in signoff/pending as sweep_time.

## The NMOS mirror's trim needs its own row

The block row that holds eps_n near its schematic value (0.05 to 0.39 %) catches a lost 0.2 %
trim only at tt and ff_hot. eps_n of the drawn mirror runs from 0.10 % at ss_hot to 0.33 % at
ff_hot, more than the trim is worth, so the lost trim (0.31 % at ss_hot, 0.34 % at ss_cold) lands
inside the window there. The bench now also holds out at the diode's own level, where the
drain-induced gain drops out and the figure is the drawn ratio: -0.204 % at every corner. The row
trim_n (-0.3 to -0.1 %) fails a lost trim at every corner.

## Drawing the core

- hc_omirror_p: the kit generator puts a via and a Metal2 strip along each drain and source
  stripe and on the gate, which cut across the horizontal Metal2 buses. The fingers are generated
  with `viasrc 0 viadrn 0 viagate 0` and the script places its own vias where a stripe crosses its
  net's bus.
- hc_omirror_n: Magic's `writeall` stopped on the unnamed start-up cell ("Can't write file named
  '(UNNAMED)'"). The script writes the generated finger cells by name and then the top cell.
  The generator's Metal2 on the gate contact would sit 0.2 um from the drain's Metal2, under
  the 0.21 um rule, so the gate leaves through a Metal1 extension and a via of the script's own.
- hc_amp: R1 split into six segments sized for equal resistance came out 1.02 % short of the
  schematic's length and failed LVS; the segments are now 22.34 um (R1 0.3 % high, X -0.4 mV).
  R2's tie ring overlapped R1's, and Magic wrote contact bars there (about 180 CntB errors); the
  rings now stand 0.38 um apart, joined by Metal1. Magic wrote no EXTBlock for rppd, so LVS saw
  no resistor; the script adds it from a GDS cell of its own, on grid and with 0.2 um enclosure.
  The generator's lone Metal2 pad at the bottom of R2 was under the minimum area (M2.d) and is
  joined to the tie ring's vias.

## Reference mirror units in hc_bias

hc_bias writes its ten reference units and the ten units of each bias copy as m=10 on the kit
device. The kit divides the delvto and factuo sigma by sqrt(m W L), so that one draw is the
mismatch of the whole area. Its width and length draws (3 nm each) are not divided, which
overstates the sigma of the ten-unit reference by about 8 %. Ten separate instances would be
exact, but xschem names an instance array with brackets, which ngspice's `@device[param]`
references cannot reach, and the oppoints bench reads those devices. The schematic says which.

## The model missed the transistors by 0.30 LSB at tt

The first model bench, at tt (`signoff sim` of the model bench alone), gave a model error of
0.302 LSB at code 0 in both ranges, growing straight from zero at code 64: a gain error of 0.47 %.
The unit bench had fed hc_bias from the 10 uA source with the 50 Mohm source impedance of
benches/environment.inc, so its unit current was taken at 10.047 uA of reference (V(iref) /
50 Mohm more), and the model then scaled that unit current by the reference current it sees in
the same environment, 10.047 uA again: the 0.47 % counted twice. The block benches now feed the
bare 10 uA, the pin current that the unit current belongs to, and the model's error fell to
0.009 LSB at the four corners.

## KLU for the 128-code sweeps

The fourth attempt at the sweep time (after the three groups in "The 128-code sweep falls back to
gmin stepping") looked at where the time goes. `perf` on the step from code 17 to 18 at ss_cold
(161 s, 1047 iterations) put about 70 % of the time in one loop of the sparse LU factorisation:
after a failed Newton step, Sparse 1.3 reorders the matrix on the values it has then, and the new
order fills the matrix almost densely, so every later factorisation is slow. With `.options klu`
the same step took 6 s for the same 1047 iterations; the low-range sweep at ss_cold finished in
about 8 minutes, where Sparse had not finished in 27. Every point at ss_cold still falls back
(255 of 256 in the model bench), and at tt a range takes about 90 s against about 120 s with
Sparse (both run side by side with another job), so the sweep stays far from the plan's 20 s.
KLU is less robust than Sparse here: in the linearity bench it stopped mismatch sample 1 at tt in
the high range at code 68, where dynamic and true gmin stepping met a singular matrix and the
transient operating point that ngspice tries last ran out of time step (`signoff sim
signoff/helm_current.toml linearity --samples 2` with `.options klu` in the deck; sample 2 gave
the figures of Sparse to 1e-6 LSB). The linearity bench therefore keeps Sparse. The model bench,
which must sweep ss_cold, uses KLU for the transistor sweep and runs a chunk that KLU stops again
one code at a time, each from a fresh operating point, with Sparse for a code that KLU can't
solve; every such retry is written in its log.
Sweeping each code twice, so that the first visit of a code starts from its neighbour's solution
with no extrapolation, gave the same 11 fallbacks on the steps 16 to 40 at tt (6141 iterations
against 6091).

## One linearity sample of 300 did not finish

In `make mismatch300` the linearity sweep of mismatch sample 148 stopped in the low range at code
45: the fallback's dynamic gmin stepping, true gmin stepping and source stepping failed, and the
transient operating point that ngspice tries last ran out of time step at node iref. This is the
failure that KLU met at sample 1 (above), here with Sparse; the 30 samples of CI do not meet it,
and the zero bench, which takes one operating point at code 64, solved the same sample. It was
not fixed: the sample stands in the record as failed (doc/datasheet.md), and a cure belongs with
the sweep's other convergence work (signoff/pending: sweep_time).

## Points held only by the transient fallback

Reviewing the logs of the CI run on c282300 found one point of the model bench's transistor sweep
(ff_hot, low range, chunk 32 to 63) that ngspice solved only with its last fallback, a transient
from zero, after dynamic gmin, true gmin and source stepping had failed; in the 300-sample record,
sample 209 of the linearity bench had one such point. A transient from zero can settle where no
DC solution holds, so such a point is not a measurement. The model bench now refuses any deck
whose log shows that fallback and runs the chunk again code by code: at ff_hot code 54 needed
Sparse, and the model error stayed at 0.0094 LSB (`signoff sim signoff/helm_current.toml model
--corner ff_hot`). The linearity post script refuses such a sweep as well; the 30 CI samples have
none. The transfer, power and amp_ri benches take single operating points with no post script,
and their logs in CI show no such fallback; they have no check of their own yet.

## Samples 148 and 209 solved, and the cause: the bench's ideal reference sink

Both samples were rebuilt by hand as they ran in the 300-sample record: the linearity deck that
signoff wrote for mismatch sample 1 on commit 33a52da, with the array of that commit and
`.option seed=148` (or 209), run with ngspice in a folder of its own at tt. The plain sweep
stopped exactly as recorded: sample 148 at code 45 of the low range ("Timestep too small; vcode =
45: trouble with node iref") after dynamic gmin, true gmin and source stepping failed, and sample
209 held one point of the low range by the transient fallback. Each was then solved two other ways:

| Sample | Way | Points by transient fallback | DNL low, high (LSB) | INL low (LSB) | Zero-code low, high (LSB) | Time |
|---|---|---|---|---|---|---|
| 148 | a fresh operating point at each code | 0 of 256 | 0.068, 0.068 | 0.080 | +0.183, +0.137 | 7 min 55 s |
| 148 | the sweep, reference sink with compliance | 0 | 0.068, 0.068 | 0.079 | +0.183, +0.137 | 2 min 50 s |
| 209 | a fresh operating point at each code | 0 of 256 | 0.036, 0.036 | 0.046 | +0.017, -0.075 | 8 min 35 s |
| 209 | the sweep, reference sink with compliance | 0 | 0.036, 0.036 | 0.045 | +0.017, -0.075 | 2 min 31 s |

The curves of the two ways agree within 2.8 nA at every code (within reltol at 64 uA), and sample
209's plain sweep, whose fallback point held, gives the same figures. So the circuit works in both
samples, with DNL, INL and zero-code well inside the rows.

The cause is the bench, not the circuit. The reference was an ideal 10 uA sink from iref to
ground, with 50 Mohm and 1 pF across it. When a point's Newton iteration fails, gmin and source
stepping start from states in which the reference mirror does not conduct, and nothing but the
50 Mohm holds iref: the ideal sink drags it hundreds of volts below ground, where the PSP model of
the reference switch M3 cannot be solved, and the transient fallback from zero meets the same node
on its way up. A transistor sink stops sinking once it runs out of headroom. The bench's sink now
does so too: its current is 10 uA x (1 + tanh((V(iref) - 0.3 V) / 50 mV)) / 2, which is exactly
10 uA at iref's level in operation (1.9 to 2.7 V over the corners), so every converged point is
unchanged (transfer at tt: the same figures within 4e-8 %). With it both samples sweep to the end
with no transient fallback (the "compliance" rows above). The number of gmin fallbacks is the same
(62 in sample 209), so the sweep is no faster in the ordinary case, and sweep_time stays pending.

## Kicks on vbp and rep from the drawn array

The coupling row of signoff/core.toml steps every code pin 0 -> 127 and takes the largest move of
vbp, vbpc and rep, with hc_bias, hc_array and hc_sink extracted (benches/array_coupling.sp). On the
schematic vbp moved 0.046 mV and rep 0.068 mV at tt. The drawn array moved them far more. Each
layout below was run at the corners named (`signoff run` or `signoff sim` of the bench):

| Attempt | Change | vbp (mV) | rep (mV) |
|---|---|---|---|
| 1 | first drawing: x between two rep lines, vbp and vbpc on neighbouring Metal2 tracks | 0.88 to 1.01 | 10.9 to 11.9 |
| 2 | vss lines between x, rep and the steering lines; a vdd track between vbp and vbpc | 0.74 to 0.84 | 2.23 to 2.33 |
| 3 | each bit's on and off lines side by side above x and rep, so both cross M1's gate strip | 0.88 to 0.97 | 2.85 to 3.08 |
| 4 | line drivers four times wider (edges of 1.4 to 2.5 ns into a drawn line) | 1.03 to 1.08 (tt, ss_hot) | 2.90 to 3.00 (tt, ss_hot) |
| 5 | as 4, with a third inverter a bit, so that the off line's driver takes the bit's complement and both line drivers switch together | 0.47 to 0.64 | 1.18 to 1.51 |

The first drawing coupled x to rep by 665 fF and vbp to vbpc by 467 fF; x moves 217 mV on this
step and vbpc about 12 mV, and both reached rep and vbp. With those shielded, removing coupling
capacitors from a copy of the extracted netlist showed where the rest came from: without the
steering lines' capacitance to vbp the vbp kick fell from 1.08 to 0.28 mV, without their
capacitance to rep the rep kick fell from 3.0 to 1.1 mV, and without all steering-line
capacitance the three nets moved 0.15, 2.2 and 0.23 mV. Each steering line couples 0.8 fF into
vbp (where it crosses the gate strip of every M1) and 0.7 to 2.4 fF into rep, and the on and off
lines of a bit balance each other within 0.5 fF in total, so the kick is not the net charge but
the time between the two edges. Waveforms at tt showed why: the off line's driver takes the
falling on line as its input, so the off line begins to rise only when the on line has fallen, 4
to 7 ns later, while the units' own switching pulls the off lines 0.4 to 0.9 V below ground on the
way. Faster drivers alone did not help, since the skew shrank with the edges; a separate
complement of the bit for the off driver (attempt 5) started both edges together and halved the
kicks.

Attempts 4 and 5 are not in the product. With either the larger drivers or the third inverter,
the 128-code DC sweep fell back to gmin stepping at nearly every point: one mismatch sample of the
linearity bench took 9.3 minutes alone with attempt 5 (all 256 points fell back), against 4.5
minutes for attempt 3 with five other runs beside it (56 fell back), and drivers twice or four
times as wide with the plain chain fell back two to three times as often as attempt 3
(`signoff sim signoff/helm_current.toml linearity --corner tt --samples 2` in copies of the
project, sample 2). The thirty samples of CI would then take about 70 minutes, and CI could not land. The
array is drawn as attempt 3, with the first drivers (hc_inv, 2/0.6 and 4/0.5 um). So the
coupling row misses on rep (2.85 to 3.08 mV) and stands in signoff/pending. The kick lasts a few
nanoseconds: the code current 500 ns after the step is within 0.022 LSB of its final value, and
the whole circuit's settle rows run on this array. Attempt 5 shows the fix, once the sweep's
convergence (sweep_time) allows larger drivers.

The same trade holds the range inverter's own row. Each drawn steering line carries 0.8 to 1.1 pF
(15 rows of Metal3, every unit's stub and the Metal4 bus), where the inverter's bench had assumed
80 fF of wire. Its bench now loads it with the drawn b6 line (1.1 pF and 64 gates), and the
inverter of 2/0.6 and 4/0.5 um takes 4.7 to 9.2 ns for its slower edge against the plan's 5 ns
(4x wider: 1.4 to 2.5 ns). The row inv_edge stands in signoff/pending for the same reason.

## The coupling bench in both directions

The coupling bench (benches/array_coupling.sp, row pair array_vbp_kick and array_rep_kick of
signoff/core.toml) first stepped the code 0 -> 127 only, the step that turns units on. It now steps
0 -> 127 at 20 ns and back 127 -> 0 at 520 ns in one transient, each step with its own DC final
value (an operating point at code 127, and the transient's own operating point at code 0), and
helm/post_coupling.py takes from its waveform the kicks on vbp, vbpc and rep and the code current
500 ns after each step, both directions and the worse of the two, which the rows read. It also
prints the level at which each bit's two gate lines cross on each edge, probed inside the array as
v(xarray.bK_on) and v(xarray.bK_off): the extracted hc_array keeps those net names, and the post
script checks every column of the waveform by name, so a probe that finds no net fails the run.
No measurement can fail quietly into a figure: the deck ends with an error when an operating
point or the transient fails, and the post script fails on a missing column or file, a pair of
lines that does not cross, a window that the waveform does not cover, or a point held only by
the transient fallback (tests/test_coupling.py).
Figures below are from `signoff sim signoff/core.toml array_coupling --corner C`, on the extracted
hc_array, hc_bias and hc_sink, with the first drivers (hc_inv chains); they are not yet from a
`signoff run` of core.toml.

| Corner | vbp up / down (mV) | vbpc up / down (mV) | rep up / down (mV) | code current up / down (LSB) | lines cross, up / down (V) |
|---|---|---|---|---|---|
| tt | 0.954 / 0.951 | 12.4 / 68.3 | 3.04 / 2.53 | 0.021 / 0.020 | 0.36 to 0.58 / 2.35 to 2.65 |
| ss_hot | 0.883 / 3.38 | 10.5 / 127.6 | 2.85 / 2.32 | 0.021 / 0.022 | 0.32 to 0.52 / 2.14 to 2.42 |
| ss_cold | 0.943 / 1.26 | 11.5 / 86.6 | 3.01 / 2.22 | 0.020 / 0.020 | 0.24 to 0.41 / 2.04 to 2.34 |
| ff_hot | 0.970 / 0.900 | 13.4 / 52.9 | 3.08 / 2.79 | 0.022 / 0.020 | 0.48 to 0.74 / 2.64 to 2.95 |

The step that turns units off is the worse one for vbp and vbpc. The chain of two inverters lets
the off line follow the on line, so each bit makes before it breaks on the up step (the lines cross
low, both switches on) and breaks before it makes on the down step (they cross at 2.04 to 2.95 V,
both switches off). On the b6 lines at tt the on line passes mid-supply 3.6 ns after the down step
and the off line 9.3 ns after it (4.7 and 12.4 ns at ss_hot); vbpc peaks at 7.5 ns (10.5 ns), while
every unit's current has nowhere to go. So array_vbp_kick, met on the up step, misses at ss_cold
(1.26 mV) and ss_hot (3.38 mV), and stands in signoff/pending with array_rep_kick; rep is worse on
the up step at every corner. The figures of the up step agree with the bench's first form within
0.2 % (tt: vbp 0.953 against 0.954 mV, rep 3.041 against 3.037 mV, vbpc 12.33 against 12.36 mV).

Cost, as the user time of `time signoff sim signoff/core.toml array_coupling --corner C`, one run
at a time or two side by side:

| Corner | first form, one step (s) | both steps (s) |
|---|---|---|
| tt | 31.1 | 19.9 |
| ss_hot | 32.2 | 24.4 |
| ss_cold | 398.8 | 22.1 |
| ff_hot | 32.9 | 26.0 |
| sum | 495 | 92 |

Three changes keep the second step within the first one's cost. The transient's step is at most
10 ns instead of 1 ns (the edges take steps down to 10 ps by themselves: 71 to 86 points in the
40 ns after each step), which took the transient from 757 to about 260 points for 1020 ns instead
of 700 ns. The code current is read 500 ns after each step, so the down step follows the up step
by 500 ns, and the first step comes at 20 ns instead of 100 ns. At ss_cold these alone gave 302 s:
each of the two operating points took about 88 s and the transient 120 s. The option `noopiter`,
which the whole circuit's configuration already sets (see "Operating points took minutes at
ss_cold"), brought the operating points to 4 to 6 s each, and the transient as well ran about
twenty times faster after them, with the same 262 points and the same figures to five digits; why
the transient gained was not examined. A run with KLU instead (ss_cold, before `noopiter`) took
10 s for both operating points, but its transient had not finished after 7 minutes and was
stopped, so the bench keeps Sparse.

### How much of rep's kick is the steering lines' capacitance

A copy run at tt took out the 14 capacitors between rep and the steering lines b0_on to b6_off
(16.4 fF in all, 8.3 fF from the on lines and 8.1 fF from the off lines, of 1689 fF of coupling on
rep) from a copy of the extracted array, and ran the same deck on it:

    grep -vE '^C\S+ (b[0-6]_o(n|ff) rep|rep b[0-6]_o(n|ff)) ' build/extracted/hc_array.spice \
        > scratch/hc_array_norep.spice
    # a copy of signoff/core.toml whose hc_array entry adds extracted = "scratch/hc_array_norep.spice"
    signoff sim scratch/core_norep.toml array_coupling --corner tt

| tt | rep up (mV) | rep down (mV) | vbp up / down (mV) | vbpc up / down (mV) |
|---|---|---|---|---|
| extracted array | 3.037 | 2.530 | 0.954 / 0.951 | 12.4 / 68.3 |
| without the lines' capacitance to rep | 1.150 | 0.975 | 0.953 / 0.951 | 12.4 / 68.3 |

That coupling is 62 % of rep's kick on the up step and 61 % on the down step; vbp and vbpc do not
change. What is left on the up step, 1.15 mV, still misses the 1 mV row.

## The linearity sweep on the drawn leaves

With every leaf extracted, the Sparse solver took 18.5 minutes for one linearity sample at tt
(8 and 10.5 minutes a range, sample 2), against about 3 minutes on the schematic: the array's
6,600 coupling capacitors add entries to the matrix even in a DC sweep, and Sparse's reordering
after a failed Newton step fills it. Without those capacitors Sparse took 7.5 minutes; KLU took
3.1 minutes with or without them and gave the same curve within 2e-13 A. The bench first kept
its plain deck with `.options klu`, but in the clean-clone CI run two of the 30 samples (23 and
28) each held a point that KLU could not solve (a singular matrix in gmin stepping) and that
only the transient fallback reached, so the post script refused them and the mismatch rows had
28 values. The linearity bench is now a command bench (helm/linearity_bench.py) that sweeps each
range with KLU as the model bench does, and where a sweep stops or holds such a point, runs that
range again code by code from fresh operating points, with Sparse for a code that KLU cannot
solve. Every retry is written in the sample's command.log.

## The bit drivers broke before they made

With two hc_inv a bit, the off line's inverter takes the on line as its input. When a bit falls,
the on line rises first and the off line falls only after it, so the x switch lets go before the
dump switch takes the unit current, and the cascode drain has nowhere to put it: from the on line
passing the switch's conduction level to the off line passing it, 6.8 ns at tt and 10.0 ns at
ss_hot, break first. The conduction level is the gate voltage at which one steering switch (1/0.5
um, source at 2 V, drain at 0.42 vdd, bulk at vdd) carries the 1 uA unit: 0.73 to 0.81 V over
the four corners. The same pair takes 6.4 ns (tt) and 10.1 ns (ss_hot) for its slower edge into
the drawn b6 line. Figures from benches/driver_block.sp with the two hc_inv (4/0.5 and 2/0.6 um)
as the driver, on the schematic.

hc_driver replaces the pair. Each line is a NOR of the bit (or its complement) and the other
line, buffered by two inverters, with the feedback taken from the buffered line, so a line rises
only once its partner has fallen. The falling line is 3 gate stages from b and the rising line 6
when b rises (4 and 7 when it falls). Each NOR's stack node has a tie NMOS gated by the upper
PMOS's input, so no node is held by leakage alone in either static state. On the schematic
(`signoff sim signoff/core.toml driver_block -j 1`) the slower edge is 2.0 to 3.4 ns (worst
ss_hot), the lines cross at 0.47 to 0.68 V (ss_cold to ff_hot), below the conduction level of the
same corner, and the make leads the break by 0.14 ns (ff_hot) to 0.72 ns (ss_hot) on both edges
of b. Into a b0 line (one switch, 0.8 pF) the lead is 0.20 to 0.65 ns.

The hope was that the same order in Newton's iterations would also stop the 128-code sweep from
falling back, since with the two hc_inv only steps that turn the b0 unit off fell back. It does
not. Four candidates were sized for the edge at ss_hot and judged, with the two hc_inv first:

| Candidate | Sizes (W/L um) | Edge, ss_hot (ns) | Crossing, b rising / falling, ss_hot (V) | Make before break, worst corner (ns) | Gmin points, low range, tt | Same, ss_cold | One sample, tt (s) |
|---|---|---|---|---|---|---|---|
| two hc_inv (today) | 4/0.5, 2/0.6 each | 10.1 | 0.49 / 2.34 | -10.0 (ss_hot, b falling) | 25 (16,056 iterations) | 128 (81,783) | 184 |
| a: cross-coupled NOR pair | NOR PMOS 20/0.5 + 20/0.5, NMOS 3.5/0.6 (bit) and 1/0.6 (feedback), tie 0.5/0.6; complement 4/0.5, 2/0.6 | 4.4 | 0.59 / 0.59 | -0.03 (ff_hot) | 128 (70,417) | 125 (79,949) | 890 |
| b: as a, each line buffered, feedback from the buffered line (chosen) | NOR 4/0.5 + 4/0.5, 1/0.6 + 1/0.6, tie 0.5/0.6; inverters 4/0.5, 2/0.6 and 12/0.5, 4/0.6; complement 2/0.5, 1/0.6 | 3.4 | 0.56 / 0.55 | +0.14 (ff_hot) | 128 (60,592) | 125 (78,419) | 787 |
| c: each line a NOR of the bit and its copy delayed by two inverters, no feedback | NOR PMOS 24/0.5 + 24/0.5, NMOS 3.5/0.6 (bit) and 1/0.6 (copy), tie 0.5/0.6; complement 4/0.5, 2/0.6; delay inverters 1/0.5, 0.5/0.6 | 3.4 | 0.65 / 1.34 | -1.22 (ss_hot, b falling) | 128 (69,828) | 126 (80,753) | 903 |
| d: on line from an inverter whose input falls late, off line a NOR of the on line and the complement | delay inverter 0.5/2.5 and 2/0.6, then 4/0.5, 2/0.6; on inverter 12/0.5, 4/0.6; NOR 24/0.5 + 24/0.5, 3.5/0.6 (complement) and 1/0.6 (on line), tie 0.5/0.6; complement 4/0.5, 2/0.6 | 3.8 | 0.63 / 0.60 | -0.12 (ff_hot, b rising) | 128 (73,401) | 128 (82,688) | 924 |

Edges, crossings and the make-before-break lead come from benches/driver_block.sp at the four
corners with each candidate as the driver, on the schematic. The gmin points are the points of
one low-range sweep (`dc vcode 0 127 1` with `.options klu`, the transistor sweep of
helm/model_bench.py) that ran dynamic gmin stepping, the first point included, counted from
ngspice's "Starting dynamic gmin stepping" notes, with the Newton iterations of `rusage`. They
ran on the whole circuit with every leaf extracted (the netlist that `signoff sim
signoff/helm_current.toml transfer --corner tt` writes, on commit 47920cf, under each corner's
models and options as signoff writes them), with the 28 driver
devices of the extracted hc_array removed and the candidate, as schematic, put on the same nets;
the two hc_inv row is that netlist as extracted. One sample is the analysis time of the low and
the high range sweep at tt, each one ngspice thread, three or four run side by side on the
shared 8-core machine. No sweep held a point by the transient fallback.

Every candidate falls back at every point at tt, five times as often as the two hc_inv, and a
sample takes four to five times as long; at ss_cold every driver falls back at 124 to 127 of the
127 steps. Single steps from code 14 to 34 at tt (each step a two-point sweep from a fresh
operating point, on the same netlist) show why the order can't be designed into the sweep:

| Driver on the array's lines | Steps that fell back, of 20 |
|---|---|
| two hc_inv | 7, each a step that turns the b0 unit off |
| two hc_inv, PMOS 10 % wider | 6 |
| two hc_inv, the off line's inverter twice as wide | 6 |
| two hc_inv, the on line's inverter twice as wide | 19, turning units on as well as off |
| two hc_inv, both twice as wide | 20 |
| behavioural lines (tanh steps flat at the rails), on from the bit and off from on | 20 |
| behavioural lines, both from the bit | 18 |
| behavioural lines, cross-coupled NOR | 20 |
| candidate a | 11 of the first 12 (the run was stopped there) |
| candidate d, its delay PMOS 0.5/2 um | 20 |

The steering lines drive only gates, and the kit's model has no gate current, so in DC the driver
is decoupled from the array: the array sees, iteration by iteration, the gate voltages that the
driver's own Newton iteration passes through, overshoots included. Behavioural lines that land
on their rails without overshoot lose nearly every step in every order, and doubling the on
line's inverter alone loses the steps that turn a unit on, which the order did not touch. So the two hc_inv of
4/0.5 and 2/0.6 um are a fortunate case of that sequence, not an order that a driver can be built
to: the sweep's convergence from its neighbour is the array's and the solver's, and its cure
belongs to the sweep (signoff/pending: sweep_time). No candidate lowered the fallbacks, so the
chosen driver is the one that best meets the edge and the make-before-break order: b, the only
one with the make first at all four corners, with the most margin on the edge and the smallest
area (68 um of gate width against 96 um for a). Its cost is the sweep: the linearity sample at tt
takes about 790 s of analysis against 184 s.

That cost decides where hc_driver goes. The 30 linearity samples of CI would take about 6.5
CPU-hours with it, more than three hours on a 2-core machine, where CI has two. So the drawn array
keeps the two hc_inv a bit, and hc_driver stays a leaf of its own, with its schematic, its bench
and its rows (driver_edge, driver_mbb, run on the schematic), until the sweep can take it
(signoff/pending: sweep_time, driver_in_array). It is not drawn: a drawn cell that no level
above places would be judged for nothing.

What it would do to the kicks was measured in a copy run: the coupling bench
(benches/array_coupling.sp with helm/post_coupling.py, as in the product) on the extracted hc_array
with its 28 driver devices removed and seven hc_driver, flattened from the schematic, put on the
same nets, against the extraction as it is. The copy's array netlist matched the generator's with
hc_driver in netgen, and ran through a copy of signoff/core.toml whose hc_array entry named it as
`extracted` (`signoff sim COPY.toml array_coupling --corner C`). The driver's own devices carry no
drain areas or wiring there.

| Figure, up / down step | tt, hc_inv | tt, hc_driver | ss_hot, hc_inv | ss_hot, hc_driver | ss_cold, hc_inv | ss_cold, hc_driver | ff_hot, hc_inv | ff_hot, hc_driver |
|---|---|---|---|---|---|---|---|---|
| vbp kick (mV) | 0.954 / 0.951 | 1.024 / 0.959 | 0.883 / 3.377 | 0.928 / 0.878 | 0.943 / 1.261 | 0.971 / 0.896 | 0.970 / 0.900 | 1.082 / 1.017 |
| vbpc kick (mV) | 12.4 / 68.3 | 15.0 / 11.9 | 10.5 / 127.6 | 12.2 / 10.8 | 11.5 / 86.6 | 13.5 / 8.7 | 13.4 / 52.9 | 16.7 / 14.9 |
| rep kick (mV) | 3.04 / 2.53 | 2.90 / 2.76 | 2.85 / 2.32 | 2.71 / 2.60 | 3.01 / 2.22 | 2.79 / 2.64 | 3.08 / 2.79 | 3.01 / 2.88 |
| code current 500 ns after the step (LSB) | 0.021 / 0.020 | 0.020 / 0.018 | 0.021 / 0.022 | 0.020 / 0.016 | 0.020 / 0.020 | 0.019 / 0.018 | 0.022 / 0.020 | 0.021 / 0.018 |
| b6 lines' crossing (V) | 0.53 / 2.48 | 1.27 / 0.84 | 0.48 / 2.27 | 1.13 / 0.75 | 0.37 / 2.18 | 0.87 / 0.58 | 0.67 / 2.77 | 1.61 / 1.06 |
| b0 lines' crossing (V) | 0.36 / 2.65 | 0.89 / 1.56 | 0.32 / 2.42 | 0.79 / 1.36 | 0.24 / 2.34 | 0.57 / 1.00 | 0.48 / 2.95 | 1.20 / 1.99 |

With hc_driver the 127 -> 0 step no longer cuts the units off: the lines cross low on both edges,
vbpc's kick on that step falls from 53 to 128 mV to 9 to 15 mV, and vbp's from 3.38 mV (ss_hot) to
under 1 mV. On the 0 -> 127 step vbp moves a little more than with hc_inv (1.02 and 1.08 mV at tt
and ff_hot, over the row's 1 mV), and rep stays at 2.6 to 3.0 mV in both directions, as R7-1
foresaw: rep's kick is its coupling to the lines, which the layout must shield. The copy runs took
34 to 47 s of CPU a corner against 22 to 36 s with hc_inv.

## A retry ran the whole range again, one code at a time

In the clean-clone CI run of 0f6614c, mismatch samples 23 and 28 of the linearity bench each held
one point of the low range that KLU reached only through the transient fallback. The bench then
ran all 128 codes of that range again, each from a fresh operating point, which took about 20
minutes a sample. Sample 23 alone, rebuilt as signoff runs it (its header with `.option seed=23`
and the extracted cells written by `signoff sim signoff/helm_current.toml linearity --corner tt
--samples 2`, then `python3 -m helm.linearity_bench` at tt), did the same: the low range's sweep
took 2.3 minutes, its 128 codes one at a time 15.5 minutes (code 40 needed Sparse), the high
range 2.2 minutes, 1229 s in all.

The sweep (sweep_job in helm/model_bench.py) now solves only the failing code again. Each point
that ngspice solves writes a mark into the log: a resistor across the code source whose
safe-operating-area limit every point exceeds, so that with `.options warn=1` ngspice prints its
voltage, the code plus 1 V, after the point. The notes of a fallback stand before the mark of
their own code, so a point that only the transient fallback reached is located to its code; a
stop is located by the points the deck writes before it quits, checked against ngspice's
`vcode = N` note. The points before the failing code are kept, that code is solved alone from a
fresh operating point with Sparse, and the sweep goes on from the next code with KLU. A code that
fails both solvers ends the bench; a log whose marks do not match the sweep file, or a short file
with no stop in the log, fails too (tests/test_sweep_retry.py, with a stand-in for ngspice and
with ngspice on a behavioural stand-in of the DAC).

Sample 23 again, the same way: 477 s. The two extra elements of the deck changed which points
fall back: the low range swept clean, and in the high range codes 80 and 110 were reached only by
the transient fallback; each was solved alone with Sparse (27 and 33 s) and the sweep went on
from 81 and from 111 (53 and 11 s). The curves of the two runs agree within 2.2e-7 LSB at every
code of both ranges, and the figures within 1e-7 LSB. `signoff sim signoff/helm_current.toml
linearity --corner tt --samples 2` gives samples 1 and 2 as before.

## Why every point at ss_cold falls back

The model bench's transistor sweep falls back to gmin stepping at 125 of the 128 points of one
range at ss_cold: sweep_job of helm/model_bench.py on the low range in four chunks of 32 codes, two
at a time, took 268 s, with the corner's header as signoff writes it (`signoff sim
signoff/helm_current.toml transfer --corner ss_cold`) and the extracted leaves of `signoff sim
signoff/helm_current.toml linearity`; the chunks' first points are operating points anyway.
Short sweeps of a few codes (the same deck, ngspice alone, the header's corner changed where the
table says so), each point counted, place it:

| Sweep (KLU, whole circuit, extracted leaves) | Fallbacks |
|---|---|
| ss, 3.0 V, -40 C, codes 16 to 22, 60 to 66 and 100 to 106 | every step |
| ss, 3.0 V, 27 C, codes 16 to 20 | 3 of 4 steps |
| ss, 3.0 V, 85 C (ss_hot), codes 16 to 22 | every step |
| ss_hot, codes 100 to 106 | none |
| ss, 3.6 V, -40 C, codes 16 to 22 | every step |
| tt devices, 3.0 V, -40 C, codes 16 to 20 | none |
| tt, codes 16 to 22 | 2 of 6 steps (19 to 20, 21 to 22) |
| ss_cold, code 17 held, x driven by 0 to 4 uA from a bench source | none |
| ss_cold, code 17 solved again five times | none |

So it is the slow process, worst where it is cold, and the step of a code, not the circuit's
state: the same point solves again from its own solution at once. A probe compiled with OpenVAF
(a zero-current Verilog-A device that prints its node's voltage at every load) on each of the 460
nodes of the whole circuit showed the Newton iterates of the step from code 17 to 18 at ss_cold,
after the first point had converged:

- iterate 2: b0 and b1 flip, so both inverters of each bit are evaluated with their input
  flipped and their output where it was. Without $limit in the kit's PSP103 the next solve puts
  the lines far outside the rails: b1_on at -47 V, b0_on at +27 V;
- iterates 3 to 6: the lines ring back; at iterate 6 b1_off has reached 3.0 V (dump switch M4 of
  the two b1 units off) while b1_on swings through +0.97 V, so M3 (source at 1.40 V) is off too;
- iterate 7: hc_cell's cascode_drain of both b1 units, the common source of the steering pair, is
  held by nothing but the two off switches' leakage and the cascode's output conductance. The
  solve sends it to 1.06e5 V, and the units' unit_drain, x, dp and dn follow to hundreds of volts.
  Newton does not come back within itl2 (nor within 1000 iterations), and ngspice starts gmin
  stepping from zero (about 540 iterations, 4 s a point at ss_cold).

At tt the failing steps go the same way (at 21 to 22 the b0 unit's cascode_drain reaches 19 V and
its unit_drain 263 V), but on most steps the iterates come back: with the lower threshold of tt
the off pair leaks enough to hold the node near its range. The node is not held by leakage in any
static state: at every code one switch of each pair is on. The both-off state exists only in the
Newton iterates that follow a bit flip, whatever the bit drivers are, since any CMOS driver whose
input flips rail to rail is thrown out of the rails by an unlimited Newton step; a make-before-break
driver orders the lines in time, which a DC iterate does not see.

What was tried on the step at ss_cold, none of which removed a fallback: itl2 = 200 and 1000;
reltol = 1e-3, abstol = 1e-10, vntol = 1e-4; gshunt = 1e-12 and 1e-10 (which moves the
output by 2 and 190 nA, since it loads every internal node of every device); gmin = 1e-9 (the
kit's PSP103 ignores it: the output moved by less than 1 pA); gminsteps = 0 (source stepping failed at
every point and ngspice fell to the transient fallback); the bit pins driven through a pair of
diodes, whose junction limiting was meant to slow the pins; ideal inverters (a tanh source behind
1 kohm) in place of hc_inv; taking the code step at a lower supply within one sweep (the supply
lowered to 2.0 V or 1.5 V in steps of 0.2 V, the code stepped there, the supply raised again: 3 of
11 and 2 of 17 steps still fell back); and a keeper in a copy of the hc_cell schematic (two NMOS in series
from cascode_drain to dump, gated by the on and off lines, so that cascode_drain is held when
both switches are off). With the keeper the first operating point at ss_cold did not converge
with KLU, and at tt the steps 16 to 20 fell back as often as without it (2 of 4), since there the
runaway went through the cascode rather than a both-off pair. `itl2 = 12` with `itl1 = 300` made
the seven ss_cold points 28 % cheaper (2709 against 4460 iterations) by giving up the hopeless
step sooner, but it is a trade on the dynamic gmin stepping that itl2 also bounds, and was not
taken. The sweep's cost at ss_cold is therefore the cost of a fresh operating point at each code
until the DC sweep can limit its Newton steps; it stands in signoff/pending as sweep_time.

## Iteration limits of the sweep crawled at ss_hot

ngspice gives a sweep point itl2 = 50 Newton iterations from its neighbour before it falls back to
gmin stepping, and an operating point itl1 = 100. A point that a bit flip throws out of the rails
(above) seldom comes back within 50, so those iterations are lost at every fallback. With
`.options itl1=300 itl2=12` the low-range sweep (`dc vcode 0 127 1` with KLU on the whole circuit,
every leaf extracted, the deck of "The bit drivers broke before they made" with the drawn hc_inv
pairs, run with ngspice at each corner's models, temperature and supply) gave:

| Corner | Gmin points, default | Iterations, default | Gmin points, itl1=300 itl2=12 | Iterations | Largest difference of the curves |
|---|---|---|---|---|---|
| tt | 25 | 16,056 | 25 | 13,903 | 1.5e-6 LSB |
| ss_hot | 58 | 33,286 | 57 | 25,468 | 1.5e-6 LSB |
| ss_cold | 128 | 81,783 | 126 | 38,053 | 1.2e-6 LSB |
| ff_hot | 30 | 21,402 | 32 | 16,730 | 2.2e-6 LSB |

The model bench at ss_cold then took 581 s of CPU against 1213 s (`signoff sim
signoff/helm_current.toml model --corner ss_cold`, the same figure within 4e-7 LSB). But in the
2-core CI run of that commit the model bench's sweep of codes 0 to 31 at ss_hot stopped moving at
code 20: its gmin stepping ran for more than 15 minutes without finishing, and a copy of the deck
did the same, while the deck with the default limits went past it. itl2 also sets how dynamic gmin
stepping adapts its step (it grows the step only after a solve of at most itl2 / 4 iterations and
shrinks it after one of more than 3 itl2 / 4), so with itl2 = 12 a hard point can creep through
gmin in ever smaller steps. The limits were taken out again, and the CI run was restarted with
ngspice's defaults. A shorter itl2 alone, or a cap on a sweep's Newton iterations, is left for the
sweep's own work (signoff/pending: sweep_time).

## A staircase in place of the DC sweep

Timing each point of the low-range sweep at tt (nominal, every leaf extracted, KLU, a copy of the
transfer deck with `dc vcode 0 127 1` and the sweep marks of the model bench, its log stamped line
by line) showed where a curve's time goes: the 103 points that converge from their neighbour took
8.3 s together, the 24 fallbacks 93 s (3.1 to 6.1 s each, about 0.6 s of failed Newton steps and
3 s of gmin stepping from zero), and the first operating point 6.6 s. Three more changes to the
sweep left it as it was: itl2 = 12, 20, 25 and 30 (25 fallbacks each, 96 to 101 s against 110 s),
gmin = 1e-9 and 1e-7 (24 fallbacks, the same time), and sweeping the even and the odd codes apart
(20 and 19 fallbacks in their first 64 points, stopped there).

A transient does what the sweep cannot: between two points each node sees its capacitance as a
conductance C/dt to where it was, so a short step across an edge keeps Newton's iterates near the
last solution. The staircase holds each code for 10 us and steps the pins with the bench's own
2 ns edges. The breakpoint at each edge puts steps of 0.2 ns across it, and with `.options
trtol=1e4` the truncation error no longer limits the step, so after the edge the step doubles, from
0.16 ns to the 4 us of tmax, about 21 points a code. The last steps of a hold are then far longer
than any time constant of the circuit and the value at its end is the DC solution. Copies of the
transfer deck (codes 14 to 34, low range, the same corner files and extracted leaves) gave:

| Deck | Corner | Time for 21 codes | Points a code | Largest difference from the DC sweep |
|---|---|---|---|---|
| DC sweep | tt | about 34 s (its 20 steps took 27 s within the whole sweep) | 1 | |
| staircase, trtol as set (7), hold 20 us, tmax 5 us | tt | 54 s | 98 | 8.7e-7 LSB |
| staircase, trtol 1000, hold 20 us, tmax 5 us | tt | 20 s | 32 | 4.8e-7 LSB (against the run above) |
| staircase, trtol 1e4, hold 10 us, tmax 4 us | tt | 16 s | 21 | 3.9e-6 LSB |
| staircase, trtol 1e7, hold 4 us, tmax 1 us | tt | 18 s | 20 | 2.5e-5 LSB |
| staircase, trtol 1e7, hold 0.5 us, tmax 0.2 us | tt | 14 s | 16 | 0.011 LSB (not settled) |
| staircase, 50 ns edges, trtol 1000, hold 40 us | ss_cold | stopped: timestep too small | | |
| staircase, 200 ns edges | tt | stopped: timestep too small | | |
| bits as smooth tanh edges with no breakpoints, tmax 1 to 5 us | tt | stopped: timestep too small | | |
| DC sweep | ss_cold | 91 s | 1 | |
| staircase, trtol 1e7, hold 10 us, tmax 4 us | ss_cold | 20 s | 21 | 4.0e-6 LSB |

The times include ngspice's start and the first operating point, about 6.5 s. The edges must stay
short. A time step whose Newton iteration fails is tried again from the failed iterate, since
the kit's OSDI devices read the node voltages themselves and nothing restores the last solution,
so a step that has to cross a whole bit flip (a slow edge taken in long steps, or an edge without
a breakpoint) never recovers and ngspice stops with "timestep too small". With 2 ns edges no step
failed in any of these runs.

A change of range swings the output across both mirrors and settles more slowly: at the end of
the first hold of the high range the output still moved by 2e-3 LSB over its last long step. So
code 0 of the high range is held twice and only the second hold is kept (helm/staircase.py). The
whole staircase of both ranges (257 holds) then agreed with the two DC sweeps within 6.3e-6 LSB in
the low range and 2.1e-5 LSB in the high at tt, and within 5.2e-6 LSB (low range) at ss_cold,
each run taking about 150 s with six other simulations sharing the machine.

The benches keep the sweep as their fallback and judge every hold before they keep its end: the
end must agree with the point one long step earlier (at least 1 us before it) within 1e-3 LSB. A
hold that does not, a transient that ends early, a missing or garbled table, or an operating
point reached only by ngspice's transient fallback ends the staircase, and both ranges are then
swept as before, with the reason in the bench's log. The product benches with the staircase gave:

- linearity, samples 1 and 2 at tt (`signoff sim signoff/helm_current.toml linearity --corner tt
  --samples 2`): 300 s of CPU for both, against about 220 s a sample for the two sweeps on an idle
  core and 325 s a sample in the 2-core CI run of 5f7cc66. The same samples swept with
  sweep_job gave the same worst DNL, INL and zero-code output within 1.1e-5 LSB, and curves within
  2.1e-5 LSB;
- model, every corner (`signoff sim signoff/helm_current.toml model --corner C`): model_agreement
  0.0088 to 0.0095 LSB as before; 162 s of CPU at ss_cold against 1213 s with the sweeps, and
  420 s for tt, ss_hot and ff_hot together. No hold fell back to the sweep.

## Drawing hc_driver

The first drawing of hc_driver (layout/hc_driver.tcl) failed the kit's DRC at two places, M2.b:
each fed-back line's via onto its NOR gate had a 0.3 um Metal2 pad, which came 0.19 um from the
other fed-back line's track, against 0.21 um. The 0.22 um tracks themselves enclose the vias, so
the pads were taken out; DRC is then clean, LVS matches and the driver rows are met on the
extracted cell (doc/layout.md, "hc_driver").

## The bit drivers in the array

With the staircase, a bit driver no longer decides how often a whole-circuit curve restarts from
zero, so the make-before-break driver hc_driver (candidate b of "The bit drivers broke before they
made") went into the array: seven cells of 14.0 x 22.02 um side by side under the grid, each line
on Metal2 up to its own Metal3 track (doc/layout.md). The array grew from 21,586 to 23,689 um2; DRC
is clean and LVS matches the generated netlist, which now names one hc_driver a bit. The drawn b6
line is 1.09 pF (on) and 1.12 pF (off) of wiring, the load the driver was sized for.

`signoff run signoff/core.toml` on that commit gave, at the four corners:

| Figure | With the hc_inv pairs | With hc_driver |
|---|---|---|
| slower edge into the b6 line (inv_edge), line loaded to ground | 4.7 to 9.2 ns | 2.08 to 3.44 ns |
| make before break at the switch's conduction level (driver_mbb), line loaded to ground | (breaks first on the 127 -> 0 step) | 0.086 to 0.657 ns |
| vbp's kick, 0 -> 127 | 0.88 to 0.97 mV | 0.91 to 1.07 mV |
| vbp's kick, 127 -> 0 | 0.90 to 3.38 mV | 0.87 to 1.01 mV |
| vbpc's kick, worse step | 53 to 128 mV | 9 to 15 mV |
| rep's kick, 0 -> 127 and 127 -> 0 | 2.85 to 3.08 and 2.22 to 2.79 mV | 2.66 to 2.96 and 2.57 to 2.84 mV |
| code current 500 ns after the step | within 0.022 LSB | within 0.019 to 0.021 LSB |

On its bench each bit now made before it broke on both edges, and vbpc's kick fell to a tenth;
the sections below show that the coupling between the lines of a pair undoes the first in the
array. The lines of a pair cross at 0.3 to 1.9 V in the array, higher than on the driver's bench with the b6 load alone
(0.47 to 0.68 V), and vbp's kick still passes 1 mV by up to 7 % at tt and ff_hot, so
array_vbp_kick stays in signoff/pending with rep's kick; both are left to the layout's shields and
balance (R7-1).

The driver costs the whole-circuit benches time: two linearity samples at tt took 177 and 193 s
each with hc_driver against about 150 s with the hc_inv pairs (`signoff sim
signoff/helm_current.toml linearity --corner tt --samples 2`, three cores shared), 90 against 66 s
a sample on the schematic (the same with `--schematic`, on copies of the two arrays), and 208
against 139 s in the 2-core CI runs (below). The
whole-circuit rows at tt gave the figures they had (`signoff sim signoff/helm_current.toml transfer
settle power amp_ri model --corner tt`): output error 0.560 %, settling 256 and 392 ns, 1.692 mW,
1706 ohm and the model within 0.0091 LSB. In the 2-core CI run of e68d3ab one linearity sample of
30 (sample 29) reached its first operating point only by source stepping, after dynamic and true
gmin stepping had failed; with the hc_inv pairs (30b01aa) no sample needed it. The staircase runs
on from that point, and no operating point anywhere fell to ngspice's transient fallback.

The coupling bench's waveforms at tt (build/signoff/core/spec/array_coupling/tt/coupling_wave.txt)
show why the lines cross higher in the array than on the driver's bench. Half of a steering line's
wiring capacitance is to its own partner, which runs beside it in every row: of b6_on's 1091 fF,
513 fF is to b6_off and 331 fF to b5_off, and 81 fF to the supplies (the array's extraction). The
driver's bench loads each line with 1.1 pF to ground. In the array the falling line pushes its
partner below ground until the partner's driver NMOS junction clamps it (-0.68 to -0.92 V over the
four corners), and the partner, rising, pulls the falling line back up by 0.4 to 1.1 V for about a
nanosecond after it has passed the conduction level. The first hc_inv pairs showed the same
coupling, worse: -0.92 to -1.00 V below ground and up to 0.86 V above vdd, where hc_driver's lines
stay within 0.03 V of vdd. A shield between the two lines of a pair, or wider spacing, would take
most of this coupling away; it belongs with rep's shields to the array's layout work (R7-1,
signoff/pending: core:spec:array_vbp_kick).

## What the drivers cost CI, and what was tried against it

The 2-core CI run went from 57.5 minutes (30b01aa, the staircase with the hc_inv pairs) to 77.7
minutes (e68d3ab, hc_driver in the array), against the plan's 65 (doc/review.md, "CI time on 2
cores"). The staircase takes as many timepoints as before (5,499 against 5,456 in linearity sample
5) but more Newton iterations at each: a copy over codes 14 to 34 at tt took 1768 transient
iterations with hc_driver against 1420, and 679 against 487 for its operating point, where each
NOR's feedback from the other line has to settle within the step; the array also holds 140 more
devices. Three changes were tried against it:

| Change | Measured | Taken |
|---|---|---|
| each range's staircase on its own core in the model bench | the replica fault from 606 to 458 s when it runs alone; nothing in the spec check, where two corners already run at once | yes (e68d3ab) |
| holds of 6 us with tmax 2 us, and 8 us with tmax 3 us (whole staircase, both ranges, tt) | 5,307 and 5,435 points against 5,455; with 6 us five holds of the high range were still moving by 1.0e-3 to 2.0e-3 LSB at their end, which the bench refuses | no |
| edges of 10 and 20 ns in place of 2 ns (codes 14 to 34) | 394 and 374 points against 441, 7 % fewer iterations at tt; a 50 ns edge had stopped with "timestep too small" at ss_cold | no: too little for the risk of a step that has to cross a whole bit flip |

So the 65 minutes are not met with the make-before-break driver in the array (signoff/pending:
ci_time), while the run stays within CI's 120 minutes with 42 to spare for the modes and the macro.

## The driver makes before it breaks on its bench, not in the array

hc_driver's bench loaded each line with 1.1 pF to ground, while in the drawn array 0.51 pF of it is
to the other line of the pair (above). Read against the array itself, the coupling bench's
waveforms in the 2-core CI run of e68d3ab, with each corner's conduction level from the driver
bench (0.73 to 0.81 V), show the rising line passing the conduction level 0.5 to 1.9 ns before the
falling line reaches it: on all 14 edges (7 bits, both steps) at tt and ff_hot, on 2 of 14 at
ss_cold and 3 of 14 at ss_hot. The rising partner holds the falling line up through their mutual
capacitance, so the make comes late, and the slowest edge in the array reaches 5.51 ns at ss_hot.
With 0.51 pF between the lines in its bench (benches/driver_block.sp) the driver's rows read:

| Corner | inv_edge (ns), ground load | with the partner coupling | driver_mbb (ns), ground load | with the partner coupling |
|---|---|---|---|---|
| tt | 2.24 | 3.77 | 0.236 | 0.148 |
| ss_cold | 2.51 | 3.72 | 0.493 | 0.762 |
| ss_hot | 3.44 | 5.78 | 0.657 | 0.889 |
| ff_hot | 2.08 | 3.47 | 0.086 | -0.564 |

The bench still reads better than the array at tt, since in the array each line also couples 0.33
pF to a line of the next bit and all bits switch at once. Both rows now miss and stand in
signoff/pending. The driver still holds the lines near their levels far better than the first
inverter pairs (vbpc's kick 9 to 15 mV against 53 to 128 mV, no overshoot above vdd), but making
before breaking in the array needs either a shield between the two lines of each pair, which
takes the mutual capacitance away, or more delay before the rising line leaves its level.

A first look at the cure on the schematic (a copy of hc_driver's netlist under the driver bench
with the partner coupling, `signoff sim signoff/core.toml driver_block --schematic`; not drawn,
not in the array, not in the product):

| hc_driver sizes | inv_edge (ns), four corners | driver_mbb (ns), four corners |
|---|---|---|
| as drawn (feedback PMOS M4, M13 4 um; line inverters 12/4 um) | 3.44 to 5.71 | -0.33 to +1.05 |
| feedback PMOS M4, M13 1 um | 3.65 to 5.99 | +0.66 to +1.59 |
| feedback PMOS 1 um, line inverters 16/8 um (M10, M19 / M11, M20) | 1.28 to 2.51 | +0.73 to +1.47 |

A weaker feedback PMOS raises the line only once its partner is well below the conduction level,
and a stronger line NMOS holds the falling line down against its rising partner, which removes the
bounce that made the slow edge. Whether it holds in the array, where each line also couples to the
next bit's line, what it costs the staircase, and the larger cell are still to be measured; a
shield between the lines of a pair would remove the cause instead.
The next section measures it in the array and draws the cure.

## The driver sized against its partner, in the array

The array's own waveforms now give the make before break (the coupling bench, row array_mbb in
signoff/core.toml; helm/post_coupling.py). The bench ramps the gate of one probe switch, biased as
on the driver's bench (source at 2.0 V, drain at the level of x), from 1.2 V to 0.3 V over the
transient and takes the gate voltage at which it carries the unit current as the conduction level
(0.75107 V at tt against the driver bench's DC sweep, 0.75113 V). For each bit and both steps the
make is the last time the falling line passes that level, so a line that its rising partner pulls
back above it has not made yet, and the break is the first time the rising line passes it. The
row reads the worst of the 14 edges.

Sizes were first tried on copies of the coupling bench's extracted array with the driver's device
widths edited in the netlist (the drawn wiring kept; not drawn, not in the product), four corners,
make taken at the first pass:

| hc_driver sizes (feedback PMOS M4, M13; line PMOS M10, M19 / NMOS M11, M20) | make before break, worst of 14 edges (ns), tt / ss_cold / ss_hot / ff_hot | slowest line edge in the array (ns) | vbp kick (mV) |
|---|---|---|---|
| as drawn before (4 um; 12/4 um) | -1.57 / -0.89 / -1.69 / -1.79, 14, 2, 3 and 14 edges of 14 break first | 6.64 (ss_hot) | 0.91 to 1.07 |
| 1 um; 16/8 um | +0.61 / +0.73 / +1.01 / +0.53 | 4.32 | 1.06 to 1.26 |
| 1 um; 16/12 um | +0.68 / +0.78 / +1.09 / +0.61 | 4.04 | 1.10 to 1.31 |
| 2 um; 16/8 um | +0.51 / +0.63 / +0.87 / +0.42 | 4.34 | 1.07 to 1.25 |
| 1 um; 12/8 um | +0.71 / +0.84 / +1.18 / +0.61 | 5.44 | 1.07 to 1.26 |
| 1 um; 12/4 um | -1.29 / +0.68 / +0.91 / -1.57 | 6.44 | 0.96 to 1.14 |
| 4 um; 16/8 um | +0.45 / +0.58 / +0.78 / +0.37 | 4.36 | 1.07 to 1.24 |

The line NMOS is what cures it: it holds the falling line down while its partner rises through
0.51 pF, and a wider line PMOS keeps the edges within the 5 ns budget. The weaker feedback PMOS
adds little once the NMOS is wide, and would have meant redrawing both NOR gates, so the drawn
driver kept its NOR and took 16/8 um line inverters first (a helper's redrawing, in the same 14.0 x
22.02 um). In the drawn array the first pass then led at every corner but ff_hot's b6 (-0.52 ns),
and with the make taken at the last pass tt failed too (-0.41 ns at tt, -0.66 ns at ff_hot): the
rising partner pulled 10 of 14 falling lines at tt and 11 at ff_hot back above the conduction
level, up to 0.885 V and 1.23 V, for about a nanosecond after they had passed it. Edited copies of
that drawn array gave, with the make at the last pass:

| Line PMOS / NMOS | array_mbb (ns), tt / ss_cold / ss_hot / ff_hot | edges that re-cross | slowest line edge (ns) |
|---|---|---|---|
| 16 / 8 um (drawn) | -0.41 / +0.57 / +0.78 / -0.66 | 10, 0, 0, 11 | 4.32 |
| 12 / 8 um | +0.57 / +0.71 / +0.97 / -0.27 | 0, 0, 0, 7 | |
| 12 / 12 um | +0.63 / +0.73 / +1.03 / +0.54 | none | 5.11 |
| 16 / 12 um | +0.53 / +0.63 / +0.87 / +0.46 | none | 4.02 |
| 16 / 16 um | +0.58 / +0.65 / +0.92 / +0.52 | none | 3.90 |
| 10 / 10 um | +0.69 / +0.82 / +1.16 / +0.59 | none | 6.09 |
| 12 / 16 um | +0.66 / +0.75 / +1.06 / +0.58 | none | 5.00 |

16/12 um is the smallest change that holds every falling line below the level at all four corners
with the edges well within 5 ns, and it was drawn (M11 and M20 as four 3 um fingers beside a
separate M9).

Every sizing that makes before it breaks raises the kicks on vbp and rep a little: for about half
a nanosecond both switches of a unit conduct and both lines are low together, and their
common-mode dip couples into vbp and rep as the lines' common-mode rise did before. vbp's kick
went from 0.91-1.07 mV to 1.07-1.31 mV, rep's from 2.66-2.96 mV to about 3.0-3.5 mV. Both rows
stay pending for the layout's shields and the balance of each pair's coupling onto vbp (R7-1).

## A 5 ns edge for the staircase

After each edge's end ngspice starts again from a tenth of the edge's last step and doubles the
step up to tmax, so the edge sets how many points a hold takes. The earlier trial of 10 and 20 ns
edges ("What the drivers cost CI") looked at codes 14 to 34 only and saw 7 % fewer iterations; the
whole range shows more. Copies of linearity sample 1's staircase at tt (drawn leaves as on
e22027f, the low range's 128 codes alone, one ngspice each, `rusage all`):

| Deck | Points | Transient iterations | Time (s) | Largest difference from the 2 ns deck |
|---|---|---|---|---|
| 2 ns edges (as the bench ran) | 2,743 | 11,206 | 103 | |
| 10 ns edges | 2,378 | 8,849 | 82 | 4.8e-6 LSB |
| 20 ns edges | 2,237 | 8,064 | 77 | 5.1e-6 LSB |
| 20 ns edges, holds of 8 us | 2,172 | 7,938 | 78 | 4.1e-6 LSB |
| 2 ns edges, codes in Gray order (one bit a step) | 2,731 | 11,002 | 108 | |
| 2 ns edges, Gray order, holds of 6 us, tmax 2.4 us | 2,639 | 10,818 | 100 | |
| 2 ns edges, maxord = 1 | 2,680 | 12,074 | 107 | 1.0e-5 LSB |
| 20 ns edges, maxord = 1 | stopped at 720 us: timestep too small | | | |

Five of these ran at once, so the times carry some contention; the iterations do not. The model
bench with 20 ns edges (`signoff sim signoff/helm_current.toml model --corner C` on a copy) then
ran every hold settled at ss_cold, ss_hot and ff_hot, within 3.7e-5 LSB (high range) and 3.9e-6
LSB (low) of the same decks with 2 ns edges, in 65 to 80 s a range against 90 to 103 s.

With the wider line inverters of the new hc_driver (copies with 16/8 um edited into the
extraction) the 20 ns staircase stopped with "timestep too small" 6 ns into an edge at tt, at
codes 48 and 56, steps on which four and three bits turn off at once: a longer step across the flip takes Newton
too far (the cause in "A staircase in place of the DC sweep"). 10 ns passed there at tt (8,155
iterations against 10,415 with 2 ns) and at ss_cold, ss_hot and ff_hot in both ranges, every hold
settled. So the staircase's edge was made 10 ns (helm/staircase.py), and a staircase that fails is run
once more with 2 ns edges, logged, before the bench falls back to sweeping. With the drawn 16/8 um
driver, the low range at ss_cold took 8,255 iterations and 90 s against 10,681 and 104 s for the
first drawn driver with 2 ns edges (two decks side by side on an otherwise idle machine): 23 %
fewer iterations, 14 % less time, since the array now holds 56 more device fingers and 392 more
equations. Holds of 8 us took 2 % fewer iterations than 10 us (ss_cold and ff_hot, high range)
and were not taken.

With the final driver (line NMOS of 12 um, "The driver sized against its partner, in the
array") 10 ns edges stopped with "timestep too small" too: at tt in linearity samples 1 and 2
(at 560 us and 80 us) and at ss_cold in both ranges (800 and 480 us), where the 2 ns retry ran.
5 ns edges passed at tt in samples 1 and 2 (17,908 and 17,693 iterations for both ranges, all
257 holds settled) and at ss_cold, ss_hot and ff_hot in both ranges (8,740 to 9,553 iterations,
2,521 to 2,553 points a range), within 3.6e-5 LSB (high range) and 4.4e-6 LSB (low) of the same
decks with 2 ns edges. Side by side on an otherwise idle machine, the low range at ss_cold with
the final driver took 10,343 iterations, 2,715 points and 107.4 s with 2 ns edges and 8,740
iterations, 2,553 points and 94.9 s with 5 ns edges: 15 % fewer iterations, 12 % less time. So
the staircase's edge is 5 ns (helm/staircase.py, EDGE) and the retry keeps 2 ns (RETRY_EDGE);
the 10 ns figures above are kept as the record of the trial.

## The transfer bench took `make` past a minute

`make` ran the transfer bench at tt after the build. On a fresh clone held to two cores it took
76 s: about 8 s to build, about 10 s to extract the leaves, and 50 to 60 s for the deck. Each of
the deck's six operating points starts from zero by dynamic gmin stepping, which takes 6 to 14 s
a point (stdout time stamps, one core, commit 75928b5). The first attempt tried one DC sweep of
the range pin per code, hoping each second point would continue from the first. It took 424 s,
because every sweep's first point fell to true gmin stepping, which failed, before dynamic gmin
stepping completed. That attempt was not kept. Fix: `make` builds only (7.4 s), and the same
bench is `make transfer` (61 s). The test of the README's first command on a fresh clone
(tests/test_readme_make.py) had looked for the bench's output, so CI failed in pytest after the
move; it now checks that `make` leaves the netlists, the array, the layouts and the model built
and up to date (`make -q all`). The deck itself is unchanged. A faster start for its operating
points is not found yet; it would speed CI's transfer runs too (212 s summed on e261610).
