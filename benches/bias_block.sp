* hc_bias: the two 10 uA copies and one array unit against the reference

.csparam x_fraction=0.42

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference: 10 uA drawn out of iref, as in benches/environment.inc
ireference iref 0 10u
rreference iref 0 50meg
creference iref 0 1p

xdut vdd vss iref vbp vbpc ibn iba hc_bias

* ibn into the sink's cascode bias diode
vibnmeter ibn ibn_diode 0
xibndiode ibn_diode ibn_diode vss vss sg13_hv_nmos w=1.2u l=4u

* iba held at the amplifier's bias branch, about vdd - 1.0 V
vibameter iba iba_level 0
viba iba_level 0 {vdd - 1.0}

* one array unit as in hc_cell, switch on, into the level of X
xunit1 unit_drain vbp vdd vdd sg13_hv_pmos w=4.8u l=6u
xunit2 cascode_drain vbpc unit_drain vdd sg13_hv_pmos w=2u l=1u
xunit3 unit_out vss cascode_drain vdd sg13_hv_pmos w=1u l=0.5u
vunitmeter unit_out x_level 0
vx x_level 0 {0.42 * vdd}

.control
set num_threads=1
op
let found = length(i(vunitmeter))
if found = 0
  echo "bias_block: no operating point"
  quit 1
end
echo "vbp at $&v(vbp) V, vbpc at $&v(vbpc) V, iref at $&v(iref) V, ibn at $&v(ibn) V"
let bias_ibn_err_pct = 100 * (i(vibnmeter) / 10u - 1)
let bias_iba_err_pct = 100 * (i(vibameter) / 10u - 1)
let bias_unit_err_pct = 100 * (i(vunitmeter) / 1u - 1)
print bias_ibn_err_pct bias_iba_err_pct bias_unit_err_pct
.endc
.end
