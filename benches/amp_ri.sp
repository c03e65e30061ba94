* helm-current amplifier input resistance at x, code 64, both ranges, small signal
.include spice/helm_current.spice
.include benches/environment.inc

* code 64: only b6 high
vdrive_b6 drive_b6 0 dc {vdd}
vdrive_b5 drive_b5 0 dc 0
vdrive_b4 drive_b4 0 dc 0
vdrive_b3 drive_b3 0 dc 0
vdrive_b2 drive_b2 0 dc 0
vdrive_b1 drive_b1 0 dc 0
vdrive_b0 drive_b0 0 dc 0
vdrive_rng drive_rng 0 dc 0

.csparam supply={vdd}

* test current into x, ac only
itest 0 xdut.x dc 0 ac 1

.control
save xdut.x
let ri = vector(2)
foreach range 0 1
  let level = $range * supply
  alter vdrive_rng dc = $&level
  ac lin 1 1k 1k
  let found = length(v(xdut.x))
  if found = 0
    echo "amp_ri: no small-signal solution in range $range"
    quit 1
  end
  let resistance = mag(v(xdut.x))
  let const.ri[$range] = resistance
  echo "range $range: input resistance at code 64, $&resistance ohm"
end
setplot const
let ri_ohm = ri[0]
let ri_high_ohm = ri[1]
print ri_ohm
print ri_high_ohm
.endc
.end
