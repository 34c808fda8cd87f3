startup: storage ramps from 0 V to the corner's level, PG must stay low to 1.65 V and end high

.include $ROOT/spice/pmu.sp
Xdut vstor vout pg tm 0 pmu
Vstor vstor 0 pwl(0 0 {tramp} {vdd})
Coutpad vout 0 0.5p
Rload vout 0 1meg
Cpg pg 0 5p
Vtm tmsrc 0 0
Rtm tmsrc tm 1k
Ctmpad tm 0 0.5p

.include $ROOT/benches/include/pmu_solver.inc
.tran 0.5u {tramp+800u} 0 {min(tramp/200,0.5u)}
.save v(vstor) v(pg) v(xdut.nbias)

.control
run
let below = v(vstor) lt 1.65
let pg_below = v(pg)*below
let pg_low_v = vecmax(pg_below)
let tend = time[length(time)-1]
let t0 = tend-20u
meas tran pg_end avg v(pg) from=$&t0 to=$&tend
meas tran vstor_end avg v(vstor) from=$&t0 to=$&tend
let pg_end_ratio = pg_end/vstor_end

* core start: storage level where nbias first reaches 80% of its final value
meas tran nbias_end avg v(xdut.nbias) from=$&t0 to=$&tend
let nbias_on = 0.8*nbias_end
meas tran core_on_t when v(xdut.nbias)=$&nbias_on rise=1
meas tran core_on_v find v(vstor) at=$&core_on_t
echo "pg_low_v = $&pg_low_v"
echo "pg_end_ratio = $&pg_end_ratio"
echo "core_on_v = $&core_on_v"
.endc
.end
