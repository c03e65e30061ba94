* hc_omirror_p: segments against diode at the amplifier's quiescent current

.csparam supply={vdd}
.csparam mid_level={vmid}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vmid}

* range pins through 1 kohm, high range
vrng rng_drive 0 dc {vdd}
rrng rng_drive rng 1k
vrngb rngb_drive 0 dc 0
rrngb rngb_drive rngb 1k

* diode current sink
vdpmeter dp dp_sink 0
idp dp_sink 0 dc 33.5u

* output held at mid-supply
voutmeter out mid 0

xdut vdd vss dp out rng rngb hc_omirror_p

.control
set num_threads=1

* high range at Iq, 14 uA and 80 uA
foreach current 33.5u 14u 80u
  alter idp dc = $current
  let found = 0
  op
  let found = length(i(voutmeter))
  if found = 0
    echo "omirror_p: no operating point at $current"
    quit 1
  end
  let ratio_error = 100 * (i(voutmeter) / (5 * i(vdpmeter)) - 1)
  echo "dp at $&v(dp) V, $&i(vdpmeter) A into the sink, $&i(voutmeter) A out"
  if $current = 33.5u
    echo "eps_p_pct = $&ratio_error"
  end
  if $current = 14u
    echo "eps_p_14_pct = $&ratio_error"
  end
  if $current = 80u
    echo "eps_p_80_pct = $&ratio_error"
  end
  destroy all
end

* drawn width ratio: segments against the diode with both drains at the diode's level
alter idp dc = 33.5u
op
let diode_level = v(dp)
alter vmid dc = $&diode_level
let found = 0
op
let found = length(i(voutmeter))
if found = 0
  echo "omirror_p: no operating point with out at the diode's level"
  quit 1
end
let ratio_error = 100 * (i(voutmeter) / (5 * i(vdpmeter)) - 1)
echo "out held at $&v(out) V, dp at $&v(dp) V"
echo "trim_p_pct = $&ratio_error"
destroy all
alter vmid dc = $&const.mid_level

* low range at Iq
alter idp dc = 33.5u
alter vrng dc = 0
alter vrngb dc = $&supply
let found = 0
op
let found = length(i(voutmeter))
if found = 0
  echo "omirror_p: no operating point in the low range"
  quit 1
end
let ratio_error = 100 * (i(voutmeter) / i(vdpmeter) - 1)
echo "eps_p_low_pct = $&ratio_error"
.endc
.end
