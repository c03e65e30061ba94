* helm-current zero: output at code 64 in both ranges, DC, one mismatch sample
.include spice/helm_current.spice
.include benches/environment.inc

.csparam supply={vdd}


* code 64: b6 high, the rest low
vdrive_b6 drive_b6 0 dc {vdd}
vdrive_b5 drive_b5 0 dc 0
vdrive_b4 drive_b4 0 dc 0
vdrive_b3 drive_b3 0 dc 0
vdrive_b2 drive_b2 0 dc 0
vdrive_b1 drive_b1 0 dc 0
vdrive_b0 drive_b0 0 dc 0
vdrive_rng drive_rng 0 dc 0

.control

* results in order low, high
let current = vector(2)

foreach range 0 1
  let level = $range * supply
  alter vdrive_rng dc = $&level
  op
  * a failed op leaves an empty plot, so found is never set and the test is false
  let found = length(i(vmeter))
  if found > 0
    let const.current[$range] = i(vmeter)
  else
    echo "zero: no operating point at range $range"
    quit 1
  end
  echo "range $range code 64: $&i(vmeter) A into iout"
end
setplot const

* signed output at code 64 in the nominal LSB of each range
let zero_low_lsb = current[0] / 1e-6
let zero_high_lsb = current[1] / 5e-6

print zero_low_lsb
print zero_high_lsb
.endc
.end
