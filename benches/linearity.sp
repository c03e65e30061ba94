* helm-current linearity: all 128 codes in both ranges, DC, one mismatch sample
.include spice/hc_array.spice
.include spice/helm_current.spice
.include benches/environment.inc

.csparam supply={vdd}
.param supply_level={vdd}

* code voltage decoded into the seven pin drivers
* The half-code offset keeps every floor() argument off a whole number. A decoder that took
* floor() of another source's output chattered at exact powers of two and stopped the sweep.
vcode code 0 dc 0
bdrive_b0 drive_b0 0 v = supply_level * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bdrive_b1 drive_b1 0 v = supply_level * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bdrive_b2 drive_b2 0 v = supply_level * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bdrive_b3 drive_b3 0 v = supply_level * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bdrive_b4 drive_b4 0 v = supply_level * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bdrive_b5 drive_b5 0 v = supply_level * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bdrive_b6 drive_b6 0 v = supply_level * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
vdrive_rng drive_rng 0 dc 0

.control
set wr_singlescale
set wr_vecnames
save vmeter#branch

* low range, then high range; each point starts from the last
foreach range 0 1
  let level = $range * supply
  alter vdrive_rng dc = $&level
  dc vcode 0 127 1
  * a sweep that stops early leaves fewer than 128 points
  let points = length(i(vmeter))
  if points = 128
    if $range = 0
      wrdata linearity_low.txt i(vmeter)
    else
      wrdata linearity_high.txt i(vmeter)
    end
  else
    echo "linearity: the sweep in range $range stopped early"
    quit 1
  end
end
.endc
.end
