* helm-current transfer: codes 0, 64 and 127 in both ranges, DC
.include spice/helm_current.spice
.include benches/environment.inc

.csparam supply={vdd}


vdrive_b6 drive_b6 0 dc 0
vdrive_b5 drive_b5 0 dc 0
vdrive_b4 drive_b4 0 dc 0
vdrive_b3 drive_b3 0 dc 0
vdrive_b2 drive_b2 0 dc 0
vdrive_b1 drive_b1 0 dc 0
vdrive_b0 drive_b0 0 dc 0
vdrive_rng drive_rng 0 dc 0

.control

* results in order low 0, 64, 127, high 0, 64, 127
let current = vector(6)
let point = 0

foreach range 0 1
  let level = $range * supply
  alter vdrive_rng dc = $&level
  foreach code 0 64 127
    let weight = 1
    foreach bit b0 b1 b2 b3 b4 b5 b6
      let level = supply * (floor($code / weight) - 2 * floor($code / (2 * weight)))
      alter vdrive_$bit dc = $&level
      let weight = 2 * weight
    end
    op
    * a failed op leaves an empty plot, so found is never set and the test is false
    let found = length(i(vmeter))
    if found > 0
      let const.current[const.point] = i(vmeter)
    else
      echo "transfer: no operating point at range $range code $code"
      quit 1
    end
    let const.point = const.point + 1
    echo "range $range code $code: $&i(vmeter) A into iout"
  end
end
setplot const

* ideal (code - 64) * LSB; errors in percent of 64 LSB
let lsb = vector(6)
let lsb[0] = 1e-6
let lsb[1] = 1e-6
let lsb[2] = 1e-6
let lsb[3] = 5e-6
let lsb[4] = 5e-6
let lsb[5] = 5e-6
let offset = vector(6)
let offset[0] = -64
let offset[1] = 0
let offset[2] = 63
let offset[3] = -64
let offset[4] = 0
let offset[5] = 63
let error_pct = 100 * abs(current - offset * lsb) / (64 * lsb)
let func_err_pct = vecmax(error_pct)

let span_low = current[2] - current[0]
let span_high = current[5] - current[3]
let span_ratio = span_high / span_low

let halves_low_pct = 100 * (((current[2] - current[1]) / 63) / ((current[1] - current[0]) / 64) - 1)
let halves_high_pct = 100 * (((current[5] - current[4]) / 63) / ((current[4] - current[3]) / 64) - 1)

let zero_sys_low_lsb = current[1] / 1e-6
let zero_sys_high_lsb = current[4] / 5e-6

print func_err_pct
print span_ratio
print halves_low_pct
print halves_high_pct
print zero_sys_low_lsb
print zero_sys_high_lsb
.endc
.end
