tm_leak: current from storage into the PMU, cbias and the load switch with TM high and storage forced

.include $ROOT/spice/pmu.sp
Xdut vstor vout pg tm 0 pmu
Xbias rfin vstor tm nsink 0 cbias
Crfpad rfin 0 0.05p
Rrfin rfin 0 50                   ; the antenna through the network, no RF
* one copy of the rectifier's sinks on nsink; their drain current comes from the hold nodes, not from storage
Xsink sinkd nsink 0 0 sg13_hv_nmos w=1u l=2u
Vsinkd sinkd 0 0.3
Vstor vstor 0 {vdd}
Coutpad vout 0 0.5p
Rload vout 0 1meg
Cpg pg 0 5p
Vtm tmsrc 0 2.5
Rtm tmsrc tm 1k
Ctmpad tm 0 0.5p

* The operating point in test mode has every block off, so the run starts settled.
.include $ROOT/benches/include/pmu_solver.inc
.tran 100n 40u
.save i(vstor)

.control
run
let iout = -i(vstor)
meas tran iout_early avg iout from=10u to=20u
meas tran iout_late avg iout from=30u to=40u
let iout_na = iout_late*1e9
let settle = abs(iout_late-iout_early)/abs(iout_late)
if settle > 0.05
  echo "tm_leak: current still moving by $&settle"
  quit 1
end
echo "iout_na = $&iout_na"
.endc
.end
