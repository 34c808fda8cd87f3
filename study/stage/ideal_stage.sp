* IDEAL SINKS
* rectifier_stage with each Schottky and sink replaced by an ideal current source from the hold node to VSS.
* This is a study circuit: the product may not carry these sources. nsink is left unconnected inside.
.subckt ideal_stage dp dn rfin nsink vss sink=7.5n

* coupling and storage
Xcc a rfin cap_cmim w=8.6u l=8.6u
Xcs dn vss cap_cmim w=11.5u l=11.5u
Xwcc rfin vss cparasitic c=3f
Xwa a vss cparasitic c=3f
Xwd dn vss cparasitic c=3f

* shunt main: p = dp, n = a
XMs a gs dp dn sg13_lv_pmos w=6u l=0.13u ng=2
XHs gs a cap_cmim w=7.1u l=7.1u
Xwhs gs vss cparasitic c=2f
XRs a gs gs dn sg13_lv_pmos w=0.15u l=0.13u
Iss gs vss dc {sink}                              ; ideal sink, pulls below VSS too
XDs ys ys a dn sg13_hv_pmos w=0.3u l=0.45u
XAs gs dp ys dn sg13_hv_pmos w=0.3u l=0.45u

* series main: p = a, n = dn
XMr dn gr a dn sg13_lv_pmos w=6u l=0.13u ng=2
XHr gr dn cap_cmim w=7.1u l=7.1u
Xwhr gr vss cparasitic c=2f
XRr dn gr gr dn sg13_lv_pmos w=0.15u l=0.13u
Isr gr vss dc {sink}
XDr yr yr dn dn sg13_hv_pmos w=0.3u l=0.45u
XAr gr a yr dn sg13_hv_pmos w=0.3u l=0.45u

.ends ideal_stage
