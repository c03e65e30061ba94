* hc_array: replica current, b6 group current and full-scale step, fed by hc_bias

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference: 10 uA drawn out of iref, as in benches/environment.inc
ireference iref 0 10u
rreference iref 0 50meg
creference iref 0 1p

xbias vdd vss iref vbp vbpc ibn iba hc_bias

* bias copies into their next stages: the sink's cascode diode and the amplifier's bias level
xibndiode ibn ibn vss vss sg13_hv_nmos w=1.2u l=4u
viba iba 0 {vdd - 1.0}

* bit pins through 1 kohm
vb6 drive_b6 0 0
vb5 drive_b5 0 0
vb4 drive_b4 0 0
vb3 drive_b3 0 0
vb2 drive_b2 0 0
vb1 drive_b1 0 0
vb0 drive_b0 0 0
rb6 drive_b6 b6 1k
rb5 drive_b5 b5 1k
rb4 drive_b4 b4 1k
rb3 drive_b3 b3 1k
rb2 drive_b2 b2 1k
rb1 drive_b1 b1 1k
rb0 drive_b0 b0 1k

xdut vdd vss vbp vbpc b6 b5 b4 b3 b2 b1 b0 x rep hc_array

* x and rep held at the amplifier's and the sink's level by 0 V meters
vxmeter x level 0
vrepmeter rep level 0
vlevel level 0 {0.42 * vdd}

* each operating point goes straight to gmin stepping: at ss_cold the plain Newton pass from zero
* took about 130 s of the bench's 145 s (doc/design-notes.md, "Operating points took minutes at
* ss_cold")
.options noopiter

.control
set num_threads=1
* x and rep currents at codes 0, 64 and 127
let x_current = vector(3)
let rep_current = vector(3)
op
let found = length(i(vxmeter))
if found = 0
  echo "array_block: no operating point at code 0"
  quit 1
end
let supply = v(vdd)
set supply_level = "$&supply"
let const.x_current[0] = i(vxmeter)
let const.rep_current[0] = i(vrepmeter)
alter vb6 dc = $supply_level
op
let const.x_current[1] = i(vxmeter)
let const.rep_current[1] = i(vrepmeter)
foreach bit 5 4 3 2 1 0
  alter vb$bit dc = $supply_level
end
op
let const.x_current[2] = i(vxmeter)
let const.rep_current[2] = i(vrepmeter)
setplot const
let unit = (rep_current[0] + rep_current[2]) / 2 / 64
let array_rep_ua = 1e6 * rep_current[2]
let array_msb_ua = 1e6 * (x_current[1] - x_current[0])
let array_zero_ua = 1e6 * x_current[0]
let array_step_err_pct = 100 * (x_current[2] - x_current[0]) / (127 * unit) - 100
print array_rep_ua array_msb_ua array_zero_ua array_step_err_pct
.endc
.end
