cbias: sink current on nsink with RF on RFIN, storage from a source, TM from its own source

* RFIN through about the chain's source impedance, storage forced, 24 real sinks with their drains at 0.3 V
.param vrf=0.30 sweep=0 vsweep=0 vtm=0 trf=0.1u
Vrf rfsrc 0 sin(0 {vrf} 2.4g {trf})
Rrf rfsrc rfin 1k
Vrfin rfin rfin_dut 0
Vstor vstor 0 {sweep > 0.5 ? vsweep : vdd}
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

* 40 ps is ten points a cycle, enough for the detector's mean level and the power it takes. Only the first
* case runs long enough to show settling; the others read the level reached after 1.2 us.
.save i(vdrain) i(vrfin) v(rfin) v(nsink) i(vstor) v(vstor) v(xdut.det) v(xdut.supply)
.save v(xdut.pbias) v(xdut.nbias) v(xdut.foot) v(xdut.rtop) v(xdut.det_peak)

.control
let tcycle = 1/2.4e9
set names = ( m14 m14_s0 m14_s1 m14_s2 m14_s3 m20 tm_rf dbm0 )
let ic_storage_min_na = 1e9
let ic_storage_max_na = -1e9
foreach point 1 2 3 4 5 6 7 8
  alterparam sweep=0
  alterparam vtm=0
  alterparam vrf=0.30
  if $point = 2
    alterparam sweep=1
    alterparam vsweep=0
  end
  if $point = 3
    alterparam sweep=1
    alterparam vsweep=1.0
  end
  if $point = 4
    alterparam sweep=1
    alterparam vsweep=2.0
  end
  if $point = 5
    alterparam sweep=1
    alterparam vsweep=3.0
  end
  if $point = 6
    alterparam vrf=0.16
  end
  if $point = 7
    alterparam vtm=2.5
  end
  if $point = 8
    alterparam vrf=2.5
  end
  reset
  if $point = 1
    let t1 = 2.5u
    tran 40p 2.5u 0 40p
  else
    let t1 = 1.2u
    tran 40p 1.2u 0 40p
  end
  let t0 = t1-0.2u
  let tp0 = t1-200*tcycle

  * SINK CURRENT
  let icn = -i(vdrain)/24*1e9
  let ic_na = -1e9
  meas tran ic_na avg icn from=$&t0 to=$&t1
  if ic_na < -1e8
    echo "cbias: no sink current measured in case $names[$point]"
    quit 1
  end
  if $point > 1
    if $point < 6
      if ic_na < ic_storage_min_na
        let ic_storage_min_na = ic_na
      end
      if ic_na > ic_storage_max_na
        let ic_storage_max_na = ic_na
      end
    end
  end
  echo "$names[$point]_ic_na = $&ic_na"

  * SETTLING AND RF POWER AT -14 DBM
  if $point = 1
    let ic_final = ic_na
    let settle_us = 99
    if ic_final > 0.1
      let tlast = -1
      meas tran tlast when icn=$&ic_final*0.9 cross=last
      if tlast > 0
        let settle_us = (tlast-0.1u)*1e6
      end
    end
    echo "settle_us = $&settle_us"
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

  * DEVICE STRESS AT 0 DBM
  if $point = 8
    let hv_pair_max_v = 0
    foreach pair 1 2 3 4 5 6 7
      if $pair = 1
        let stress = abs(v(vstor)-v(nsink))
      end
      if $pair = 2
        let stress = abs(v(xdut.supply)-v(xdut.pbias))
      end
      if $pair = 3
        let stress = abs(v(xdut.pbias)-v(xdut.nbias))
      end
      if $pair = 4
        let stress = abs(v(xdut.pbias)-v(xdut.rtop))
      end
      if $pair = 5
        let stress = abs(v(xdut.supply)-v(xdut.nbias))
      end
      if $pair = 6
        let stress = abs(v(xdut.det))
      end
      if $pair = 7
        let stress = abs(v(vstor))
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
    let lv_pair_max_v = 0
    foreach pair 1 2 3 4
      if $pair = 1
        let stress = abs(v(xdut.det)-v(xdut.foot))
      end
      if $pair = 2
        let stress = abs(v(xdut.det))
      end
      if $pair = 3
        let stress = abs(v(xdut.nbias))
      end
      if $pair = 4
        let stress = abs(v(nsink))
      end
      let smax = -1
      meas tran smax max stress from=0 to=$&t1
      if smax < 0
        echo "cbias: stress not measured"
        quit 1
      end
      if smax > lv_pair_max_v
        let lv_pair_max_v = smax
      end
    end
    echo "lv_pair_max_v = $&lv_pair_max_v"
    let stress = v(xdut.det_peak)-v(rfin)
    let schottky_reverse_max_v = -1
    meas tran schottky_reverse_max_v max stress from=0 to=$&t1
    echo "schottky_reverse_max_v = $&schottky_reverse_max_v"
  end
end

* STORAGE SWEEP AT -14 DBM
echo "ic_storage_min_na = $&ic_storage_min_na"
echo "ic_storage_max_na = $&ic_storage_max_na"
.endc
.end
