limiter: whole chip at 0 dBm on a bare pad, first on storage charged to 2.7 V with PG high, then from empty storage

.param pav_dbm=0 freq=2.4g
.param vs_pk={sqrt(8*50*1e-3*pwr(10,pav_dbm/10))}
.param vstor0=2.7 charged=1

* SOURCE AND MATCH
Vsrc src 0 sin(0 {vs_pk} {freq})
Rsrc src ant 50
Xmatch ant rfin 0 tnetwork
.include $ROOT/benches/include/tnetwork.sp

* CHIP, PADS AND LOADS
.include $ROOT/spice/pmu.sp
.include $ROOT/spice/maple_wick.sp
Crfpad rfin 0 0.05p
Xdut rfin vstor vout pg tm 0 maple_wick
Cstorpad vstor 0 0.5p
Coutpad vout 0 0.5p
Rload vout 0 1meg
Cpg pg 0 5p
Vtm tmsrc 0 0
Rtm tmsrc tm 1k
Ctmpad tm 0 0.5p

* PRESET
* The charged run starts from the state the PMU holds after milliseconds at 2.7 V without RF: reference
* running, ready high, the PG release delay past and PG high. The bias levels and the limiter's nodes are
* those of a PMU-alone run held at 2.7 V for 400 us. The rectifier rests at its no-RF state with equal stage
* steps. With charged=0 and vstor0=0 every preset is zero, which is the operating point of empty storage.
.include $ROOT/benches/include/chip_norf.inc
.ic v(vstor)={vstor0} v(pg)={vstor0} v(vout)={vstor0}
.ic v(xdut.xpmu.pbias)={charged*2.083} v(xdut.xpmu.nbias)={charged*0.506} v(xdut.xpmu.ready)={vstor0}
.ic v(xdut.xpmu.tmi)=0 v(xdut.xpmu.tmb)={vstor0}
.ic v(xdut.xpmu.xiref.delay)={vstor0} v(xdut.xpmu.xiref.detect)=0 v(xdut.xpmu.xiref.start)=0
.ic v(xdut.xpmu.xpg.armed)={vstor0} v(xdut.xpmu.xpg.enable)={vstor0} v(xdut.xpmu.xpg.pg_b)=0
.ic v(xdut.xpmu.xlim.gate)={charged*0.18}

.save v(vstor) v(pg) v(xdut.xpmu.ready) v(xdut.xpmu.xiref.start) v(xdut.xpmu.xlim.gate)
.save @n.xdut.xpmu.xlim.xms.nsg13_hv_nmos[ids]

* CHARGED STORAGE
* Storage rises within about 1 us and the shunt settles in the next microsecond. The shunt current is
* averaged over the last two 150 ns windows to show that it has settled.
.control
tran 20p 1.8u 0 20p
meas tran charged_max max v(vstor)
meas tran charged_end avg v(vstor) from=1.65u to=1.8u
meas tran shunt_early avg @n.xdut.xpmu.xlim.xms.nsg13_hv_nmos[ids] from=1.5u to=1.65u
meas tran shunt_late avg @n.xdut.xpmu.xlim.xms.nsg13_hv_nmos[ids] from=1.65u to=1.8u
meas tran charged_pg_min min v(pg)
meas tran charged_ready_min min v(xdut.xpmu.ready)
meas tran charged_start_max max v(xdut.xpmu.xiref.start)
meas tran charged_gate_end avg v(xdut.xpmu.xlim.gate) from=1.65u to=1.8u
if charged_ready_min < 2.4
  echo "limiter: ready fell during the charged run, the preset did not hold"
  quit 1
end
let shunt_early_ua = 1e6*shunt_early
let shunt_late_ua = 1e6*shunt_late
echo "charged_max_v = $&charged_max"
echo "charged_end_v = $&charged_end"
echo "charged_shunt_early_ua = $&shunt_early_ua"
echo "charged_shunt_late_ua = $&shunt_late_ua"
echo "charged_gate_end_v = $&charged_gate_end"
echo "charged_pg_min_v = $&charged_pg_min"
echo "charged_ready_min_v = $&charged_ready_min"
echo "charged_start_max_v = $&charged_start_max"
echo "lvpair_run: charged"
.endc
.include $ROOT/benches/include/chip_lvpairs.inc

* EMPTY STORAGE
* Only the first microsecond of the start from empty storage runs on RF, which covers the kick's first edge.
.control
alterparam vstor0=0
alterparam charged=0
reset
tran 20p 0.8u 0 20p
meas tran empty_max max v(vstor)
meas tran empty_end avg v(vstor) from=0.7u to=0.8u
meas tran empty_ready_max max v(xdut.xpmu.ready)
meas tran empty_start_max max v(xdut.xpmu.xiref.start)
meas tran empty_pg_max max v(pg)
echo "empty_max_v = $&empty_max"
echo "empty_end_v = $&empty_end"
echo "empty_ready_max_v = $&empty_ready_max"
echo "empty_start_max_v = $&empty_start_max"
echo "empty_pg_max_v = $&empty_pg_max"
echo "lvpair_run: empty"
.endc
.include $ROOT/benches/include/chip_lvpairs.inc

.control
let vstor_max_v = tran1.charged_max
if empty_max > vstor_max_v
  let vstor_max_v = empty_max
end
echo "vstor_max_v = $&vstor_max_v"
.endc
.end
