harvest: whole chip at -14 dBm into 1 Mohm on VOUT, storage charged through the power-good threshold

.param pav_dbm=-14 freq=2.4g
.param vs_pk={sqrt(8*50*1e-3*pwr(10,pav_dbm/10))}
.param vstor0=1.70

* SOURCE AND MATCH
Vsrc src 0 sin(0 {vs_pk} {freq})
Rsrc src ant 50
Xmatch ant rfnet 0 tnetwork
Vrfin rfnet rfin 0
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
* Storage starts 5 mV below this corner's own rising threshold, with the PMU at its operating point for that
* level, as it is after milliseconds of charging: ready is high, the PG release delay has passed and PG is
* low. A 20 ps run at 1.70 V gives vref and the tap_pg ratio, and the threshold is taken as vref over that
* ratio, because the rising thresholds of the corners span 1.75 to 1.80 V. The estimate leaves out the
* comparator's delay and lies 10 to 20 mV below the pgood bench's rising threshold. The rectifier and cbias
* start from the settled -14 dBm run of the corner, every stage node moved with storage (make settle).
.include $ROOT/benches/include/chip_m14.inc
.ic v(vstor)={vstor0} v(pg)=0

* The run stops once PG is high, and at 4 us at the latest.
.tran 20p 4u 0 20p
.save v(vstor) v(pg) v(vout) v(src) v(ant) v(rfin) i(vrfin) v(xdut.xpmu.vref) v(xdut.xpmu.tap_pg)

.control
tran 20p 20p 0 20p
let threshold = v(vstor)[0]*v(xdut.xpmu.vref)[0]/v(xdut.xpmu.tap_pg)[0]
let start = threshold - 0.005
echo "threshold_estimate_v = $&threshold"
alterparam vstor0=$&start
reset
* PG high is above 1.7 V, at least 0.9 of storage anywhere below 1.88 V
stop when v(pg) > 1.7
run
let tend = time[length(time)-1]
let tfrom = tend-0.1u
let tend_us = tend*1e6
echo "harvest: run ended at $&tend_us us"
meas tran vstor_start find v(vstor) at=0
let vstor_end = v(vstor)[length(time)-1]
let pg_end = v(pg)[length(time)-1]
* PG must start low and rise within the run: PG at 1 us and the time PG spends above half of storage
meas tran pg_1us find v(pg) at=1u
let pg_is_high = v(pg) > 0.5*v(vstor)
meas tran pg_high_time integ pg_is_high from=0 to=$&tend
let pg_high_us = pg_high_time*1e6
* 240 whole RF cycles before the end for the chip's PCE on VOUT
let pout = v(vout)*v(vout)/1e6
let pav = v(src)*v(src)/200
meas tran pout_end avg pout from=$&tfrom to=$&tend
meas tran pav_end avg pav from=$&tfrom to=$&tend
let pce_pct = 100*pout_end/pav_end

* power entering the network and reaching RFIN, same cycles
let pnet = v(ant)*(v(src)-v(ant))/50
let prfin = v(rfin)*i(vrfin)
meas tran pnet_end avg pnet from=$&tfrom to=$&tend
meas tran prfin_end avg prfin from=$&tfrom to=$&tend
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
