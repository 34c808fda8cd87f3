* IDEAL PUMP
* comp_stage with each pump replaced by an ideal 10 nA source into its hold node, to test the replica
* return alone. For the study only: the product may not carry these sources.
.subckt comp_stage dp dn rfin vss pump=10n

* coupling and storage
Xcc a rfin cap_cmim w=9.9u l=9.9u        ; 147 fF, Cc of the 16 um stage scaled to 8 um
Xcs dn vss cap_cmim w=11.5u l=11.5u
Xwcc rfin vss cparasitic c=3f
Xwa a vss cparasitic c=4f
Xwd dn vss cparasitic c=3f

* shunt main: p = dp, n = a
XMs a gs dp dn sg13_lv_pmos w=8u l=0.13u ng=2          ; best product at 4 to 8 um in the Vc study
XHs gs a cap_cmim w=8.1u l=8.1u                          ; 99 fF, hold capacitor scaled with the width
Xwhs gs vss cparasitic c=2f
XAs gs dp a dn sg13_hv_pmos w=0.3u l=0.45u

* shunt replica and pump
XRs a gs gs dn sg13_lv_pmos w=0.15u l=0.13u              ; replica of XMs at 1/53 of its width, sets the level
Ips gs a dc {pump}

* series main: p = a, n = dn
XMr dn gr a dn sg13_lv_pmos w=8u l=0.13u ng=2
XHr gr dn cap_cmim w=8.1u l=8.1u
Xwhr gr vss cparasitic c=2f
XAr gr a dn dn sg13_hv_pmos w=0.3u l=0.45u

* series replica and pump
XRr dn gr gr dn sg13_lv_pmos w=0.15u l=0.13u
Ipr gr dn dc {pump}

.ends comp_stage
