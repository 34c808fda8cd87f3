low_storage: sink current at -14 dBm with storage forced below the corner's level

* As benches/cbias.sp, 8 us per level, read over the last 0.2 us. The corner's own level is printed too.
.param vrf=0.35 vlevel=1.4
Vrf rfsrc 0 sin(0 {vrf} 2.4g 0.1u)
Rrf rfsrc rfin 1k
Vstor vstor 0 {vlevel}
Vtm tm 0 0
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
Vcorner corner 0 {vdd}
Rcorner corner 0 1meg
.save i(vdrain) v(corner)

.control
set levels = ( 1.3 1.5 1.7 )
set names = ( s13 s15 s17 )
foreach k 1 2 3
  alterparam vlevel=$levels[$k]
  reset
  tran 50p 8u 0 50p
  let icn = -i(vdrain)/24*1e9
  let ic_na = -1e9
  meas tran ic_na avg icn from=7.8u to=8u
  if ic_na < -1e8
    echo "low_storage: no sink current measured"
    quit 1
  end
  echo "$names[$k]_ic_na = $&ic_na"
end
let corner_storage_v = v(corner)[0]
echo "corner_storage_v = $&corner_storage_v"
.endc
.end
