limiter: whole chip at 0 dBm from empty storage with pad capacitance only, first 3 us

.param pav_dbm=0 freq=2.4g
.param vs_pk={sqrt(8*50*1e-3*pwr(10,pav_dbm/10))}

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

* The operating point with no RF is empty storage, so no preset is used.
.tran 20p 3u 0 20p
.save v(vstor) v(pg)

.control
run
.endc
.include $ROOT/benches/include/chip_lvpairs.inc

.control
meas tran vstor_max_v max v(vstor)
meas tran vstor_end avg v(vstor) from=2.8u to=3u
echo "vstor_max_v = $&vstor_max_v"
echo "vstor_end_v = $&vstor_end"
.endc
.end
