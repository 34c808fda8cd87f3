* STAGE
* dp = d(k-1), dn = d(k), a = a(k). Every well of the stage sits on dn, so no RF reaches a well.
.subckt rectifier_stage dp dn rfin vss

* coupling and storage
Xcc a rfin cap_cmim w=14u l=14u        ; 294 fF, about 7x the a(k) node load so a(k) keeps 88% of the swing
Xcs dn vss cap_cmim w=11.5u l=11.5u    ; 198 fF, ripple under 5 mV at 2.4 uA
Xwcc rfin vss cparasitic c=6f          ; Cc bottom plate on RFIN
Xwa a vss cparasitic c=4f              ; a(k) wiring to both mains
Xwd dn vss cparasitic c=3f             ; d(k) wiring and well edge

* shunt main: p = dp, n = a
XMs a gs dp dn sg13_lv_pmos w=16u l=0.13u ng=4     ; width for about 2 uA mean at Vc near 0.28 V and Va near 0.28 V
XHs gs a cap_cmim w=11.5u l=11.5u                    ; 198 fF, over 10x the gate coupling to dp, so gs follows a(k)
Xwhs gs vss cparasitic c=3f                          ; hold plate and gate wiring
XAs gs dp a dn sg13_hv_pmos w=0.3u l=0.45u           ; thick oxide: off at -14 dBm reverse peaks, caps Vc at high power
XKs a gs gs dn sg13_lv_pmos w=0.15u l=10u            ; weak clamp, holds Vc near 0.3 V against the pump and returns it in a few us
XPs dp xs cap_cmim w=6u l=6u                         ; 54 fF pump capacitor, about 6x the xs node, driven by the dp to a(k) swing
XD1s a a xs dn sg13_lv_pmos w=2u l=0.13u             ; clamps the top of xs to a(k)
XD2s xs xs gs dn sg13_lv_pmos w=2u l=0.13u           ; pulls gs to the bottom of xs
Xwxs xs vss cparasitic c=2f

* series main: p = a, n = dn
XMr dn gr a dn sg13_lv_pmos w=16u l=0.13u ng=4     ; same size as the shunt, both carry the stage current
XHr gr dn cap_cmim w=11.5u l=11.5u                   ; 198 fF, holds gr to d(k) against the gate overlap to a(k)
Xwhr gr vss cparasitic c=3f
XAr gr a dn dn sg13_hv_pmos w=0.3u l=0.45u           ; as XAs, for the series device
XKr dn gr gr dn sg13_lv_pmos w=0.15u l=10u            ; as XKs
XPr a xr cap_cmim w=6u l=6u                          ; as XPs, driven by the a(k) to d(k) swing
XD1r dn dn xr dn sg13_lv_pmos w=2u l=0.13u           ; clamps the top of xr to d(k)
XD2r xr xr gr dn sg13_lv_pmos w=2u l=0.13u           ; pulls gr to the bottom of xr
Xwxr xr vss cparasitic c=2f

.ends rectifier_stage

* CHAIN
.subckt rectifier rfin vstor vss
X1 vss d1 rfin vss rectifier_stage
X2 d1 d2 rfin vss rectifier_stage
X3 d2 d3 rfin vss rectifier_stage
X4 d3 d4 rfin vss rectifier_stage
X5 d4 d5 rfin vss rectifier_stage
X6 d5 d6 rfin vss rectifier_stage
X7 d6 d7 rfin vss rectifier_stage
X8 d7 d8 rfin vss rectifier_stage
X9 d8 d9 rfin vss rectifier_stage
X10 d9 d10 rfin vss rectifier_stage
X11 d10 d11 rfin vss rectifier_stage
X12 d11 vstor rfin vss rectifier_stage
Xwrf rfin vss cparasitic c=20f     ; RFIN feed along the row of stages
.ends rectifier
