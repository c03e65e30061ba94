* hc_array coupling: kicks on vbp, vbpc and rep from a 0 -> 127 code step, bias from hc_bias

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

* every code pin steps 0 -> 1 at 100 ns with a 2 ns edge, through 1 kohm
.param step_at=100n edge=2n stop_at=700n
vstep step 0 dc 0 pwl(0 0 {step_at} 0 {step_at+edge} 1)
bdrive drive 0 v = {vdd} * v(step)
rb6 drive b6 1k
rb5 drive b5 1k
rb4 drive b4 1k
rb3 drive b3 1k
rb2 drive b2 1k
rb1 drive b1 1k
rb0 drive b0 1k

.control
set num_threads=1
save vbp vbpc rep x vxmeter#branch

* final code current from a DC point at code 127
let final_current = 0
alter vstep dc = 1
op
let found = length(i(vxmeter))
if found = 0
  echo "array_coupling: no operating point at code 127"
  quit 1
end
let const.final_current = -i(vxmeter)
alter vstep dc = 0

tran 1n 700n
let found = length(time)
if found = 0
  echo "array_coupling: the transient did not run"
  quit 1
end

* levels just before the step, then the largest excursion after it
meas tran vbp_before find v(vbp) at=95n
meas tran vbpc_before find v(vbpc) at=95n
meas tran rep_before find v(rep) at=95n
meas tran vbp_top max v(vbp) from=100n to=700n
meas tran vbp_bottom min v(vbp) from=100n to=700n
meas tran vbpc_top max v(vbpc) from=100n to=700n
meas tran vbpc_bottom min v(vbpc) from=100n to=700n
meas tran rep_top max v(rep) from=100n to=700n
meas tran rep_bottom min v(rep) from=100n to=700n
meas tran code_current_600n find i(vxmeter) at=600n

let vbp_kick_mv = 1000 * max(abs(vbp_top - vbp_before), abs(vbp_bottom - vbp_before))
let vbpc_kick_mv = 1000 * max(abs(vbpc_top - vbpc_before), abs(vbpc_bottom - vbpc_before))
let rep_kick_mv = 1000 * max(abs(rep_top - rep_before), abs(rep_bottom - rep_before))
* the code current 500 ns after the step against its DC value, in 1 uA units
let code_current_err_lsb = abs(-code_current_600n - const.final_current) / 1e-6
echo "code current at 127: $&const.final_current A out of x into the amplifier"
print vbp_kick_mv
print vbpc_kick_mv
print rep_kick_mv
print code_current_err_lsb
.endc
.end
