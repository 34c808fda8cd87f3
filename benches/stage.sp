stage: one rectifier stage alone at the per-stage conditions of -14 dBm, -20 dBm and no RF (at the corner's own temperature)

* Each condition sets the RF amplitude at a(k)'s coupling capacitor, the DC step and the gate preset.
* d(k-1) and d(k) are held by ideal sources. Charges are those of the main devices' channels.
.param va=0.28 step=0.16 vc0=0.30 vb=1.0 freq=2.4g

Vdp dp 0 {vb}
Vdn dn 0 {vb+step}
Vrf rfin 0 sin(0 {va} {freq})
Xdut dp dn rfin 0 rectifier_stage
* rectifier_stage is not a cell of its own, so it comes from the rectifier file
.include $ROOT/spice/rectifier.sp
.ic v(xdut.gs)={vb+step/2-vc0} v(xdut.gr)={vb+step-vc0} v(xdut.a)={vb+step/2}
.ic v(xdut.xs)={vb+step/2-va} v(xdut.xr)={vb+step-va}

.tran 20p 3u 0 20p
.save i(vdn) i(vrf) v(rfin) v(dp) v(dn) v(xdut.a) v(xdut.gs) v(xdut.gr)
.save @n.xdut.xms.nsg13_lv_pmos[ids] @n.xdut.xmr.nsg13_lv_pmos[ids]

.control
let cycles = 1200
let t1 = 3u
let t0 = t1-cycles/2.4e9
set names = ( m14 m20 norf )
foreach point 1 2 3
  if $point = 1
    alterparam va=0.28
    alterparam step=0.16
    alterparam vc0=0.30
  end
  if $point = 2
    alterparam va=0.14
    alterparam step=0.067
    alterparam vc0=0.20
  end
  if $point = 3
    alterparam va=0
    alterparam step=0.208
    alterparam vc0=0
  end
  reset
  run
  let iout = i(vdn)
  let pin = -v(rfin)*i(vrf)
  let vcs = v(xdut.a)-v(xdut.gs)
  let vcr = v(dn)-v(xdut.gr)
  meas tran iavg avg iout from=$&t0 to=$&t1
  meas tran pavg avg pin from=$&t0 to=$&t1
  meas tran vcs_end avg vcs from=$&t0 to=$&t1
  meas tran vcr_end avg vcr from=$&t0 to=$&t1
  let iavg_na = iavg*1e9
  let pin_nw = pavg*1e9
  echo "$names[$point]_iout_na = $&iavg_na"
  echo "$names[$point]_pin_nw = $&pin_nw"
  echo "$names[$point]_vc_shunt_v = $&vcs_end"
  echo "$names[$point]_vc_series_v = $&vcr_end"

  * PSP gives ids without its direction, which follows the terminal voltages: forward is p above n
  let ishunt = abs(@n.xdut.xms.nsg13_lv_pmos[ids])
  let iseries = abs(@n.xdut.xmr.nsg13_lv_pmos[ids])
  let shunt_on = v(dp) gt v(xdut.a)
  let series_on = v(xdut.a) gt v(dn)
  let fwd = ishunt*shunt_on
  let rev = ishunt*(1-shunt_on)
  meas tran qf integ fwd from=$&t0 to=$&t1
  meas tran qr integ rev from=$&t0 to=$&t1
  let qf_fc = qf/cycles*1e15
  let qr_fc = qr/cycles*1e15
  echo "$names[$point]_shunt_forward_fc = $&qf_fc"
  echo "$names[$point]_shunt_reverse_fc = $&qr_fc"
  let fwd = iseries*series_on
  let rev = iseries*(1-series_on)
  meas tran qf integ fwd from=$&t0 to=$&t1
  meas tran qr integ rev from=$&t0 to=$&t1
  let qf_fc = qf/cycles*1e15
  let qr_fc = qr/cycles*1e15
  echo "$names[$point]_series_forward_fc = $&qf_fc"
  echo "$names[$point]_series_reverse_fc = $&qr_fc"
  destroy all
end
.endc
.end
