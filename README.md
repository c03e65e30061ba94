# helm-current

helm-current is a 7-bit bipolar current DAC for the summing node of a photodiode readout channel.
It cancels dark current and baseline offset. It is built in IHP SG13G2 on sg13_hv MOS devices for
a 3.0 to 3.6 V supply and -40 to 85 C. A 7-bit offset-binary code sets the output, and code 64
gives zero. The range pin selects an LSB of 1 uA (about +-64 uA) or 5 uA (about +-320 uA).
Output current is counted positive into iout: I_out = (code - 64) x LSB, so the IP sinks current
from the summing node above code 64 and sources it below.

```
 iref 10 uA ──► hc_bias ──vbp, vbpc──┬──────────────────────────┐
                  │  │               ▼                          ▼
 b6..b0 ──► hc_driver ───► hc_array: 127 cascoded PMOS    replica: 64 units,
                  │  │        units in binary groups,        always on
                  │  │        steered to X or to vss               │ 64 Iu
                  │  │               │ code x Iu                   ▼
                  │  └──ibn──────────┼──────────────────────► hc_sink (1:1 NMOS,
                  │                  ▼                          cascoded)
                  │                  X ◄───────── 64 Iu ───────────┘
                  │                  │
                  └──iba──► hc_amp: class-AB input pair, M1 (NMOS) and M3 (PMOS)
                              dp │                       │ dn
                   hc_omirror_p: M5 + 5 x M6    hc_omirror_n: M7 + 5 x M8
                                 └──────► iout ◄─────────┘
 rng ──► hc_inv ──► rngb: segments 2 to 5 of both mirrors on (gain 5) or off (gain 1)
```

The net current into X is (code - 64) x 1 uA. The amplifier takes it at a low input resistance
and copies it, inverted, to iout through output mirrors of gain 1 or 5. Its input pair is sized by
the gm/ID method of "Design Considerations for Current Mode Amplifier in Deep Sub-micron CMOS
Technology" (doc/amplifier.md).

## Results

Every leaf is drawn: the unit array with its replica and bit drivers, the sink, the bias, the
range inverter, the amplifier and both output mirrors (doc/layout.md). The Source column says what
each figure ran on: "extracted leaves" is the whole circuit with every leaf replaced by its
extracted netlist (capacitance only), "extracted core" the earlier whole circuit with only hc_amp
and the two mirrors extracted, "schematic" the whole circuit from the schematics alone, and
"extracted hc_amp" (and so on) a drawn block alone.

The runs are:

- signoff: `.ci/run` held to two cores (`taskset -c 0,1`) on a clean clone of e261610, whose
  `signoff run signoff/helm_current.toml` runs every row at tt, ss_cold, ss_hot and ff_hot and the
  30 mismatch samples at tt, with every leaf extracted ("extracted leaves"), the bit drivers
  making before they break in the drawn array; green in 77.5 minutes, its times in doc/review.md,
  "CI time on 2 cores". Earlier runs of the same on e68d3ab and 3713a1f gave the same figures but
  for the mismatch rows, whose draws follow the order of the extracted devices.
- signoff, drawn core: the same on the commit that added the drawn core, with only hc_amp and the
  two output mirrors extracted ("extracted core").
- core: `signoff run signoff/core.toml` in the same CI run, each drawn leaf alone, extracted; the
  coupling bench in it steps both ways.
- oppoints: `signoff sim signoff/helm_current.toml oppoints --schematic` at the four corners
  (the commit that added the drawn core).
- crossings: `make crossings`, recorded in doc/crossings.md (extracted core; not rerun since).
- mismatch300: `make mismatch300`, before the leaves were drawn (extracted core).
- signoff, 2 cores, earlier: the same held to two cores on 5f7cc66 (the DC sweeps) and 30b01aa (the
  staircase with the first hc_inv pairs), for CI's time only (doc/review.md).

| Figure | Value | Source | Run | Limit |
|---|---|---|---|---|
| Output error at codes 0, 64, 127, tt | 0.56 % of full scale | extracted leaves | signoff | 3 % |
| Output error, worst corner | 0.70 % (ff_hot) | extracted leaves | signoff | 6 % |
| Range ratio, high over low span | 4.9991 to 4.9993 | extracted leaves | signoff | 4.85 to 5.15 |
| Halves agreement, low range | -0.082 to -0.069 % | extracted leaves | signoff | +-1 % |
| Halves agreement, high range | -0.079 to -0.063 % | extracted leaves | signoff | +-1 % |
| Settling, 0 -> 127, high range, to 0.5 LSB | 238 to 301 ns (worst ss_hot) | extracted leaves | signoff | 500 ns |
| Settling, 127 -> 0 (stretch row of the project) | 386 to 448 ns (worst ss_hot) | extracted leaves | signoff | 500 ns |
| Power, tt, 3.3 V, 27 C, code 64, high range | 1.69 mW | extracted leaves | signoff | 2.6 mW |
| Amplifier input resistance at X, code 64, tt | 1706 ohm in both ranges | extracted leaves | signoff | 2000 ohm |
| Zero-code output, mean -/+ 3 sigma, low range | -0.28 to +0.32 LSB | extracted leaves | signoff | +-1 LSB (stretch +-0.5) |
| Zero-code output, mean -/+ 3 sigma, high range | -0.26 to +0.30 LSB | extracted leaves | signoff | +-1 LSB (stretch +-0.5) |
| Worst DNL, 30 samples, low and high range | 0.129 and 0.129 LSB | extracted leaves | signoff | 0.5 LSB |
| Worst endpoint INL, low range, 30 samples | 0.104 LSB | extracted leaves | signoff | 1 LSB (stretch 0.5) |
| Zero-code output, low range, mean -/+ 3 sigma | -0.42 to +0.43 LSB | extracted core | signoff, drawn core | +-1 LSB |
| Worst DNL and INL (low), 299 of 300 samples | 0.205 and 0.137 LSB (samples 148 and 209 were solved later, doc/design-notes.md) | extracted core | mismatch300 | 0.5 and 1 LSB |
| Zero-code output, low and high range, 300 samples | mean + 3 sigma 0.493 and 0.405 LSB; one sample at +0.550 LSB (low) | extracted core | mismatch300 | +-1 LSB (stretch +-0.5) |
| Verilog-A model against transistors, worst code, both ranges | 0.0088 to 0.0094 LSB (worst ff_hot) | model and extracted leaves | signoff | 0.3 LSB |
| Shift of X for a 5 % step of iba, amplifier alone | 16.2 to 18.4 mV | extracted hc_amp | core | 20 mV (own row) |
| PMOS segments against diode at Iq | 0.144 to 0.307 % | extracted hc_omirror_p | core | 0.044 to 0.408 % (own row) |
| NMOS segments against diode at Iq | 0.102 to 0.333 % | extracted hc_omirror_n | core | 0.05 to 0.39 % (own row) |
| NMOS drawn trim, drains at the diode's level | -0.204 % at every corner | extracted hc_omirror_n | core | -0.3 to -0.1 % (own row) |
| Sink output against input at 64 uA | +0.003 to +0.009 % | extracted hc_sink | core | +-0.1 % (own row) |
| Bias copies and unit against 10 uA and 1 uA | +0.39 to +0.55 % (the reference's 50 Mohm) | extracted hc_bias | core | +-1 % (own row) |
| Group centroids; zero-code and INL under a 1 % gradient | 0 pitch; 0 and 0 LSB | placement table, checked against extracted hc_array | core | 0.5 pitch; 0.05 LSB (own rows) |
| Kick on vbp, 0 -> 127 step | 1.12 to 1.31 mV (worst ff_hot), missed at every corner (signoff/pending) | extracted hc_array, hc_bias, hc_sink | core | 1 mV (own row, worse step) |
| Kick on vbp, 127 -> 0 step | 0.97 to 1.14 mV (worst ff_hot), missed at tt and ff_hot (signoff/pending) | extracted hc_array, hc_bias, hc_sink | core | 1 mV (own row, worse step) |
| Kick on rep, 0 -> 127 step | 3.11 to 3.45 mV, missed (signoff/pending) | extracted hc_array, hc_bias, hc_sink | core | 1 mV (own row, worse step) |
| Kick on rep, 127 -> 0 step | 2.79 to 3.11 mV, missed (signoff/pending) | extracted hc_array, hc_bias, hc_sink | core | 1 mV (own row, worse step) |
| Bit driver edge into a drawn steering line | 1.24 to 2.43 ns (worst ss_hot) | extracted hc_driver, the line's coupling to its partner included | core | 5 ns (own row) |
| Bit driver's make before break, on its bench | +0.58 to +1.23 ns (worst ff_hot) | extracted hc_driver, the line's coupling to its partner included | core | 0 ns (own row) |
| Make before break of each bit in the drawn array, both steps | +0.47 to +0.88 ns (worst ff_hot, bit 0 on the 127 -> 0 step) | extracted hc_array, hc_bias, hc_sink | core | 0 ns (own row) |
| b6 against replica mean vdd, code 64, tt | 0.22 uV | rc-extracted hc_array | `make array_ir` | 30 uV (the plan's budget) |
| Smallest Vds - Vdsat, codes 0, 64, 127, both ranges | 0.108 V (ss_hot), 0.109 V (ss_cold), 0.129 V (ff_hot), 0.171 V (tt) | schematic | oppoints | 0.1 V (the plan's budget, not a row) |

The mismatch rows ran on the extracted leaves, where each drawn device draws its own mismatch, as
on silicon. Every row also held at the eight crossings beyond the locked corners with the drawn core
(doc/crossings.md); there the smallest Vds - Vdsat falls to 0.034 V (hc_amp M3 at sf_hot), still in
saturation. The crossings were not rerun with every leaf drawn. Two rows of the project's own miss
on the drawn array and stand in signoff/pending with their attempts: the kick on rep and the kick
on vbp, which passes 1 mV by up to 31 % (doc/design-notes.md).

Each bit of the array is driven by hc_driver (xschem/hc_driver.sch, layout/hc_driver.tcl), which
makes before it breaks on both edges: each line is a NOR of the bit (or its complement) and the
other line, buffered by two inverters, so a line rises only after its partner has fallen. Seven of
them stand in the array's driver row. Half of a drawn line's capacitance is to its partner, whose
rising edge holds the falling line up, so the line inverters are sized against that coupling
(16 um PMOS, 12 um NMOS): in the drawn array each bit's new switch conducts 0.47 to 0.88 ns before
the old one lets go, on both steps at every corner, and the slower edge into the MSB's line takes
1.24 to 2.43 ns (`signoff run signoff/core.toml`; doc/design-notes.md, "The driver sized against
its partner, in the array"). The kicks on rep and vbp stay over 1 mV: while both switches conduct,
both lines of a pair are low together and their common-mode dip couples into both nodes; the
shield that would stop it is in the layout (signoff/pending, R7-1).

The Verilog-A model (model/helm_current.va, compiled with OpenVAF) is

    I_out = gain(range, half) x (code - 64) x I_unit x I_ref / 10 uA + I_zero(range)
            + g_out(range) x (V(iout) - V_ref)

with the code and range pins decoded by tanh. The model bench (helm/model_bench.py) takes every
parameter from block runs at the corner (the unit current from one hc_cell fed by hc_bias, the
sink's current for 64 bench units, the gains, offset and output conductance from hc_amp and both
output mirrors), then runs the model and the whole transistor circuit over the 128 codes of both
ranges and compares them; its log names the block run behind each parameter. The transistor
curves of the model and linearity benches come from a transient staircase (helm/staircase.py):
each code is held for 10 us behind 5 ns pin edges (2 ns, the other benches' edge, if a
staircase fails once), and the end of each hold, judged
settled, is the DC solution at that code within 2.1e-5 LSB of a DC sweep. A DC sweep of this circuit
restarts from zero at a fifth of its codes at tt and at every code at ss_cold, because the kit's
device model does not limit Newton's steps across a bit flip; the staircase's short steps at each
edge follow the flip instead (doc/design-notes.md, "A staircase in place of the DC sweep"). Where
a staircase fails or a hold has not settled, the bench sweeps as before. The datasheet,
doc/datasheet.md, lists every figure with its conditions and its run.

## Commands

```
make             # netlists, the generated array, the layouts and the model
make transfer    # the transfer bench at tt on the extracted leaves (about a minute)
make layout      # every drawn leaf: build/layout/CELL.mag and CELL.gds
make model       # the Verilog-A model, compiled by OpenVAF: build/model/helm_current.osdi
make test        # pytest, the own rule check of the layouts, then signoff run on every configuration in signoff/
make crossings   # the whole circuit and the drawn core at the crossings beyond the locked corners
make compliance  # output compliance and supply coefficients at the four corners (datasheet)
make mismatch300 # zero-code output over 300 mismatch samples at tt, DNL and INL over the first 100
make array_ir    # vdd drop across the drawn array, from an rc extraction (doc/layout.md)
make plots       # the datasheet's curves and the layout pictures in doc/plots (installs matplotlib)
```

`make amplifier` reruns the amplifier's design procedure and prints the tables of
doc/amplifier.md. `.ci/run` installs what the tests use and calls `make test`.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the build machine and is
not part of this repository. `make test` runs `signoff run` on each configuration in `signoff/`.
The last line of its output decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`, which `.ci/run` prints, and is not a sign-off.

Tools used: ngspice, xschem, Magic, OpenVAF, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with
numpy, pytest and the klayout module (and matplotlib for `make plots`), GNU make and patch. signoff itself runs KLayout and Netgen for DRC
and LVS.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| layout/ | Magic Tcl scripts of the drawn blocks, the own rule check (rules.py), the picture script and the configurations of `make array_ir` |
| spice/ | helm_current.spice (hand-written top level); the array's placement table hc_array_placement.txt (written once by place_array.py), and hc_array.spice, typed out from it by gen_array.py |
| model/ | helm_current.va, the Verilog-A model |
| benches/ | ngspice decks of the benches |
| helm/ | Python: measurements (measure.py), bench post-processing, the model bench (model_bench.py), the placement table and its gradient figures (placement.py), the array's vdd drop (array_ir.py), the datasheet plots (plots.py), the mismatch records (records.py), gm/ID design procedure (gmid.py) |
| signoff/ | helm_current.toml (every row, whole circuit), core.toml (the drawn blocks), the locked limits, the pending list |
| crossings/ | the corners beyond the locked four and the configurations that add them (off CI) |
| tests/ | pytest; cases/ own inputs, faults/ planted patches |
| doc/ | datasheet; design review table; amplifier, review, layout, crossings and design notes; plots/ |
