* helm-current bench environment

* supply, mid level and reference
vsupply vdd 0 {vdd}
vmidlevel mid 0 {vmid}
* The sink gives out below 0.3 V, as a transistor sink would. An ideal one drags iref hundreds
* of volts below ground whenever ngspice loses the operating point, and the transient fallback
* then stops on "trouble with node iref" (doc/design-notes.md). At iref's level in operation
* (about 2 V) the tanh is exactly 1.
bireference iref 0 i = 10u * (0.5 + 0.5 * tanh((v(iref) - 0.3) / 0.05))
rreference iref 0 50meg
creference iref 0 1p

* pin drivers through 1 kohm; each bench drives drive_*
rb6 drive_b6 b6 1k
rb5 drive_b5 b5 1k
rb4 drive_b4 b4 1k
rb3 drive_b3 b3 1k
rb2 drive_b2 b2 1k
rb1 drive_b1 b1 1k
rb0 drive_b0 b0 1k
rrng drive_rng rng 1k

* device under test
xdut vdd 0 iref b6 b5 b4 b3 b2 b1 b0 rng iout helm_current

* summing node: i(vmeter) is the current into iout
vmeter sum iout 0
* 2 um x 27.56 um of rsil is 100.0 ohm at res_typ
xrload sum mid 0 rsil w=2u l=27.56u
* 36.5 um square of MIM is 2.00 pF at cap_typ
xcload sum 0 cap_cmim w=36.5u l=36.5u
