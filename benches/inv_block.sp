* hc_inv: the range inverter's edges into rngb, the range switches of both output mirrors

.csparam supply={vdd}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* input: 2 ns edges through 1 kohm
vdrive drive 0 pulse(0 {vdd} 20n 2n 2n 200n 400n)
rdrive drive a 1k

xdut vdd vss a y hc_inv

* rngb's gates: M13 of hc_omirror_p (PMOS 4/0.5 um, source on dp, about 1.9 V) and M16 of
* hc_omirror_n (NMOS 1/0.6 um, source at vss)
xm13 gate_p y dp_level vdd sg13_hv_pmos w=4u l=0.5u
vdp dp_level 0 {vdd - 1.4}
xm16 gate_n y vss vss sg13_hv_nmos w=1u l=0.6u
rgate_p gate_p 0 100k
rgate_n gate_n vdd 100k
* wire: 200 um of Metal2 to each mirror
xwire y vss cparasitic c=60f

.control
set num_threads=1
tran 0.02n 420n
let low = 0.1 * supply
let high = 0.9 * supply
* a rises at 20 ns, so y falls; a falls at 222 ns, so y rises
meas tran fall_start when v(y)=$&high fall=1
meas tran fall_end when v(y)=$&low fall=1
meas tran rise_start when v(y)=$&low rise=1
meas tran rise_end when v(y)=$&high rise=1
let inv_fall_ns = 1e9 * (fall_end - fall_start)
let inv_rise_ns = 1e9 * (rise_end - rise_start)
let rng_edge_ns = inv_rise_ns
if inv_fall_ns > inv_rise_ns
  let rng_edge_ns = inv_fall_ns
end
print inv_rise_ns inv_fall_ns rng_edge_ns
.endc
.end
