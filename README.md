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
 b6..b0 ──► hc_inv pairs ──► hc_array: 127 cascoded PMOS    replica: 64 units,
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

Every figure below is from the schematic: first-cut transistors with estimated wire loads, the
amplifier not yet drawn. "corners" is `signoff sim signoff/helm_current.toml transfer settle -j 8`
at tt, ss_cold, ss_hot and ff_hot. "tt" is `signoff sim signoff/helm_current.toml BENCH --corner
tt`. "oppoints" is `signoff sim signoff/helm_current.toml oppoints` at the four corners. "mismatch" is the 30-sample run at tt inside `signoff run signoff/helm_current.toml`. The
specification's limit is in the last column.

| Figure | Value | Run | Limit |
|---|---|---|---|
| Output error at codes 0, 64, 127, tt | 0.56 % of full scale | tt | 3 % |
| Output error, worst corner | 0.70 % (ff_hot) | corners | 6 % |
| Range ratio, high over low span | 4.9992 to 4.9995 | corners | 4.85 to 5.15 |
| Halves agreement, low range | -0.080 to -0.066 % | corners | +-1 % |
| Halves agreement, high range | -0.081 to -0.064 % | corners | +-1 % |
| Settling, 0 -> 127, high range, to 0.5 LSB | 218 to 277 ns (worst ss_hot) | corners | 500 ns |
| Settling, 127 -> 0 (not a row) | 373 to 431 ns | corners | none |
| Power, tt, 3.3 V, 27 C, code 64, high range | 1.69 mW | tt | 2.6 mW |
| Amplifier input resistance, tt | 1711 ohm | tt | 2000 ohm |
| Zero-code output, mean -/+ 3 sigma, low range | -0.49 to +0.41 LSB | mismatch | +-1 LSB |
| Zero-code output, mean -/+ 3 sigma, high range | -0.44 to +0.37 LSB | mismatch | +-1 LSB |
| Worst DNL, 30 samples, low and high range | 0.112 and 0.112 LSB | mismatch | 0.5 LSB |
| Worst endpoint INL, low range, 30 samples | 0.116 LSB | mismatch | 1 LSB (stretch 0.5) |
| Smallest Vds - Vdsat, codes 0, 64, 127, high range | 0.142 V (ss_cold), 0.141 V (tt), 0.092 V (ff_hot), 0.073 V (ss_hot) | oppoints | 0.1 V (the plan's budget, not a row) |
| Model against transistors | not built yet | none | 0.3 LSB |

The rows for range ratio and halves agreement are to be judged with the amplifier extracted. Until
hc_amp and its mirrors are drawn they are judged on the schematic, and the item stands in
`signoff/pending`. The layout, the Verilog-A model and the datasheet are not built yet.

## Commands

```
make         # netlists of the leaf schematics, the generated array, and the transfer bench at tt
make test    # pytest of the measurements, then signoff run on every configuration in signoff/
```

`make amplifier` reruns the amplifier's design procedure and prints the tables of
doc/amplifier.md. `.ci/run` installs what the tests use and calls `make test`.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the build machine and is
not part of this repository. `make test` runs `signoff run` on each configuration in `signoff/`.
The last line of its output decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`, which `.ci/run` prints, and is not a sign-off.

Tools used: ngspice, xschem, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy and pytest,
GNU make and patch.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| spice/ | helm_current.spice (hand-written top level), hc_array.spice and its generator gen_array.py |
| benches/ | ngspice decks of the benches |
| helm/ | Python: measurements (measure.py), bench post-processing, gm/ID design procedure (gmid.py) |
| signoff/ | helm_current.toml, the locked limits, and the pending list |
| tests/ | pytest; cases/ own inputs, faults/ planted patches |
| doc/ | design review table; amplifier, review, layout and design notes |
