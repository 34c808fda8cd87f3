tm_release: PG after TM falls with storage held, so the reference starts with no storage edge

.include $ROOT/spice/pmu.sp
Xdut vstor vout pg tm 0 pmu
Vstor vstor 0 {vdd}
Coutpad vout 0 0.5p
Rload vout 0 1meg
Cpg pg 0 5p
Vtm tmsrc 0 pwl(0 2.5 20u 2.5 20.01u 0)
Rtm tmsrc tm 1k
Ctmpad tm 0 0.5p

.include $ROOT/benches/include/pmu_solver.inc
.tran 50n 820u
.save v(vstor) v(pg)

.control
run
meas tran pg_end avg v(pg) from=800u to=820u
meas tran vstor_end avg v(vstor) from=800u to=820u
meas tran pg_test max v(pg) from=0 to=20u
let pg_end_ratio = pg_end/vstor_end
echo "pg_in_test_v = $&pg_test"
echo "pg_end_ratio = $&pg_end_ratio"
.endc
.end
