pg_hold: storage held between the falling and rising PG thresholds, PG must stay low

* 1.72 V lies between the thresholds at every corner (rising 1.76 to 1.82 V, falling 1.58 to 1.60 V).
* First run: TM falls with storage held, so the reference, vref and the divider all start from test mode.
* Second run: storage ramps from 0 V in 10 us and stops at 1.72 V.
.param mode=1 vhold=1.72

.include $ROOT/spice/pmu.sp
Xdut vstor vout pg tm 0 pmu
Vstor vstor 0 pwl(0 {mode == 1 ? vhold : 0} 10u {vhold})
Coutpad vout 0 0.5p
Rload vout 0 1meg
Cpg pg 0 5p
Vtm tmsrc 0 pwl(0 {mode == 1 ? 2.5 : 0} 20u {mode == 1 ? 2.5 : 0} 20.01u 0)
Rtm tmsrc tm 1k
Ctmpad tm 0 0.5p

.include $ROOT/benches/include/pmu_solver.inc
.tran 0.2u 600u 0 0.5u
.save v(pg) v(vstor)

.control
foreach mode 1 2
  alterparam mode=$mode
  reset
  run
  meas tran pgmax max v(pg) from=21u to=600u
  meas tran vheld avg v(vstor) from=500u to=600u
  if $mode = 1
    echo "pg_tm_max_v = $&pgmax"
  else
    echo "pg_ramp_max_v = $&pgmax"
  end
  echo "held_v = $&vheld"
end
.endc
.end
