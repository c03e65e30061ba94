* helm-current linearity: all 128 codes in both ranges, DC, one mismatch sample
.include spice/helm_current.spice
.include benches/environment.inc

.csparam supply={vdd}

* KLU keeps its ordering after a failed Newton step; Sparse refactors the extracted array's
* coupling capacitors into a dense matrix and takes three to four times as long (doc/design-notes.md)
.options klu
.include benches/code_drivers.inc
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
