* helm-current settling: code 0 -> 127 and 127 -> 0, high range, transient
.include spice/helm_current.spice
.include benches/environment.inc

.csparam supply={vdd}


* every code pin follows one 2 ns step: up at 100 ns, down at 2.1 us
.param rise_at=100n fall_at=2.1u edge=2n stop_at=4.1u
.csparam rise_at={rise_at}
.csparam fall_at={fall_at}
.csparam stop_at={stop_at}
vstep step 0 dc 0 pwl(0 0 {rise_at} 0 {rise_at+edge} 1 {fall_at} 1 {fall_at+edge} 0)
bdrive_b6 drive_b6 0 v = {vdd} * v(step)
bdrive_b5 drive_b5 0 v = {vdd} * v(step)
bdrive_b4 drive_b4 0 v = {vdd} * v(step)
bdrive_b3 drive_b3 0 v = {vdd} * v(step)
bdrive_b2 drive_b2 0 v = {vdd} * v(step)
bdrive_b1 drive_b1 0 v = {vdd} * v(step)
bdrive_b0 drive_b0 0 v = {vdd} * v(step)
vdrive_rng drive_rng 0 dc {vdd}

.control
set wr_singlescale
set wr_vecnames
save vmeter#branch

* final values from DC points at the end codes
let final_up = 0
let final_down = 0
alter vstep dc = 1
op
let found = length(i(vmeter))
if found > 0
  let const.final_up = i(vmeter)
else
  echo "settle: no operating point at code 127"
  quit 1
end
alter vstep dc = 0
op
let found = length(i(vmeter))
if found > 0
  let const.final_down = i(vmeter)
else
  echo "settle: no operating point at code 0"
  quit 1
end

* both steps in one run; 1 ns steps at most
tran 0.2n $&stop_at 0 1n
let last = time[length(time) - 1]
if last < stop_at * 0.999999
  echo "settle: the transient stopped early"
  quit 1
end
wrdata settle_wave.txt i(vmeter)
echo "edge_s final_a window_end_s" > settle_steps.txt
echo "$&rise_at $&final_up $&fall_at" >> settle_steps.txt
echo "$&fall_at $&final_down $&stop_at" >> settle_steps.txt
.endc
.end
