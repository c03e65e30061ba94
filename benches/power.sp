* helm-current power: idle at code 64, high range, transient
.include spice/helm_current.spice
.include benches/environment.inc

.csparam supply={vdd}


* b6 and rng rise with 2 ns edges at 10 ns; the mean is taken from 1 us to 3 us
vdrive_b6 drive_b6 0 pwl(0 0 10n 0 12n {vdd})
vdrive_b5 drive_b5 0 dc 0
vdrive_b4 drive_b4 0 dc 0
vdrive_b3 drive_b3 0 dc 0
vdrive_b2 drive_b2 0 dc 0
vdrive_b1 drive_b1 0 dc 0
vdrive_b0 drive_b0 0 dc 0
vdrive_rng drive_rng 0 pwl(0 0 10n 0 12n {vdd})

.control
save vsupply#branch vmeter#branch
tran 1n 3u 0 5n
meas tran supply_mean avg i(vsupply) from=1u to=3u
meas tran output_mean avg i(vmeter) from=1u to=3u
let found = length(supply_mean)
if found > 0
  * i(vsupply) is negative while the supply delivers
  let power_mw = -supply * supply_mean * 1e3
  print power_mw
else
  echo "power: no supply current"
  quit 1
end
.endc
.end
