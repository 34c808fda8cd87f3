limiter_leak_hold: limiter current with the storage level held 10 ms longer after its ramp

* PMU WITH A METER ON THE LIMITER SUPPLY
Xtest tm vstor vout tmi tmb 0 testmode
Xiref vstor tmi tmb pbias nbias ready 0 iref
Xvref vstor pbias tmi vref 0 vref
Xdiv vstor tmb pg tap_pg tap_lim 0 divider
Xpg vstor pbias tmi tmb ready tap_pg vref pg 0 pgood
Vmeter vstor vstor_lim 0
Xlim vstor_lim pbias tmi tmb pg tap_lim vref 0 limiter

Vstor vstor 0 pwl(0 0 10u 1.6 1m 1.6 5m {vdd})
Coutpad vout 0 0.5p
Rload vout 0 1meg
Cpg pg 0 5p
Vtm tmsrc 0 0
Rtm tmsrc tm 1k
Ctmpad tm 0 0.5p

* Storage rises from 0 V so the reference starts as it does in use, and the current is read with PG high.
* Above PG the rise is slower than the amplifier's slew (about 0.6 V/ms), so the kick leaves the shunt off.
.include $ROOT/benches/include/pmu_solver.inc
.tran 1u 16m 0 2u
.save i(vmeter) v(pg) v(vstor)

.control
run
meas tran ilim_early avg i(vmeter) from=15.8m to=15.9m
meas tran ilim_late avg i(vmeter) from=15.9m to=16m
meas tran pg_end avg v(pg) from=15.99m to=16m
meas tran vstor_end avg v(vstor) from=15.99m to=16m
if pg_end < 0.9*vstor_end
  echo "limiter_leak: PG is low at the end, the limiter is not enabled"
  quit 1
end
let ilim_na = ilim_late*1e9
let settle = abs(ilim_late-ilim_early)/abs(ilim_late)
if settle > 0.05
  echo "limiter_leak: current still moving by $&settle"
  quit 1
end
echo "ilim_na = $&ilim_na"
.endc
.end
