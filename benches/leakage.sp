leakage: rectifier reverse current with storage forced and no RF

* SOURCE AND MATCH, no RF
Vsrc src 0 0
Rsrc src ant 50
Xmatch ant rfin 0 tnetwork
.include $ROOT/benches/include/tnetwork.sp
Crfpad rfin 0 0.15p

* CHIP
Xdut rfin vstor 0 rectifier
Vstor vstor 0 {vdd}

* The operating point is the no-RF steady state, gates included, so no preset is used.
.tran 2n 10u
.save i(vstor)

.control
run
let ileak = -i(vstor)
meas tran ileak_early avg ileak from=4u to=6u
meas tran ileak_late avg ileak from=8u to=10u
let ileak_na = ileak_late*1e9
* settled: the two windows agree within 2% or 50 pA, a few thousandths of the 30 nA limit
let moved = abs(ileak_late-ileak_early)
if moved > 0.02*abs(ileak_late)+50e-12
  echo "leakage: current still moving by $&moved A between 5 us and 9 us"
  quit 1
end
echo "ileak_na = $&ileak_na"
.endc
.end
