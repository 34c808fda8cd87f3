divider_step: PMU with a fast storage step, tap_pg and tap_lim against their settled steps

* First run: PG low, 1.55 to 1.70 V. Second run: PG high, 2.5 to 2.7 V, below the limiter level.
* Storage rises from 0 V and holds until ready and the PG release are past, then steps in 10 ns.
.param mode=1
.param vlow={mode == 1 ? 1.55 : 2.5} vhigh={mode == 1 ? 1.70 : 2.7}

.include $ROOT/spice/pmu.sp
Xdut vstor vout pg tm 0 pmu
Vstor vstor 0 pwl(0 0 10u {vlow} 500u {vlow} 500.01u {vhigh} 900u {vhigh})
Coutpad vout 0 0.5p
Rload vout 0 1meg
Cpg pg 0 5p
Vtm tmsrc 0 0
Rtm tmsrc tm 1k
Ctmpad tm 0 0.5p

.include $ROOT/benches/include/pmu_solver.inc
.tran 50n 900u 0 0.2u
.save v(vstor) v(pg) v(xdut.tap_pg) v(xdut.tap_lim)

.control
let worst_low = 10
let worst_high = 0
foreach mode 1 2
  alterparam mode=$mode
  reset
  run
  meas tran pg_state avg v(pg) from=490u to=500u
  meas tran vstor_before avg v(vstor) from=490u to=500u
  meas tran pg_before avg v(xdut.tap_pg) from=490u to=500u
  meas tran lim_before avg v(xdut.tap_lim) from=490u to=500u
  meas tran pg_after avg v(xdut.tap_pg) from=890u to=900u
  meas tran lim_after avg v(xdut.tap_lim) from=890u to=900u
  let tap_pg_step = v(xdut.tap_pg) - pg_before
  let tap_lim_step = v(xdut.tap_lim) - lim_before
  meas tran pg_min min tap_pg_step from=500.05u to=600u
  meas tran pg_max max tap_pg_step from=500.05u to=600u
  meas tran lim_min min tap_lim_step from=500.05u to=600u
  meas tran lim_max max tap_lim_step from=500.05u to=600u

  * ratios to the settled step; the state before the step must be the one the run names
  let pg_low_ratio = pg_min/(pg_after - pg_before)
  let pg_high_ratio = pg_max/(pg_after - pg_before)
  let lim_low_ratio = lim_min/(lim_after - lim_before)
  let lim_high_ratio = lim_max/(lim_after - lim_before)
  let pg_ratio_state = pg_state/vstor_before
  echo "pg_state_ratio_$mode = $&pg_ratio_state"
  echo "tap_pg_low_$mode = $&pg_low_ratio"
  echo "tap_lim_low_$mode = $&lim_low_ratio"
  echo "tap_pg_high_$mode = $&pg_high_ratio"
  echo "tap_lim_high_$mode = $&lim_high_ratio"
  if pg_low_ratio < worst_low
    let worst_low = pg_low_ratio
  end
  if lim_low_ratio < worst_low
    let worst_low = lim_low_ratio
  end
  if pg_high_ratio > worst_high
    let worst_high = pg_high_ratio
  end
  if lim_high_ratio > worst_high
    let worst_high = lim_high_ratio
  end

  * a run in the wrong PG state proves nothing, so it spoils both figures
  let wrong = 0
  if $mode = 1
    if pg_ratio_state > 0.1
      let wrong = 1
    end
  else
    if pg_ratio_state < 0.9
      let wrong = 1
    end
  end
  if wrong > 0
    echo "divider_step: run $mode is in the wrong PG state"
    let worst_low = -1
    let worst_high = 10
  end
end
echo "edge_min_ratio = $&worst_low"
echo "edge_max_ratio = $&worst_high"
.endc
.end
