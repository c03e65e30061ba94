* helm_current: 7-bit bipolar current DAC, top level

* The code current of the array flows into x; the sink pulls the 64 replica units back out, so
* the net current into x is (code - 64) units. The amplifier inverts it into iout.
.subckt helm_current vdd vss iref b6 b5 b4 b3 b2 b1 b0 rng iout

* reference and bias copies
xbias vdd vss iref vbp vbpc ibn iba hc_bias

* code array, replica and bipolar sink
xarray vdd vss vbp vbpc b6 b5 b4 b3 b2 b1 b0 x rep hc_array
xsink vdd vss rep x ibn hc_sink

* class-AB current amplifier
xamp vdd vss x iba dp dn hc_amp

* range select
xrng vdd vss rng rngb hc_inv
xmirp vdd vss dp iout rng rngb hc_omirror_p
xmirn vdd vss dn iout rng rngb hc_omirror_n

* wires between cells, which the extraction of each drawn cell does not see, estimated until the
* macro is drawn
* x: 300 um of Metal2 from the array to the amplifier
xcx x vss cparasitic c=50f
* dp, dn: 200 um from the amplifier to each mirror; iout: 200 um to the pad side
xcdp dp vss cparasitic c=30f
xcdn dn vss cparasitic c=30f
xciout iout vss cparasitic c=30f
* rep: 100 um from the array to the sink beside it; vbp and vbpc: 100 um each from the bias
* beside the array, on tracks shielded by vdd; ibn and iba: 200 um each to the sink and the amplifier
xcrep rep vss cparasitic c=15f
xcvbp vbp vdd cparasitic c=15f
xcvbpc vbpc vdd cparasitic c=15f
xcibn ibn vss cparasitic c=30f
xciba iba vss cparasitic c=30f

.ends helm_current
