* FORCED STAGE
* rectifier_stage with the pump and clamp removed and Vc held by an ideal source across each hold
* capacitor. For the study only: the product may not carry these sources.
.subckt vc_stage dp dn rfin vss w=16u ng=4 vc=0.3

* capacitors scale with the main width, so a(k) keeps the same share of the swing
.param share={w/16u}
Xcc a rfin cap_cmim w={14u*sqrt(share)} l={14u*sqrt(share)}
Xcs dn vss cap_cmim w=11.5u l=11.5u
Xwcc rfin vss cparasitic c={6f*share}
Xwa a vss cparasitic c=4f
Xwd dn vss cparasitic c=3f

* shunt main
XMs a gs dp dn sg13_lv_pmos w={w} l=0.13u ng={ng}
XHs gs a cap_cmim w={11.5u*sqrt(share)} l={11.5u*sqrt(share)}
Xwhs gs vss cparasitic c={3f*share}
XAs gs dp a dn sg13_hv_pmos w=0.3u l=0.45u
Vcs a gs {vc}

* series main
XMr dn gr a dn sg13_lv_pmos w={w} l=0.13u ng={ng}
XHr gr dn cap_cmim w={11.5u*sqrt(share)} l={11.5u*sqrt(share)}
Xwhr gr vss cparasitic c={3f*share}
XAr gr a dn dn sg13_hv_pmos w=0.3u l=0.45u
Vcr dn gr {vc}

.ends vc_stage
