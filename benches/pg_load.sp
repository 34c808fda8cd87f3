pg_load: PMU with 10 kohm from PG to VSS on a slow storage ramp to 2.9 V

* Storage rests at 1.6 V until ready and the PG release delay are done, then ramps to 2.9 V at 0.26 V/ms,
* slower than the limiter amplifier's slew, so the kick leaves the shunt off. The first run has no load on PG,
* the second 10 kohm.
.param rpg=1e12

.include $ROOT/spice/pmu.sp
Xdut vstor vout pg tm 0 pmu
Vstor vstor 0 pwl(0 0 10u 1.6 600u 1.6 5.6m 2.9)
Coutpad vout 0 0.5p
Rload vout 0 1meg
Cpg pg 0 5p
Rpg pg 0 {rpg}
Vtm tmsrc 0 0
Rtm tmsrc tm 1k
Ctmpad tm 0 0.5p

.include $ROOT/benches/include/pmu_solver.inc
.tran 1u 5.6m 0 2u
.save v(vstor) v(pg) i(vstor) v(xdut.tap_pg) v(xdut.xdiv.pgb) v(xdut.xlim.pgb) v(xdut.xlim.gate)

.control
* The shunt current is the storage current less the PG load, so it includes the PMU's own 2 to 3 uA.
* shunt_below_level_ua is the largest with the 10 kohm load at storage levels under the limiter's 2.56 V minimum.
* storage levels of the table, read on the rising ramp
compose levels values 1.7 1.9 2.2 2.5 2.75 2.9
foreach rload 1e12 1e4
  alterparam rpg=$rload
  reset
  run
  let istor = -i(vstor)
  let ishunt = istor-v(pg)/$rload
  let worst_shunt = 0
  foreach k 0 1 2 3 4 5
    let level = levels[$k]
    let t_at = 600u+(level-1.6)/1.3*5m-1u
    meas tran pg_at find v(pg) at=$&t_at
    meas tran tap_at find v(xdut.tap_pg) at=$&t_at
    meas tran switch_at find v(xdut.xdiv.pgb) at=$&t_at
    meas tran enable_at find v(xdut.xlim.pgb) at=$&t_at
    meas tran gate_at find v(xdut.xlim.gate) at=$&t_at
    meas tran ishunt_at find ishunt at=$&t_at
    let ishunt_ua = ishunt_at*1e6
    echo "pg_load: rpg $rload storage $&level PG $&pg_at tap_pg $&tap_at hysteresis_gate $&switch_at limiter_pgb $&enable_at shunt_gate $&gate_at shunt_ua $&ishunt_ua"
    if level < 2.55
      if ishunt_ua > worst_shunt
        let worst_shunt = ishunt_ua
      end
    end
  end
  if $rload = 1e4
    echo "shunt_below_level_ua = $&worst_shunt"
  end
end
.endc
.end
