harvest: whole chip at -14 dBm into 1 Mohm on VOUT, storage charged through the power-good threshold

.param pav_dbm=-14 freq=2.4g
.param vs_pk={sqrt(8*50*1e-3*pwr(10,pav_dbm/10))}
.param vstor0=1.77 vc0=0.30 va0=0.29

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
* Storage starts at 1.77 V, below the rising threshold at typical (1.80 V) and slow_cold (1.82 V) but just above
* it at fast_hot (1.76 V), with the PMU at its operating point for that level,
* as it is after milliseconds of charging. PG starts low.
.include $ROOT/benches/include/chip_preset.inc
.ic v(vstor)={vstor0} v(pg)=0

.tran 20p 5u 0 20p
.save v(vstor) v(pg) v(vout) v(src)

.control
run
meas tran vstor_end avg v(vstor) from=4.9u to=5u
meas tran pg_end avg v(pg) from=4.9u to=5u
* 240 whole RF cycles for the chip's PCE on VOUT
let pout = v(vout)*v(vout)/1e6
let pav = v(src)*v(src)/200
meas tran pout_end avg pout from=4.9u to=5u
meas tran pav_end avg pav from=4.9u to=5u
let pce_pct = 100*pout_end/pav_end
let pg_ratio = pg_end/vstor_end
echo "pce_pct = $&pce_pct"
echo "vstor_end_v = $&vstor_end"
echo "pg_ratio = $&pg_ratio"
.endc
.end
