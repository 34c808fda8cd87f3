cbias: sink current on nsink with RF on RFIN, storage from a source, TM from its own source

* RFIN through about the chain's source impedance, storage forced, 24 real sinks with their drains at 0.3 V
.param vrf=0.35 sweep=0 vtm=0 trf=0.1u
* Storage of the low cases, near the lowest levels of study/cbias/low_storage.sp: 1.6 V at slow_cold, the
* corner at 2.0 V, and 1.2 V at the others.
.param vlow={vdd < 2.2 ? 1.6 : 1.2}
Vrf rfsrc 0 sin(0 {vrf} 2.4g {trf})
Rrf rfsrc rfin 1k
Vrfin rfin rfin_dut 0
Vstor vstor 0 {sweep > 0.5 ? vlow : vdd}
Vtm tmsrc 0 {vtm}
Rtm tmsrc tm 1k
Ctmpad tm 0 0.5p
Xdut rfin_dut vstor tm nsink 0 cbias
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

.save i(vdrain) i(vrfin) v(rfin) i(vstor) v(vstor) v(xdut.supply) v(xdut.gate_rf) v(xdut.md_drain)
.save v(xdut.nnano) v(xdut.nlift) v(xdut.nbias) v(xdut.rfoff)

.control
let tcycle = 1/2.4e9
set names = ( m14 m20 m14_low m20_low tm_rf dbm0 rf_power )
set stops = ( 6u 3u 4.5u 1u 0.4u 0.5u 0.1u )
foreach point 1 2 3 4 5 6 7
  alterparam sweep=0
  alterparam vtm=0
  alterparam vrf=0.35
  alterparam trf=0.1u
  if $point = 2
    alterparam vrf=0.17
  end
  if $point = 3
    alterparam sweep=1
  end
  if $point = 4
    alterparam sweep=1
    alterparam vrf=0.17
  end
  if $point = 5
    alterparam vtm=2.5
  end
  if $point = 6
    alterparam vrf=2.0
  end
  if $point = 7
    alterparam trf=0
  end
  reset

  * 50 ps is eight points a cycle, enough for the detector's mean current. The power case runs at 5 ps,
  * because gear's own damping at eight points a cycle reads as some 100 nW taken by the coupling capacitor.
  if $point = 7
    tran 5p $stops[$point] 0 5p
  else
    tran 50p $stops[$point] 0 50p
  end
  let t1 = $stops[$point]
  let t0 = t1-0.1u

  * RF POWER
  if $point = 7
    let tp0 = t1-50*tcycle
    let prf = v(rfin)*i(vrfin)
    let prf_nw = -1e9
    meas tran prf_nw avg prf from=$&tp0 to=$&t1
    if prf_nw < -1e8
      echo "cbias: no RF power measured"
      quit 1
    end
    let prf_nw = prf_nw*1e9
    echo "rf_power_nw = $&prf_nw"
  end
  if $point = 7
    continue
  end

  * SINK CURRENT
  let icn = -i(vdrain)/24*1e9
  let ic_na = -1e9
  meas tran ic_na avg icn from=$&t0 to=$&t1
  if ic_na < -1e8
    echo "cbias: no sink current measured in case $names[$point]"
    quit 1
  end
  echo "$names[$point]_ic_na = $&ic_na"

  * SETTLING AT -14 DBM
  if $point = 1
    let ic_final = ic_na
    let settle_us = 99
    if ic_final > 0.1
      let band = abs(icn-ic_final)-0.1*ic_final
      let tlast = -1
      meas tran tlast when band=0 cross=last
      if tlast > 0
        let settle_us = (tlast-0.1u)*1e6
      end
    end
    echo "settle_us = $&settle_us"
  end

  * DEVICE STRESS AT 0 DBM
  * The detector's gate is the only node that swings beyond the rails, so its pairs with the nodes of
  * XMD and XMNF are read beside storage. The block has no sg13_lv device.
  if $point = 6
    let hv_pair_max_v = 0
    foreach pair 1 2 3 4 5
      if $pair = 1
        let stress = abs(v(vstor))
      end
      if $pair = 2
        let stress = abs(v(xdut.gate_rf))
      end
      if $pair = 3
        let stress = abs(v(xdut.gate_rf)-v(xdut.md_drain))
      end
      if $pair = 4
        let stress = abs(v(xdut.gate_rf)-v(xdut.nnano))
      end
      if $pair = 5
        let stress = abs(v(xdut.gate_rf)-v(xdut.nlift))
      end
      let smax = -1
      meas tran smax max stress from=0 to=$&t1
      if smax < 0
        echo "cbias: stress not measured"
        quit 1
      end
      if smax > hv_pair_max_v
        let hv_pair_max_v = smax
      end
    end
    echo "hv_pair_max_v = $&hv_pair_max_v"
  end
end
.endc
.end
