limiter_step: PMU alone, storage held at 2.7 V with PG high, then released into a 0 to 300 uA current step in 10 ns

.include $ROOT/spice/pmu.sp
Xdut vstor vout pg tm 0 pmu
Xwire vstor 0 cparasitic c=30f
Cstorpad vstor 0 0.5p
Coutpad vout 0 0.5p
Rload vout 0 1meg
Cpg pg 0 5p
Vtm tmsrc 0 0
Rtm tmsrc tm 1k
Ctmpad tm 0 0.5p

* STORAGE
* The held level rises in 10 us and stays 400 us, past ready, the PG release delay and the limiter's arm. The
* switch then opens and the step stands in for 0 dBm arriving on a bare pad.
Vhold hold 0 pwl(0 0 10u 2.7)
Shold hold vstor release 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=100 roff=1e12
Vrelease release 0 pwl(0 1 400u 1 400.001u 0)
Istep 0 vstor pwl(0 0 400u 0 400.01u 300u)

.include $ROOT/benches/include/pmu_solver.inc
.tran 0.1u 403u 0 10n
.save v(vstor) v(pg) v(xdut.xlim.gate)

.control
run
meas tran vstor_max_v max v(vstor) from=400u
meas tran vstor_end avg v(vstor) from=402.9u to=403u
meas tran gate_rest find v(xdut.xlim.gate) at=400u
meas tran pg_rest find v(pg) at=400u
if pg_rest < 2.4
  echo "limiter_step: PG is low before the step"
  quit 1
end
echo "vstor_max_v = $&vstor_max_v"
echo "vstor_end_v = $&vstor_end"
echo "gate_rest_v = $&gate_rest"
.endc
.end
