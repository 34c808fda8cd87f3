iref_edge: storage edges with the reference running, ready and PG must stay high

* Storage ramps to 2.7 V in 10 us and rests until ready and the PG release delay are done. Then three edges:
* a 10 ns step to 3.0 V at 400 us, a 3 V/us rise from 2.7 V at 700 us, and a 3 V/us rise from 1.9 V at
* 1000 us, as when 0 dBm arrives just after PG has risen. Storage returns slowly between them.
.include $ROOT/spice/pmu.sp
Xdut vstor vout pg tm 0 pmu
Vstor vstor 0 pwl(0 0 10u 2.7 400u 2.7 400.01u 3.0 500u 3.0 600u 2.7 700u 2.7 700.1u 3.0 800u 3.0 900u 1.9
+ 1000u 1.9 1000.367u 3.0 1100u 3.0)
Coutpad vout 0 0.5p
Rload vout 0 1meg
Cpg pg 0 5p
Vtm tmsrc 0 0
Rtm tmsrc tm 1k
Ctmpad tm 0 0.5p

.include $ROOT/benches/include/pmu_solver.inc
.tran 0.2u 1100u 0 0.5u
.save v(vstor) v(pg) v(xdut.ready) v(xdut.xiref.start)

.control
run
* storage starts at 0 V, so the ratio's divisor is lifted there only
let divisor = v(vstor)+(v(vstor) lt 0.1)
let ready_ratio = v(xdut.ready)/divisor
let pg_ratio = v(pg)/divisor
meas tran ready_before min ready_ratio from=380u to=400u
meas tran pg_before min pg_ratio from=380u to=400u
if ready_before < 0.9
  echo "iref_edge: ready is not high before the first edge"
  quit 1
end
if pg_before < 0.9
  echo "iref_edge: PG is not high before the first edge"
  quit 1
end

* edges 1, 2 and 3 start at 400, 700 and 1000 us
let ready_worst = 1
let pg_worst = 1
let start_worst = 0
foreach edge 1 2 3
  let t0 = 99e-6+300e-6*$edge
  let t1 = t0+100e-6
  meas tran start_max max v(xdut.xiref.start) from=$&t0 to=$&t1
  meas tran ready_min min ready_ratio from=$&t0 to=$&t1
  meas tran pg_min min pg_ratio from=$&t0 to=$&t1
  echo "start_max_v_$edge = $&start_max"
  echo "ready_min_ratio_$edge = $&ready_min"
  echo "pg_min_ratio_$edge = $&pg_min"
  if ready_min < ready_worst
    let ready_worst = ready_min
  end
  if pg_min < pg_worst
    let pg_worst = pg_min
  end
  if start_max > start_worst
    let start_worst = start_max
  end
end
echo "start_edge_max_v = $&start_worst"
echo "ready_edge_ratio = $&ready_worst"
echo "pg_edge_ratio = $&pg_worst"
.endc
.end
