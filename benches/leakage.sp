leakage: rectifier reverse current with storage forced and no RF

* SOURCE AND MATCH, no RF
Vsrc src 0 0
Rsrc src ant 50
Xmatch ant rfin 0 tnetwork
.include $ROOT/benches/include/tnetwork.sp
Crfpad rfin 0 0.05p

* CHIP
* cbias is in its no-RF state, so the sinks are off and every gate returns to its n terminal.
Xdut rfin vrect nsink 0 rectifier
Xbias rfin vstor tm nsink 0 cbias
Vstor vstor 0 {vdd}
Vrect vstor vrect 0
Vtm tm 0 0

* PRESET
* Without RF the stage nodes are set only by picoamp reverse currents, and at slow_cold the operating point
* fails and ngspice's transient fallback leaves the chain unevenly divided, drifting for milliseconds. Every
* stage node therefore starts at its even share of storage with no gate compensation, and the figure is read
* only once every node has stopped moving.
.param vstor0={vdd}
.include $ROOT/benches/include/rectifier_norf.inc

.tran 1u 10m

.control
run
* a run that stopped early has no figure
let tlast = time[length(time)-1]
if tlast < 9.99m
  echo "leakage: the run stopped at $&tlast s"
  quit 1
end
let ileak = i(vrect)
meas tran ileak_early avg ileak from=9.6m to=9.8m
meas tran ileak_late avg ileak from=9.8m to=10m
let ileak_na = ileak_late*1e9

* node drift over the read window, every stage node
* ngspice ends a variable name at a dot, so the dot is a variable of its own
set dot = "."
let drift_max = 0
set drift_node = none
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  foreach node a gs gr ks kr ys yr
    meas tran v_start find v(xdut.x$k$dot$node) at=9.8m
    meas tran v_end find v(xdut.x$k$dot$node) at=10m
    let drift = abs(v_end-v_start)/0.2m
    if drift > drift_max
      let drift_max = drift
      set drift_node = x$k$dot$node
    end
  end
end
foreach k 1 2 3 4 5 6 7 8 9 10 11
  meas tran v_start find v(xdut.d$k) at=9.8m
  meas tran v_end find v(xdut.d$k) at=10m
  let drift = abs(v_end-v_start)/0.2m
  if drift > drift_max
    let drift_max = drift
    set drift_node = d$k
  end
end
let drift_mv_per_us = drift_max*1e-3
echo "leakage: largest node drift $&drift_mv_per_us mV/us at $drift_node"

* Settled: every node within 20 uV/us, a few pA on a stage node, and the current within 2% or 50 pA
* between the two windows.
if drift_mv_per_us > 0.02
  echo "leakage: node $drift_node still moving by $&drift_mv_per_us mV/us"
  quit 1
end
let moved = abs(ileak_late-ileak_early)
if moved > 0.02*abs(ileak_late)+50e-12
  echo "leakage: current still moving by $&moved A between the windows"
  quit 1
end
echo "drift_mv_per_us = $&drift_mv_per_us"
echo "ileak_na = $&ileak_na"
.endc
.end
