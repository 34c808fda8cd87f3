cbias_idle: storage current and sink current of cbias without RF, TM low and TM high

* Storage rises from 0 V with no RF, as it would in use. The nano bias starts on the ramp and takes some
* hundreds of microseconds to settle through its 60 Mohm and 0.6 pF, so the current is read from 1.8 ms on.
.param vtm=0
Vstor vstor 0 pwl(0 0 10u {vdd})
Vtm tmsrc 0 {vtm}
Rtm tmsrc tm 1k
Ctmpad tm 0 0.5p
Rrf rfin 0 1k
Xdut rfin vstor tm nsink 0 cbias
Xline nsink 0 cparasitic c=15f
Vdrain drain 0 0.3
XS1 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS2 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS3 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS4 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS5 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS6 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS7 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS8 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS9 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS10 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS11 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS12 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS13 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS14 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS15 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS16 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS17 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS18 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS19 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS20 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS21 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS22 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS23 drain nsink 0 0 sg13_hv_nmos w=1u l=2u
XS24 drain nsink 0 0 sg13_hv_nmos w=1u l=2u

.tran 200n 2m
.save i(vdrain) i(vstor) v(nsink)

.control
set names = ( norf tm )
foreach point 1 2
  alterparam vtm=0
  if $point = 2
    alterparam vtm=2.5
  end
  reset
  run
  let icn = -i(vdrain)/24*1e9
  let istor = -i(vstor)*1e9
  let ic_early = -1e9
  let ic_late = -1e9
  let is_early = -1e9
  let is_late = -1e9
  meas tran ic_early avg icn from=1.8m to=1.9m
  meas tran ic_late avg icn from=1.9m to=2m
  meas tran is_early avg istor from=1.8m to=1.9m
  meas tran is_late avg istor from=1.9m to=2m
  if is_late < -1e8
    echo "cbias_idle: no storage current measured"
    quit 1
  end
  * Node capacitors still discharge by some pA at the end; the drift is judged against 0.2 nA at least,
  * a tenth of the no-RF limit, so a current of some pA that still moves by a few pA counts as settled.
  let floor = 0.2
  if abs(is_late) > 0.2
    let floor = abs(is_late)
  end
  let drift = abs(is_late-is_early)/floor
  echo "$names[$point]: storage $&is_early then $&is_late nA, sinks $&ic_early then $&ic_late nA"
  if drift > 0.05
    echo "cbias_idle: storage current still moving by $&drift"
    quit 1
  end
  echo "$names[$point]_ic_na = $&ic_late"
  echo "$names[$point]_storage_na = $&is_late"
end
.endc
.end
