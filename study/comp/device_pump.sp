* DEVICE-LIMITED PUMP
* comp_stage with each pump replaced by an sg13_lv PMOS whose gate is held a fixed drive below its source, the
* hold node, by an ideal source. It stands for any pump whose current is set by a transistor rather than a
* capacitor. For the study only: the product may not carry these sources.
.subckt comp_stage dp dn rfin vss drive=0.33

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

* shunt replica and source
XRs a gs gs dn sg13_lv_pmos w=0.15u l=0.13u              ; replica of XMs at 1/53 of its width, sets the level
XSs sinks drives gs dn sg13_lv_pmos w=0.15u l=0.13u      ; same size as the replica, so the drive alone sets Vc
Vds drives gs dc {-drive}
Vss sinks a dc -1.0                                      ; deep enough to keep XSs saturated

* series main: p = a, n = dn
XMr dn gr a dn sg13_lv_pmos w=8u l=0.13u ng=2            ; same size as XMs, both carry the stage current
XHr gr dn cap_cmim w=8.1u l=8.1u                         ; 99 fF, as XHs
Xwhr gr vss cparasitic c=2f
XAr gr a dn dn sg13_hv_pmos w=0.3u l=0.45u               ; as XAs

* series replica and source
XRr dn gr gr dn sg13_lv_pmos w=0.15u l=0.13u             ; replica of XMr, as XRs
XSr sinkr driver gr dn sg13_lv_pmos w=0.15u l=0.13u      ; as XSs
Vdr driver gr dc {-drive}
Vsr sinkr dn dc -1.0

.ends comp_stage
