vstor_m20: rectifier and cbias at -20 dBm, 2.4 GHz, through the T network into 1 Mohm

.param pav_dbm=-20 freq=2.4g
.param vs_pk={sqrt(8*50*1e-3*pwr(10,pav_dbm/10))}
.param tstop=1.5u

* SOURCE AND MATCH
Vsrc src 0 sin(0 {vs_pk} {freq})
Rsrc src ant 50
Xmatch ant rfnet 0 tnetwork
Vrfin rfnet rfin 0
.include $ROOT/benches/include/tnetwork.sp

* CHIP AND PADS
Crfpad rfin 0 0.05p
Xdut rfin vstor nsink 0 rectifier
Xbias rfin vstor 0 nsink 0 cbias
Cstorpad vstor 0 0.5p
Rload vstor 0 1meg

* PRESET
* Every node starts where one long run at this corner ended (make settle); the corner is told by vdd.
.param vstor0={vstor_settled}
.include $ROOT/benches/include/rectifier_m20.inc
.ic v(vstor)={vstor0}

* tstop is a whole number of RF cycles; only the last 1 us is kept
.tran 20p {tstop} {tstop-1u} 20p

.control
set loadnode = vstor
let cycles_per_window = 1200
.endc
.include $ROOT/benches/include/rectifier_windows.inc
.end
