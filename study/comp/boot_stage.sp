* BOOTSTRAPPED PUMP STAGE
* comp_stage with the last transfer device of each pump driven from a bootstrap node of its own, and the pump
* devices widened so that they are not limited by their own strength.
.subckt comp_stage dp dn rfin vss

* coupling and storage
Xcc a rfin cap_cmim w=9.9u l=9.9u        ; 147 fF, Cc of the 16 um stage scaled to 8 um
Xcs dn vss cap_cmim w=11.5u l=11.5u                      ; 198 fF, the product stage capacitor
Xwcc rfin vss cparasitic c=3f
Xwa a vss cparasitic c=4f
Xwd dn vss cparasitic c=3f

* shunt main: p = dp, n = a
XMs a gs dp dn sg13_lv_pmos w=8u l=0.13u ng=2          ; best product at 4 to 8 um in the Vc study
XHs gs a cap_cmim w=8.1u l=8.1u                          ; 99 fF, hold capacitor scaled with the width
Xwhs gs vss cparasitic c=2f
XAs gs dp a dn sg13_hv_pmos w=0.3u l=0.45u               ; as the product stage, off at -14 dBm reverse peaks

* shunt replica
XRs a gs gs dn sg13_lv_pmos w=0.15u l=0.13u              ; replica of XMs at 1/53 of its width, sets the level

* shunt pump
XP1s dp x1s cap_cmim w=1.6u l=1.6u                       ; 3.8 fF as in the first cut, so the ladders compare
XC1s x1s gs a dn sg13_lv_pmos w=1u l=0.13u               ; 1 um carries tens of nA at the preset Vc (typical)
XY1s y1s a cap_cmim w=2.2u l=2.2u                        ; 7.3 fF, keeps y1s on a(k) against the device loads
XT1s y1s x2s x1s dn sg13_lv_pmos w=1u l=0.13u            ; gate on x2s, which sits below x1s by one pump step
XP2s x1s x2s cap_cmim w=1.6u l=1.6u                      ; 3.8 fF, as XP1s
XC2s x2s gs y1s dn sg13_lv_pmos w=1u l=0.13u             ; 1 um, as XC1s
XT2s gs g2s x2s dn sg13_lv_pmos w=1u l=0.13u             ; gate on g2s, one swing below x2s, instead of on x2s
XG2s x2s g2s cap_cmim w=1.6u l=1.6u                      ; 3.8 fF, over 10x the gate of XT2s
XB2s gs gs g2s dn sg13_lv_pmos w=0.15u l=0.13u           ; holds the top of g2s at gs, carries only leakage
Xwps x1s vss cparasitic c=0.5f
Xwqs x2s vss cparasitic c=0.5f
Xwgs g2s vss cparasitic c=0.5f

* series main: p = a, n = dn
XMr dn gr a dn sg13_lv_pmos w=8u l=0.13u ng=2            ; same size as XMs, both carry the stage current
XHr gr dn cap_cmim w=8.1u l=8.1u                         ; 99 fF, as XHs
Xwhr gr vss cparasitic c=2f
XAr gr a dn dn sg13_hv_pmos w=0.3u l=0.45u               ; as XAs

* series replica
XRr dn gr gr dn sg13_lv_pmos w=0.15u l=0.13u             ; replica of XMr, as XRs

* series pump
XP1r a x1r cap_cmim w=1.6u l=1.6u                        ; as XP1s
XC1r x1r gr dn dn sg13_lv_pmos w=1u l=0.13u              ; as XC1s
XY1r y1r dn cap_cmim w=2.2u l=2.2u                       ; as XY1s
XT1r y1r x2r x1r dn sg13_lv_pmos w=1u l=0.13u            ; as XT1s
XP2r x1r x2r cap_cmim w=1.6u l=1.6u                      ; as XP2s
XC2r x2r gr y1r dn sg13_lv_pmos w=1u l=0.13u             ; as XC2s
XT2r gr g2r x2r dn sg13_lv_pmos w=1u l=0.13u             ; as XT2s
XG2r x2r g2r cap_cmim w=1.6u l=1.6u                      ; as XG2s
XB2r gr gr g2r dn sg13_lv_pmos w=0.15u l=0.13u           ; as XB2s
Xwpr x1r vss cparasitic c=0.5f
Xwqr x2r vss cparasitic c=0.5f
Xwgr g2r vss cparasitic c=0.5f

.ends comp_stage
