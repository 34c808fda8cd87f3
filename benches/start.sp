start: rectifier and cbias from every node at 0 V at -14 dBm into 1 Mohm

.param pav_dbm=-14 freq=2.4g
.param vs_pk={sqrt(8*50*1e-3*pwr(10,pav_dbm/10))}

* SOURCE AND MATCH
Vsrc src 0 sin(0 {vs_pk} {freq})
Rsrc src ant 50
Xmatch ant rfin 0 tnetwork
.include $ROOT/benches/include/tnetwork.sp

* CHIP AND PADS
Crfpad rfin 0 0.05p
Xdut rfin vstor nsink 0 rectifier
Xbias rfin vstor 0 nsink 0 cbias
Cstorpad vstor 0 0.5p
Rload vstor 0 1meg

* Every capacitor starts empty (uic). The run stops once storage passes 1.05 V, and at 2 us at the latest.
.tran 20p 2u 0 20p uic
.save v(vstor) v(nsink)

.control
stop when v(vstor) > 1.05
run
let tend = time[length(time)-1]
let tend_us = tend*1e6
meas tran vstor_max max v(vstor)
let vstor_at_end = v(vstor)[length(time)-1]
let nsink_at_end = v(nsink)[length(time)-1]
echo "start: run ended at $&tend_us us, storage $&vstor_at_end V, nsink $&nsink_at_end V"
echo "start_vstor_max_v = $&vstor_max"
if vstor_max > 1.0
  meas tran t_1v when v(vstor)=1.0 rise=1
  let t_1v_us = t_1v*1e6
  echo "start_1v_us = $&t_1v_us"
end
.endc
.end
