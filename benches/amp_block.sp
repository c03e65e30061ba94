amp_block: level of X and its shift with the bias current, amplifier alone

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias current, the copy from hc_bias
iba vdd iba 10u

* amplifier
xdut vdd vss x iba dp dn hc_amp

* output mirror diodes
vdpmeter dp_diode dp 0
xmp dp_diode dp_diode vdd vdd sg13_hv_pmos w=60u l=3u
xmn dn dn vss vss sg13_hv_nmos w=60u l=10u

* wire load on X, zero input
xcx x vss cparasitic c=50f

.control
set num_threads=1
* levels of X at 10, 10.5 and 9.5 uA, and Iq at 10 uA
let level = vector(3)
let current = vector(3)
let index = 0
foreach bias 10u 10.5u 9.5u
  alter iba dc = $bias
  op
  let found = length(v(x))
  if found = 0
    echo "amp_block: no operating point at iba = $bias"
    quit 1
  end
  let const.level[index] = v(x)
  let const.current[index] = i(vdpmeter)
  let index = index + 1
end
setplot const
let x_v = level[0]
let iq_ua = 1e6 * current[0]
let x_shift_mv = 1e3 * abs(level[1] - level[0])
if abs(level[2] - level[0]) > abs(level[1] - level[0])
  let x_shift_mv = 1e3 * abs(level[2] - level[0])
end
print x_v iq_ua x_shift_mv
.endc
.end
