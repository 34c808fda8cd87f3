pgood: PMU with storage swept slowly up through the power-good window and back

.include $ROOT/spice/pmu.sp
Xdut vstor vout pg tm 0 pmu
* hold at 1.4 V until the reference, ready and the PG release have settled, then 1 ms each way
Vstor vstor 0 pwl(0 0 10u 1.4 600u 1.4 1.6m 2.1 2.6m 1.4)
Coutpad vout 0 0.5p
Rload vout 0 1meg
Cpg pg 0 5p
Vtm tmsrc 0 0
Rtm tmsrc tm 1k
Ctmpad tm 0 0.5p

.include $ROOT/benches/include/pmu_solver.inc
.tran 200n 2.6m 0 0.5u
.save v(vstor) v(pg)

.control
run
linearize v(vstor) v(pg)
set wr_singlescale
set wr_vecnames
wrdata pgood_wave.txt v(vstor) v(pg)
echo "pgood: wrote pgood_wave.txt"
.endc
.end
