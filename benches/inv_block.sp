* hc_inv: edges into the largest bit line

.csparam supply={vdd}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* input: 2 ns edges through 1 kohm
vdrive drive 0 pulse(0 {vdd} 20n 2n 2n 200n 400n)
rdrive drive a 1k

xdut vdd vss a y hc_inv

* 64 steering switches as in a unit: source on the cascode drain, about 2 V; drain at X
xswitches x_level y cascode_level vdd sg13_hv_pmos w=1u l=0.5u m=64
vcascode cascode_level 0 2.0
vx x_level 0 {0.42 * vdd}
* wire: the drawn b6 line, 15 rows of Metal3 with their stubs and the Metal4 bus, 1.1 pF in
* the extraction of hc_array
xwire y vss cparasitic c=1.1p

.control
set num_threads=1
tran 0.05n 420n
let low = 0.1 * supply
let high = 0.9 * supply
* a rises at 20 ns, so y falls; a falls at 222 ns, so y rises
meas tran fall_start when v(y)=$&high fall=1
meas tran fall_end when v(y)=$&low fall=1
meas tran rise_start when v(y)=$&low rise=1
meas tran rise_end when v(y)=$&high rise=1
let inv_fall_ns = 1e9 * (fall_end - fall_start)
let inv_rise_ns = 1e9 * (rise_end - rise_start)
let inv_edge_ns = inv_rise_ns
if inv_fall_ns > inv_rise_ns
  let inv_edge_ns = inv_fall_ns
end
print inv_rise_ns inv_fall_ns inv_edge_ns
.endc
.end
