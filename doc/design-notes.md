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
