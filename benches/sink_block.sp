* hc_sink: copy of the replica current at the level of X

.csparam supply={vdd}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* replica current from vdd
* A plain source: the replica is 64 cascoded PMOS units, whose output resistance is far above
* the sink's input resistance, so it moves the current by much less than the row's window.
iin vdd in_source dc 64u
vinmeter in_source in 0

* cascode bias current from vdd
ibn vdd ibn_source dc 10u
vibnmeter ibn_source ibn 0

* out held at the level of X: 0.42 x vdd, 1.38 V at tt
vx x_level 0 {0.42*vdd}
voutmeter x_level out 0

xdut vdd vss in out ibn hc_sink

.control
set num_threads=1

* out at the level of X, then at 0.3 and 0.55 x vdd
foreach fraction 0.42 0.3 0.55
  let level = $fraction * const.supply
  alter vx dc = $&level
  let found = 0
  op
  let found = length(i(voutmeter))
  if found = 0
    echo "sink_block: no operating point with out at $fraction x vdd"
    quit 1
  end
  let ratio_error = 100 * (i(voutmeter) / i(vinmeter) - 1)
  echo "in at $&v(in) V, ibn at $&v(ibn) V, out at $&v(out) V, $&i(voutmeter) A into out"
  if $fraction = 0.42
    echo "sink_ratio_err_pct = $&ratio_error"
  end
  if $fraction = 0.3
    echo "sink_ratio_err_030_pct = $&ratio_error"
  end
  if $fraction = 0.55
    echo "sink_ratio_err_055_pct = $&ratio_error"
  end
  destroy all
end
.endc
.end
