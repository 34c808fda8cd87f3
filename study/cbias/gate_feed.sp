gate_feed: swing and RF power of the detector gate with an rhigh feed and with a MOS feed, -14 dBm

* Both gates are coupled from RFIN by the detector's 6 fF and held at 0.38 V, about nnano at typical. The
* rhigh feed is 40 segments (about 12 Mohm), half of its body on the gate as the schematics lump it. Two
* more gates show the loss of an sg13_hv gate against its length.
Vrf rfsrc 0 sin(0 0.35 2.4g 0)
Rrf rfsrc rfin 1k
Vbias nnano 0 0.38
Vdrain detn 0 {vdd}
Vrhigh rfin rf_rhigh 0
XCr rf_rhigh gate_rhigh cap_cmim w=2u l=2u
XMr detn gate_rhigh 0 0 sg13_hv_nmos w=0.3u l=1u
XRr gate_rhigh nnano 0 rhigh w=0.5u l=100u b=39
XCRr gate_rhigh 0 cparasitic c=117f
Vmos rfin rf_mos 0
XCm rf_mos gate_mos cap_cmim w=2u l=2u
XMm detn gate_mos 0 0 sg13_hv_nmos w=0.3u l=1u
XMF nnano nnano gate_mos 0 sg13_hv_nmos w=0.3u l=0.45u
Vlong rfin rf_long 0
XCl rf_long gate_long cap_cmim w=2u l=2u
XMl detn gate_long 0 0 sg13_hv_nmos w=0.3u l=2u
XMFl nnano nnano gate_long 0 sg13_hv_nmos w=0.3u l=0.45u
Vshort rfin rf_short 0
XCs rf_short gate_short cap_cmim w=2u l=2u
XMs detn gate_short 0 0 sg13_hv_nmos w=0.3u l=0.5u
XMFs nnano nnano gate_short 0 sg13_hv_nmos w=0.3u l=0.45u

* 5 ps steps, because gear's damping at coarser steps reads as power taken by the coupling capacitors.
.save v(rfin) i(vrhigh) i(vmos) i(vlong) i(vshort) v(gate_rhigh) v(gate_mos) v(gate_long) v(gate_short)

.control
tran 5p 0.1u 0 5p
set names = ( rhigh mos long short )
set sources = ( vrhigh vmos vlong vshort )
set gates = ( gate_rhigh gate_mos gate_long gate_short )
foreach k 1 2 3 4
  let prf = v(rfin)*i($sources[$k])
  let p_nw = -1e9
  let swing_v = -1
  meas tran p_nw avg prf from=50n to=100n
  meas tran swing_v pp v($gates[$k]) from=50n to=100n
  if p_nw < -1e8
    echo "gate_feed: power not measured"
    quit 1
  end
  if swing_v < 0
    echo "gate_feed: swing not measured"
    quit 1
  end
  let p_nw = p_nw*1e9
  echo "$names[$k]_power_nw = $&p_nw"
  echo "$names[$k]_swing_v = $&swing_v"
end
.endc
.end
