limiter_charged: whole chip, 0 dBm arriving on a bare pad with storage at 2.7 V, PG high and the limiter armed

.param pav_dbm=0 freq=2.4g
.param vs_pk={sqrt(8*50*1e-3*pwr(10,pav_dbm/10))}
.param vstor0=2.7 vc0=0 va0=0

* SOURCE AND MATCH
Vsrc src 0 sin(0 {vs_pk} {freq})
Rsrc src ant 50
Xmatch ant rfin 0 tnetwork
.include $ROOT/benches/include/tnetwork.sp

* CHIP, PADS AND LOADS
.include $ROOT/spice/pmu.sp
.include $ROOT/spice/maple_wick.sp
Crfpad rfin 0 0.15p
Xdut rfin vstor vout pg tm 0 maple_wick
Cstorpad vstor 0 0.5p
Coutpad vout 0 0.5p
Rload vout 0 1meg
Cpg pg 0 5p
Vtm tmsrc 0 0
Rtm tmsrc tm 1k
Ctmpad tm 0 0.5p

* PRESET
* The rectifier rests at its no-RF state, with equal stage steps and no compensation. The PMU's logic nodes
* hold the state it reaches after milliseconds at 2.7 V: bias running, ready, PG high, the limiter armed. The
* bias levels and the shunt gate are those of the limiter_step bench at 2.7 V. Without the gate preset the
* operating point leaves the gate, a node of a few nA, at about 1.2 V.
.include $ROOT/benches/include/chip_preset.inc
.ic v(vstor)={vstor0} v(pg)={vstor0} v(vout)={vstor0}
.ic v(xdut.xpmu.pbias)=2.083 v(xdut.xpmu.nbias)=0.506 v(xdut.xpmu.ready)={vstor0}
.ic v(xdut.xpmu.tmi)=0 v(xdut.xpmu.tmb)={vstor0}
.ic v(xdut.xpmu.xiref.delay)={vstor0} v(xdut.xpmu.xiref.detect)=0 v(xdut.xpmu.xiref.start)=0
.ic v(xdut.xpmu.xpg.armed)={vstor0} v(xdut.xpmu.xpg.enable)={vstor0} v(xdut.xpmu.xpg.pg_b)=0
.ic v(xdut.xpmu.xlim.arm)={vstor0} v(xdut.xpmu.xlim.armb)=0 v(xdut.xpmu.xlim.kick)=0 v(xdut.xpmu.xlim.gate)=0.30

* The rectifier at 0 dBm lifts storage within about 1 us and the shunt settles within the next microsecond.
.tran 20p 2.5u 0 20p
.save v(vstor) v(pg) v(xdut.xpmu.xlim.gate)

.control
run
.endc
.include $ROOT/benches/include/chip_lvpairs.inc

.control
meas tran vstor_max_v max v(vstor)
meas tran vstor_end avg v(vstor) from=2.3u to=2.5u
meas tran gate_early avg v(xdut.xpmu.xlim.gate) from=2.1u to=2.3u
meas tran gate_late avg v(xdut.xpmu.xlim.gate) from=2.3u to=2.5u
meas tran pg_min min v(pg)
let gate_drift_mv = 1000*abs(gate_late-gate_early)
echo "vstor_max_v = $&vstor_max_v"
echo "vstor_end_v = $&vstor_end"
echo "gate_end_v = $&gate_late"
echo "gate_drift_mv = $&gate_drift_mv"
echo "pg_min_v = $&pg_min"
.endc
.end
