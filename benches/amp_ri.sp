amp_ri: input resistance of the class-AB current amplifier at zero input

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vmid vmid 0 {vmid}

* bias current, a stand-in for hc_bias
iba vdd iba 10u
riba vdd iba 50meg
ciba vdd iba 1p

* range pins, low range
vrng rng_source 0 0
rrng rng_source rng 1k
vrngb rngb_source 0 {vdd}
rrngb rngb_source rngb 1k

* amplifier with its output mirrors
xamp vdd vss x iba dp dn hc_amp
xmirp vdd vss dp iout rng rngb hc_omirror_p
xmirn vdd vss dn iout rng rngb hc_omirror_n

* summing-node load
vammeter iout iout_load 0
* the same 100 ohm and 2 pF as the whole-circuit benches
xrload iout_load vmid vss rsil w=2u l=27.56u
xcload iout_load vss cap_cmim w=36.5u l=36.5u

* test current at x, no dc
itest 0 x dc 0 ac 1

.control
set num_threads=1
op
print v(x) v(dp) v(dn) i(vammeter)
ac dec 10 100 10k
meas ac ri_ohm find vm(x) at=1k
.endc
.end
