detector: level and RF power of three RF detectors at -14 dBm, loaded only by a gate

* One Schottky peak detector with its anode on RFIN, and a voltage doubler (Cc, clamp, series diode)
* whose clamp cathode sits on the RF node. RFIN is driven through 1 kohm at 0.30 V peak.
.param vrf=0.30
Vrf rfsrc 0 sin(0 {vrf} 2.4g 0.1u)
Rrf rfsrc rfin 1k
Vpeak1 rfin rf_peak1 0
XD1 rf_peak1 peak1 0 schottky_nbl1
Xc1 peak1 0 cap_cmim w=2.6u l=2.6u
XL1 f1 peak1 0 0 sg13_lv_nmos w=1u l=2u
Vpeak2 rfin rf_peak2 0
XD2 rf_peak2 peak2 0 schottky_nbl1 Nx=2
Xc2 peak2 0 cap_cmim w=2u l=2u
XL2 f2 peak2 0 0 sg13_lv_nmos w=1u l=2u
Vdoub rfin rf_doub 0
Xcd rf_doub a cap_cmim w=2.6u l=2.6u
XDa 0 a 0 schottky_nbl1
XDb a doubled 0 schottky_nbl1
Xwa a 0 cparasitic c=1f
Xcdd doubled 0 cap_cmim w=1.8u l=1.8u
XL3 f3 doubled 0 0 sg13_lv_nmos w=0.3u l=2u
Vf f 0 0.1
Rf1 f f1 1
Rf2 f f2 1
Rf3 f f3 1

* The corner's storage level is printed beside the levels, for reading them against the core's headroom.
Vstor storage 0 {vdd}
Rstor storage 0 1meg

.tran 40p 5.1u 0 40p
.save v(storage) v(peak1) v(peak2) v(doubled) v(rfin) i(vpeak1) i(vpeak2) i(vdoub)

.control
run
let tcycle = 1/2.4e9
let tp0 = 5.1u-200*tcycle
set nodes = ( peak1 peak2 doubled )
set sources = ( vpeak1 vpeak2 vdoub )
foreach k 1 2 3
  let level = v($nodes[$k])
  let lv = -1
  meas tran lv avg level from=0.5u to=0.55u
  if lv < -0.5
    echo "detector: level not measured"
    quit 1
  end
  echo "$nodes[$k]_0p5us_v = $&lv"
  let lv = -1
  meas tran lv avg level from=1u to=1.05u
  if lv < -0.5
    echo "detector: level not measured"
    quit 1
  end
  echo "$nodes[$k]_1us_v = $&lv"
  let lv = -1
  meas tran lv avg level from=2u to=2.05u
  if lv < -0.5
    echo "detector: level not measured"
    quit 1
  end
  echo "$nodes[$k]_2us_v = $&lv"
  let lv = -1
  meas tran lv avg level from=5u to=5.05u
  if lv < -0.5
    echo "detector: level not measured"
    quit 1
  end
  echo "$nodes[$k]_5us_v = $&lv"
  let p = v(rfin)*i($sources[$k])
  let pw = -1
  meas tran pw avg p from=$&tp0 to=5.1u
  let pw = pw*1e9
  echo "$nodes[$k]_rf_power_nw = $&pw"
end
let storage_v = -1
meas tran storage_v avg v(storage) from=0 to=5.1u
echo "storage_v = $&storage_v"
.endc
.end
