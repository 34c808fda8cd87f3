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
.save v(vstor) v(pg) v(xdut.nbias)

.control
run
meas tran pg_end avg v(pg) from=800u to=820u
meas tran vstor_end avg v(vstor) from=800u to=820u
meas tran pg_test max v(pg) from=0 to=20u
let pg_end_ratio = pg_end/vstor_end

* core start: time from the TM edge until nbias first reaches 80% of its final value
meas tran nbias_end avg v(xdut.nbias) from=800u to=820u
let nbias_on = 0.8*nbias_end
meas tran core_on_t when v(xdut.nbias)=$&nbias_on rise=1
let core_on_us = (core_on_t-20u)*1e6
echo "pg_in_test_v = $&pg_test"
echo "pg_end_ratio = $&pg_end_ratio"
echo "core_on_us = $&core_on_us"
.endc
.end
