harvest: whole chip at -14 dBm into 1 Mohm on VOUT, storage charged through the power-good threshold

.param pav_dbm=-14 freq=2.4g
.param vs_pk={sqrt(8*50*1e-3*pwr(10,pav_dbm/10))}
.param vstor0=1.70 vc0=0.30 va0=0.29

* SOURCE AND MATCH
Vsrc src 0 sin(0 {vs_pk} {freq})
Rsrc src ant 50
Xmatch ant rfnet 0 tnetwork
Vrfin rfnet rfin 0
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
* Storage starts 5 mV below this corner's own rising threshold, with the PMU at its operating point for that
* level, as it is after milliseconds of charging: ready is high, the PG release delay has passed and PG is
* low. A 20 ps run at 1.70 V gives vref and the tap_pg ratio, and the threshold is taken as vref over that
* ratio, because the rising thresholds of the corners span 1.75 to 1.80 V. The estimate leaves out the
* comparator's delay and lies 10 to 20 mV below the pgood bench's rising threshold.
.include $ROOT/benches/include/chip_preset.inc
.ic v(vstor)={vstor0} v(pg)=0

* With the 50 pF reservoir on storage, the rectifier's spare current of about 0.2 uA near 1.78 V at typical
* brings storage through the threshold after a few us, so the run lasts 8 us.
.tran 20p 8u 0 20p
.save v(vstor) v(pg) v(vout) v(src) v(ant) v(rfin) i(vrfin) v(xdut.xpmu.vref) v(xdut.xpmu.tap_pg)

.control
tran 20p 20p 0 20p
let threshold = v(vstor)[0]*v(xdut.xpmu.vref)[0]/v(xdut.xpmu.tap_pg)[0]
let start = threshold - 0.005
echo "threshold_estimate_v = $&threshold"
alterparam vstor0=$&start
reset
run
meas tran vstor_start find v(vstor) at=0
meas tran vstor_end avg v(vstor) from=7.9u to=8u
meas tran pg_end avg v(pg) from=7.9u to=8u
* PG must start low and rise within the run: PG at 1 us and the time PG spends above half of storage
meas tran pg_1us find v(pg) at=1u
let pg_is_high = v(pg) > 0.5*v(vstor)
meas tran pg_high_time integ pg_is_high from=0 to=8u
let pg_high_us = pg_high_time*1e6
* 240 whole RF cycles for the chip's PCE on VOUT
let pout = v(vout)*v(vout)/1e6
let pav = v(src)*v(src)/200
meas tran pout_end avg pout from=7.9u to=8u
meas tran pav_end avg pav from=7.9u to=8u
let pce_pct = 100*pout_end/pav_end

* power entering the network and reaching RFIN, same cycles
let pnet = v(ant)*(v(src)-v(ant))/50
let prfin = v(rfin)*i(vrfin)
meas tran pnet_end avg pnet from=7.9u to=8u
meas tran prfin_end avg prfin from=7.9u to=8u
let prfin_uw = 1e6*prfin_end
let network_loss_uw = 1e6*(pnet_end-prfin_end)
let pg_ratio = pg_end/vstor_end
echo "pce_pct = $&pce_pct"
echo "prfin_uw = $&prfin_uw"
echo "network_loss_uw = $&network_loss_uw"
echo "vstor_start_v = $&vstor_start"
echo "vstor_end_v = $&vstor_end"
* a run whose PG was already high at 1 us proves nothing, so it prints no figure
if pg_1us < 0.5
  echo "pg_ratio = $&pg_ratio"
else
  echo "harvest: PG already high at 1 us, no figure"
end
echo "pg_1us_v = $&pg_1us"
echo "pg_high_us = $&pg_high_us"
.endc
.end
