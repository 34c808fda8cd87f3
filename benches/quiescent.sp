quiescent: current of every block from storage at a forced level, no RF, TM low, load excluded

* SOURCE AND MATCH, no RF
Vsrc src 0 0
Rsrc src ant 50
Xmatch ant rfin 0 tnetwork
.include $ROOT/benches/include/tnetwork.sp
Crfpad rfin 0 0.05p

* CHIP
.include $ROOT/spice/pmu.sp
.include $ROOT/spice/maple_wick.sp
Xdut rfin vstor vout pg tm 0 maple_wick
Vstor vstor 0 pwl(0 0 10u 1.6 1m 1.6 5m {vdd})
Coutpad vout 0 0.5p
Cpg pg 0 5p
Vtm tmsrc 0 0
Rtm tmsrc tm 1k
Ctmpad tm 0 0.5p

* The operating point may pick the reference's zero-current state, so storage rises from 0 V and the
* current is read once PG has been high for a while. Above PG the rise is slower than the limiter
* amplifier's slew (about 0.6 V/ms), so the kick capacitor leaves the shunt off.
.include $ROOT/benches/include/pmu_solver.inc
.tran 1u 6m 0 2u
.save i(vstor) v(pg) v(vstor)

.control
run
let iq = -i(vstor)
meas tran iq_early avg iq from=5.8m to=5.9m
meas tran iq_late avg iq from=5.9m to=6m
meas tran pg_end avg v(pg) from=5.99m to=6m
meas tran vstor_end avg v(vstor) from=5.99m to=6m
let iq_na = iq_late*1e9
if pg_end < 0.9*vstor_end
  echo "quiescent: PG is low at the end, the PMU has not started"
  quit 1
end
let settle = abs(iq_late-iq_early)/abs(iq_late)
if settle > 0.02
  echo "quiescent: current still moving by $&settle"
  quit 1
end
echo "iq_na = $&iq_na"
.endc
.end
