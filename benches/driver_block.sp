* hc_driver: both gate lines into the drawn b6 load, edges, crossings and make-before-break

.csparam supply={vdd}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* input: 2 ns edges through 1 kohm; b rises at 20 ns and falls at 222 ns
vdrive drive 0 pulse(0 {vdd} 20n 2n 2n 200n 400n)
rdrive drive b 1k

xdut vdd vss b on off hc_driver

* each line carries the drawn b6 load: 64 steering switches with their sources on the cascode
* drain (about 2 V), and 1.1 pF of wire (15 rows of Metal3, the stubs and the Metal4 bus in the
* extraction of hc_array); the on switches' drains are at x, the off switches' at the dump (vss).
* The two lines of a pair run side by side in every row, so 0.51 pF of each line's wire is to
* its partner (b6_on to b6_off in the extraction); the rest goes to ground here
vcascode cascode_level 0 2.0
vx x_level 0 {0.42 * vdd}
xswitches_on x_level on cascode_level vdd sg13_hv_pmos w=1u l=0.5u m=64
xswitches_off vss off cascode_level vdd sg13_hv_pmos w=1u l=0.5u m=64
xwire_on on vss cparasitic c=0.59p
xwire_off off vss cparasitic c=0.59p
xwire_pair on off cparasitic c=0.51p

* the switch's conduction level: the gate voltage at which one switch, biased as above, carries
* the 1 uA unit current (a DC sweep of its gate before the transient)
xprobe x_probe gate_probe cascode_level vdd sg13_hv_pmos w=1u l=0.5u
vprobe x_level x_probe 0
vgate gate_probe 0 2.0

.control
set num_threads=1
* each measurement starts at -1; one that fails leaves it there and the run ends with an error
let vc = -1
dc vgate 2.0 0 -2m
meas dc vc when i(vprobe)=-1u
if vc < 0
  echo "driver_block: the switch never carries the unit current"
  quit 1
end
tran 0.02n 420n
let low = 0.1 * supply
let high = 0.9 * supply
let gap = v(on) - v(off)
let on_fall_start = -1
let on_fall_end = -1
let off_rise_start = -1
let off_rise_end = -1
let off_fall_start = -1
let off_fall_end = -1
let on_rise_start = -1
let on_rise_end = -1
let driver_cross_rise_v = -1
let driver_cross_fall_v = -1
let make_rise = -1
let break_rise = -1
let make_fall = -1
let break_fall = -1
* b rises at 20 ns: on falls (the x switch makes), off rises (the dump switch breaks)
meas tran on_fall_start when v(on)=$&high fall=1
meas tran on_fall_end when v(on)=$&low fall=1
meas tran off_rise_start when v(off)=$&low rise=1
meas tran off_rise_end when v(off)=$&high rise=1
meas tran driver_cross_rise_v find v(on) when gap=0 td=10n cross=1
meas tran make_rise when v(on)=$&vc fall=1
meas tran break_rise when v(off)=$&vc rise=1
* b falls at 222 ns: off falls (the dump switch makes), on rises (the x switch breaks)
meas tran off_fall_start when v(off)=$&high td=200n fall=1
meas tran off_fall_end when v(off)=$&low td=200n fall=1
meas tran on_rise_start when v(on)=$&low td=200n rise=1
meas tran on_rise_end when v(on)=$&high td=200n rise=1
meas tran driver_cross_fall_v find v(on) when gap=0 td=200n cross=1
meas tran make_fall when v(off)=$&vc td=200n fall=1
meas tran break_fall when v(on)=$&vc td=200n rise=1
let found = vector(14)
let found[0] = on_fall_start
let found[1] = on_fall_end
let found[2] = off_rise_start
let found[3] = off_rise_end
let found[4] = off_fall_start
let found[5] = off_fall_end
let found[6] = on_rise_start
let found[7] = on_rise_end
let found[8] = driver_cross_rise_v
let found[9] = driver_cross_fall_v
let found[10] = make_rise
let found[11] = break_rise
let found[12] = make_fall
let found[13] = break_fall
if vecmin(found) < 0
  echo "driver_block: a measurement failed (a line did not cross its level)"
  quit 1
end
* 10-90 % edges; the figure is the slowest of the four
let on_fall_ns = 1e9 * (on_fall_end - on_fall_start)
let off_rise_ns = 1e9 * (off_rise_end - off_rise_start)
let off_fall_ns = 1e9 * (off_fall_end - off_fall_start)
let on_rise_ns = 1e9 * (on_rise_end - on_rise_start)
let edges = vector(4)
let edges[0] = on_fall_ns
let edges[1] = off_rise_ns
let edges[2] = off_fall_ns
let edges[3] = on_rise_ns
let driver_edge_ns = vecmax(edges)
* make before break: from the falling line passing the conduction level to the rising line
* leaving it, positive when the make comes first; the figure is the shorter of the two edges
let driver_mbb_rise_ns = 1e9 * (break_rise - make_rise)
let driver_mbb_fall_ns = 1e9 * (break_fall - make_fall)
let driver_mbb_ns = driver_mbb_rise_ns
if driver_mbb_fall_ns < driver_mbb_rise_ns
  let driver_mbb_ns = driver_mbb_fall_ns
end
let driver_vc_v = vc
print on_fall_ns off_rise_ns off_fall_ns on_rise_ns
print driver_edge_ns driver_cross_rise_v driver_cross_fall_v driver_vc_v
print driver_mbb_rise_ns driver_mbb_fall_ns driver_mbb_ns
.endc
.end
