* helm-current operating points: codes 0, 64 and 127, both ranges, Vds against Vdsat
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
* the steering switches are left out: they work in triode by design
set devices = ( xbias.xm1.nsg13_hv_pmos xbias.xm2.nsg13_hv_pmos xbias.xm4.nsg13_hv_pmos xbias.xm5.nsg13_hv_pmos xbias.xm6.nsg13_hv_pmos xbias.xm7.nsg13_hv_pmos xbias.xm10.nsg13_hv_nmos xbias.xm11.nsg13_hv_pmos )
set devices = ( $devices xarray.xb6_u0.xm1.nsg13_hv_pmos xarray.xb6_u0.xm2.nsg13_hv_pmos xarray.xb0_u0.xm1.nsg13_hv_pmos xarray.xb0_u0.xm2.nsg13_hv_pmos )
set devices = ( $devices xarray.xrep_u0.xm1.nsg13_hv_pmos xarray.xrep_u0.xm2.nsg13_hv_pmos )
set devices = ( $devices xsink.xm1.nsg13_hv_nmos xsink.xm2.nsg13_hv_nmos xsink.xm3.nsg13_hv_nmos xsink.xm4.nsg13_hv_nmos )
set devices = ( $devices xamp.xm9.nsg13_hv_pmos xamp.xm2.nsg13_hv_nmos xamp.xm4.nsg13_hv_pmos xamp.xm1.nsg13_hv_nmos xamp.xm3.nsg13_hv_pmos )
set devices = ( $devices xmirp.xm5.nsg13_hv_pmos xmirp.xm6a.nsg13_hv_pmos xmirn.xm7.nsg13_hv_nmos xmirn.xm8a.nsg13_hv_nmos )
* segments 2 to 5 carry current in the high range only
set segments = ( xmirp.xm6e.nsg13_hv_pmos xmirn.xm8e.nsg13_hv_nmos )

set ids = "[ids]"
set vds = "[vds]"
set vdss = "[vdss]"
let worst = 10

foreach range 0 1
  let level = $range * supply
  alter vdrive_rng dc = $&level
  if $range = 1
    set listed = ( $devices $segments )
  else
    set listed = ( $devices )
  end
  foreach code 0 64 127
    let weight = 1
    foreach bit b0 b1 b2 b3 b4 b5 b6
      let level = supply * (floor($code / weight) - 2 * floor($code / (2 * weight)))
      alter vdrive_$bit dc = $&level
      let weight = 2 * weight
    end
    op
    let found = length(i(vmeter))
    if found = 0
      echo "oppoints: no operating point at range $range code $code"
      quit 1
    end
    echo "range $range code $code: $&i(vmeter) A into iout, x at $&v(xdut.x) V"
    echo "device  id (A)  |vds| (V)  |vdsat| (V)  margin (V)"
    foreach device $listed
      * $device[...] would index the list variable, so the brackets come from variables too
      let id = abs(@n.xdut.$device$ids)
      let vds = abs(@n.xdut.$device$vds)
      let vdsat = abs(@n.xdut.$device$vdss)
      let margin = vds - vdsat
      echo "$device  $&id  $&vds  $&vdsat  $&margin"
      if margin < worst
        let worst = margin
      end
    end
  end
end

* the smallest Vds - Vdsat of the listed devices over both ranges and the three codes
let min_margin_v = worst
print min_margin_v
.endc
.end
