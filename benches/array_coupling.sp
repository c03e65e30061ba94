* hc_array coupling: kicks on vbp, vbpc and rep from a 0 -> 127 and a 127 -> 0 code step, bias from hc_bias

.csparam supply={vdd}

* supplies and the reference, as in the whole circuit's bench
vsupply vdd 0 {vdd}
vss vss 0 0
bireference iref 0 i = 10u * (0.5 + 0.5 * tanh((v(iref) - 0.3) / 0.05))
rreference iref 0 50meg
creference iref 0 1p

* bias, array and sink as the top level joins them
xbias vdd vss iref vbp vbpc ibn iba hc_bias
xarray vdd vss vbp vbpc b6 b5 b4 b3 b2 b1 b0 x rep hc_array
xsink vdd vss rep x ibn hc_sink

* iba into the amplifier's bias branch, about 1 V below vdd
vibaload iba_level 0 {vdd - 1.0}
vibameter iba iba_level 0

* x into the amplifier: its input resistance (1.7 kohm) to the level of X, with the x wire's load
vxlevel x_level 0 {0.42 * vdd}
vxmeter x_level x_meter 0
rxinput x_meter x 1.7k
xcx x vss cparasitic c=50f

* every code pin steps 0 -> 1 at 20 ns and back 1 -> 0 at 520 ns, each with a 2 ns edge, through
* 1 kohm; the code current is read 500 ns after each step (the settle rows' time), so the down step
* comes as soon as the up step's figure is taken
.param up_at=20n down_at=520n stop_at=1020n edge=2n
.csparam up_at={up_at}
.csparam down_at={down_at}
.csparam stop_at={stop_at}
vstep step 0 dc 0 pwl(0 0 {up_at} 0 {up_at+edge} 1 {down_at} 1 {down_at+edge} 0)
bdrive drive 0 v = {vdd} * v(step)
rb6 drive b6 1k
rb5 drive b5 1k
rb4 drive b4 1k
rb3 drive b3 1k
rb2 drive b2 1k
rb1 drive b1 1k
rb0 drive b0 1k

* the switch's conduction level, biased as in the driver bench (benches/driver_block.sp): the gate
* voltage at which one steering switch, its source at 2.0 V and its drain at the level of x,
* carries the 1 uA unit current. Its gate ramps from 1.2 V to 0.3 V over the whole transient, 0.9
* mV/ns, so slowly that its gate current is below 1 nA, and a DC sweep would solve the whole
* circuit again at every point. The make and the break are read where the lines pass this level.
vprobe_source probe_source 0 2.0
xprobe x_probe probe_gate probe_source vdd sg13_hv_pmos w=1u l=0.5u
vprobe x_level x_probe 0
vprobe_gate probe_gate 0 pwl(0 1.2 {stop_at} 0.3)
* each operating point goes straight to gmin stepping: at ss_cold the plain Newton pass from zero
* took about 90 s an operating point, as in the whole circuit (doc/design-notes.md)
.options noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* each bit's two gate lines, probed inside the array (the extraction keeps their names)
save vbp vbpc rep vxmeter#branch vprobe#branch probe_gate
save v(xarray.b0_on) v(xarray.b0_off) v(xarray.b1_on) v(xarray.b1_off) v(xarray.b2_on) v(xarray.b2_off)
save v(xarray.b3_on) v(xarray.b3_off) v(xarray.b4_on) v(xarray.b4_off) v(xarray.b5_on) v(xarray.b5_off)
save v(xarray.b6_on) v(xarray.b6_off)

* the up step's final code current from a DC point at code 127; an undefined vector takes the
* else branch, so a failed analysis ends the run
let final_up = 0
alter vstep dc = 1
op
let found = length(i(vxmeter))
if found > 0
  let const.final_up = i(vxmeter)
else
  echo "array_coupling: no operating point at code 127"
  quit 1
end
alter vstep dc = 0

* both steps in one run; the transient's own operating point is the DC point at code 0, the down
* step's final value. 10 ns steps at most: the edges take steps of well under 1 ns by themselves
tran 1n $&stop_at 0 10n
let last = time[length(time) - 1]
if last > stop_at * 0.999999
  let final_down = i(vxmeter)[0]
else
  echo "array_coupling: the transient stopped before $&stop_at s"
  quit 1
end
echo "array_coupling: code current $&final_up A at code 127 and $&final_down A at code 0"
* the conduction level; one not found ends the run
let vc = -1
meas tran vc find v(probe_gate) when i(vprobe)=-1u
if vc < 0
  echo "array_coupling: the probe switch never carries the unit current"
  quit 1
end
echo "switch_level_v" > coupling_level.txt
echo "$&vc" >> coupling_level.txt

* the figures are taken from these files by helm/post_coupling.py
wrdata coupling_wave.txt v(vbp) v(vbpc) v(rep) i(vxmeter) v(xarray.b0_on) v(xarray.b0_off) v(xarray.b1_on) v(xarray.b1_off) v(xarray.b2_on) v(xarray.b2_off) v(xarray.b3_on) v(xarray.b3_off) v(xarray.b4_on) v(xarray.b4_off) v(xarray.b5_on) v(xarray.b5_off) v(xarray.b6_on) v(xarray.b6_off)
echo "edge_s final_a window_end_s" > coupling_steps.txt
echo "$&up_at $&final_up $&down_at" >> coupling_steps.txt
echo "$&down_at $&final_down $&stop_at" >> coupling_steps.txt
.endc
.end
