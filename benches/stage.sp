stage: one rectifier stage alone as stage 6 and stage 1 of the chain at -14 and -20 dBm, and stage 6 without RF

* d(k-1) and d(k) are held by bench sources and RFIN is a bench sine. nsink comes from a diode-connected copy
* of the sink fed by an ideal bench current, so each sink copies that current. The current and the gate preset
* are chosen per corner from its temperature (doc/stage_study.md).
.param va=0.38 dp0=0.9167 dn0=1.1 vc0=0.35 iref=20n norf=0
* without RF the stage sits at stage 6 of a chain holding the corner's storage level, vdd
.param dpv={dp0+norf*(5*vdd/12-dp0)} dnv={dn0+norf*(vdd/2-dn0)}

Vdp dp 0 {dpv}
Vdn dn 0 {dnv}
Vrf rfin 0 sin(0 {va} 2.4g)
Iref 0 nsink dc {iref}
XNm nsink nsink 0 0 sg13_hv_nmos w=1u l=2u
Xdut dp dn rfin nsink 0 rectifier_stage
* rectifier_stage is not a cell of its own, so it comes from the rectifier file
.include $ROOT/spice/rectifier.sp
.ic v(xdut.gs)={(dpv+dnv)/2-vc0} v(xdut.gr)={dnv-vc0} v(xdut.a)={(dpv+dnv)/2}

.tran 20p 2u 0 20p
.save v(rfin) v(dp) v(dn) v(xdut.a) v(xdut.gs) v(xdut.gr) i(vdn) i(vrf)
.save @n.xdut.xms.nsg13_lv_pmos[ids] @n.xdut.xmr.nsg13_lv_pmos[ids]
.save @n.xdut.xas.nsg13_hv_pmos[ids] @n.xdut.xar.nsg13_hv_pmos[ids]
.save @n.xdut.xns.nsg13_hv_nmos[ids] @n.xdut.xnr.nsg13_hv_nmos[ids]

.control
* CORNER
* Sink current per corner from the stage study for the two-device replica; the preset is the corner's best Vc.
let current = 18e-9
let best = 0.225
if $temp lt 13
  let current = 4.5e-9
  let best = 0.45
end
if $temp gt 13
  if $temp lt 48
    let current = 9e-9
    let best = 0.35
  end
end
alterparam iref=$&current
alterparam vc0=$&best
let current_na = current*1e9
echo "sink_reference_na = $&current_na"

* CONDITIONS
* storage 2.2 V at -14 dBm and 0.9 V at -20 dBm over twelve stages, RFIN amplitude at the stage
let cycles = 600
let t1 = 2u
let t0 = t1-cycles/2.4e9
let tmid = t1-0.5u
let tmid1 = tmid+cycles/2.4e9
let failed = 0
set names = ( s6_m14 s6_m20 s1_m14 s1_m20 )
foreach point 1 2 3 4
  if $point = 1
    alterparam va=0.38
    let amp = 0.38
    alterparam dp0=0.9167
    alterparam dn0=1.1
  end
  if $point = 2
    alterparam va=0.19
    let amp = 0.19
    alterparam dp0=0.375
    alterparam dn0=0.45
  end
  if $point = 3
    alterparam va=0.38
    let amp = 0.38
    alterparam dp0=0
    alterparam dn0=0.1833
  end
  if $point = 4
    alterparam va=0.19
    let amp = 0.19
    alterparam dp0=0
    alterparam dn0=0.075
  end
  reset
  run
  let vcs = v(xdut.a)-v(xdut.gs)
  let vcr = v(dn)-v(xdut.gr)
  let iout = i(vdn)
  let pin = -v(rfin)*i(vrf)
  let icos = -i(vrf)*cos(2*pi*2.4e9*time)
  * PSP gives ids without its direction, which follows the terminal voltages: forward is p above n
  let ishunt = abs(@n.xdut.xms.nsg13_lv_pmos[ids])
  let iseries = abs(@n.xdut.xmr.nsg13_lv_pmos[ids])
  let shunt_on = v(dp) gt v(xdut.a)
  let series_on = v(xdut.a) gt v(dn)
  let qfs = ishunt*shunt_on
  let qrs = ishunt*(1-shunt_on)
  let qfr = iseries*series_on
  let qrr = iseries*(1-series_on)
  let auxs = abs(@n.xdut.xas.nsg13_hv_pmos[ids])
  let auxr = abs(@n.xdut.xar.nsg13_hv_pmos[ids])
  let sinks = abs(@n.xdut.xns.nsg13_hv_nmos[ids])
  let sinkr = abs(@n.xdut.xnr.nsg13_hv_nmos[ids])
  let psink = sinks*v(xdut.gs)+sinkr*v(xdut.gr)

  * a failed meas keeps its old value, so every one starts from a sentinel
  let m_vcs = 1e40
  let m_vcr = 1e40
  let m_vcs0 = 1e40
  let m_vcr0 = 1e40
  let m_iout = 1e40
  let m_pin = 1e40
  let m_icos = 1e40
  let m_qfs = 1e40
  let m_qrs = 1e40
  let m_qfr = 1e40
  let m_qrr = 1e40
  let m_auxs = 1e40
  let m_auxr = 1e40
  let m_sinks = 1e40
  let m_sinkr = 1e40
  let m_psink = 1e40
  meas tran m_vcs avg vcs from=$&t0 to=$&t1
  meas tran m_vcr avg vcr from=$&t0 to=$&t1
  meas tran m_vcs0 avg vcs from=$&tmid to=$&tmid1
  meas tran m_vcr0 avg vcr from=$&tmid to=$&tmid1
  meas tran m_iout avg iout from=$&t0 to=$&t1
  meas tran m_pin avg pin from=$&t0 to=$&t1
  meas tran m_icos avg icos from=$&t0 to=$&t1
  meas tran m_qfs integ qfs from=$&t0 to=$&t1
  meas tran m_qrs integ qrs from=$&t0 to=$&t1
  meas tran m_qfr integ qfr from=$&t0 to=$&t1
  meas tran m_qrr integ qrr from=$&t0 to=$&t1
  meas tran m_auxs max auxs from=$&t0 to=$&t1
  meas tran m_auxr max auxr from=$&t0 to=$&t1
  meas tran m_sinks avg sinks from=$&t0 to=$&t1
  meas tran m_sinkr avg sinkr from=$&t0 to=$&t1
  meas tran m_psink avg psink from=$&t0 to=$&t1
  if m_vcs gt 1e30 or m_vcr gt 1e30 or m_vcs0 gt 1e30 or m_vcr0 gt 1e30 or m_iout gt 1e30 or m_pin gt 1e30
    let failed = 1
  end
  if m_icos gt 1e30 or m_qfs gt 1e30 or m_qrs gt 1e30 or m_qfr gt 1e30 or m_qrr gt 1e30 or m_auxs gt 1e30
    let failed = 1
  end
  if m_auxr gt 1e30 or m_sinks gt 1e30 or m_sinkr gt 1e30 or m_psink gt 1e30
    let failed = 1
  end

  * drift over the last 0.5 us, rising positive
  let drift_s = (m_vcs-m_vcs0)*1e3/0.5
  let drift_r = (m_vcr-m_vcr0)*1e3/0.5
  let iout_na = m_iout*1e9
  let pin_nw = m_pin*1e9
  let cin_ff = 2*m_icos/(2*pi*2.4e9*amp)*1e15
  let qfs_fc = m_qfs/cycles*1e15
  let qrs_fc = m_qrs/cycles*1e15
  let qfr_fc = m_qfr/cycles*1e15
  let qrr_fc = m_qrr/cycles*1e15
  let auxs_na = m_auxs*1e9
  let auxr_na = m_auxr*1e9
  let sink_na = (m_sinks+m_sinkr)/2*1e9
  let sink_nw = m_psink*1e9
  echo "$names[$point]_vc_shunt_v = $&m_vcs"
  echo "$names[$point]_vc_series_v = $&m_vcr"
  echo "$names[$point]_drift_shunt_mv_per_us = $&drift_s"
  echo "$names[$point]_drift_series_mv_per_us = $&drift_r"
  echo "$names[$point]_iout_na = $&iout_na"
  echo "$names[$point]_pin_nw = $&pin_nw"
  echo "$names[$point]_cin_ff = $&cin_ff"
  echo "$names[$point]_shunt_forward_fc = $&qfs_fc"
  echo "$names[$point]_shunt_reverse_fc = $&qrs_fc"
  echo "$names[$point]_series_forward_fc = $&qfr_fc"
  echo "$names[$point]_series_reverse_fc = $&qrr_fc"
  echo "$names[$point]_aux_peak_shunt_na = $&auxs_na"
  echo "$names[$point]_aux_peak_series_na = $&auxr_na"
  echo "$names[$point]_sink_na = $&sink_na"
  echo "$names[$point]_sink_nw = $&sink_nw"
  destroy all
end

* NO RF
* sinks off as without RF in the chip, from Vc = 0
alterparam va=0
alterparam iref=0
alterparam vc0=0
alterparam norf=1
reset
tran 1n 1u 0 1n
let m_vcs = 1e40
let m_vcr = 1e40
let m_iout = 1e40
let m_dn = 1e40
let vcs = v(xdut.a)-v(xdut.gs)
let vcr = v(dn)-v(xdut.gr)
meas tran m_vcs avg vcs from=0.75u to=1u
meas tran m_vcr avg vcr from=0.75u to=1u
meas tran m_iout avg i(vdn) from=0.75u to=1u
meas tran m_dn avg v(dn) from=0.75u to=1u
if m_vcs gt 1e30 or m_vcr gt 1e30 or m_iout gt 1e30 or m_dn gt 1e30
  let failed = 1
end
let vcs_mv = m_vcs*1e3
let vcr_mv = m_vcr*1e3
let iout_na = m_iout*1e9
let storage = 2*m_dn
echo "norf_storage_v = $&storage"
echo "norf_vc_shunt_mv = $&vcs_mv"
echo "norf_vc_series_mv = $&vcr_mv"
echo "norf_iout_na = $&iout_na"

if failed gt 0
  echo "stage: a measurement failed"
  quit 1
end
.endc
.end
