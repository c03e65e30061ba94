* helm-current compliance: output current against output voltage and supply, codes 0, 64, 127, both ranges, DC
.include spice/helm_current.spice
.include benches/environment.inc

.csparam supply={vdd}
.csparam output_level={vmid}

* each pin follows the supply, also while the supply moves: bit_* holds 0 or 1
vbit_b6 bit_b6 0 dc 0
vbit_b5 bit_b5 0 dc 0
vbit_b4 bit_b4 0 dc 0
vbit_b3 bit_b3 0 dc 0
vbit_b2 bit_b2 0 dc 0
vbit_b1 bit_b1 0 dc 0
vbit_b0 bit_b0 0 dc 0
vbit_rng bit_rng 0 dc 0
bdrive_b6 drive_b6 0 v = v(vdd) * v(bit_b6)
bdrive_b5 drive_b5 0 v = v(vdd) * v(bit_b5)
bdrive_b4 drive_b4 0 v = v(vdd) * v(bit_b4)
bdrive_b3 drive_b3 0 v = v(vdd) * v(bit_b3)
bdrive_b2 drive_b2 0 v = v(vdd) * v(bit_b2)
bdrive_b1 drive_b1 0 v = v(vdd) * v(bit_b1)
bdrive_b0 drive_b0 0 v = v(vdd) * v(bit_b0)
bdrive_rng drive_rng 0 v = v(vdd) * v(bit_rng)

.control
set wr_singlescale
set wr_vecnames
save vmeter#branch iout mid vdd

* The output moves with the mid source through the 100 ohm load, which drops at most 32 mV
* (320 uA), so a sweep of mid from 0.45 V to vdd - 0.45 V takes iout over 0.5 V to vdd - 0.5 V at
* every code; the files hold v(iout) itself as the output voltage.
let out_from = 0.45
let out_to = supply - 0.45
let supply_from = 3.0
let supply_to = 3.6

echo "vdd_v vmid_v" > compliance_levels.txt
echo "$&supply $&output_level" >> compliance_levels.txt

foreach range 0 1
  alter vbit_rng dc = $range
  if $range = 0
    set name = low
  else
    set name = high
  end
  foreach code 0 64 127
    let weight = 1
    foreach bit b0 b1 b2 b3 b4 b5 b6
      let state = floor($code / weight) - 2 * floor($code / (2 * weight))
      alter vbit_$bit dc = $&state
      let weight = 2 * weight
    end

    * output from 0.5 V to vdd - 0.5 V at the corner's supply; a sweep that stops early ends short
    dc vmidlevel $&out_from $&out_to 0.01
    let points = length(i(vmeter))
    let reached = 0
    if points > 1
      let reached = v(mid)[points - 1]
    end
    if reached < out_to - 1e-6
      echo "compliance: the output sweep in range $range at code $code stopped early"
      quit 1
    end
    wrdata compliance_out_{$name}_c{$code}.txt v(iout) i(vmeter)

    * supply from 3.0 V to 3.6 V with mid at the corner's level
    dc vsupply $&supply_from $&supply_to 0.05
    let points = length(i(vmeter))
    let reached = 0
    if points > 1
      let reached = v(vdd)[points - 1]
    end
    if reached < supply_to - 1e-6
      echo "compliance: the supply sweep in range $range at code $code stopped early"
      quit 1
    end
    wrdata compliance_supply_{$name}_c{$code}.txt v(mid) i(vmeter)
  end
end
.endc
.end
