* STAGE
* dp = d(k-1), dn = d(k), a = a(k). Every well of the stage sits on dn, so no RF reaches a well.
* Each main gate h is held to the main's reverse-high terminal n by Ch. The replica, a minimum copy of the
* main from n to h, returns h toward n, and the sink pulls Ic out of h, so Vc = V(n) - V(h) settles where the
* replica carries Ic: a reverse leakage, not a voltage, is held across corners.
.subckt rectifier_stage dp dn rfin nsink vss

* coupling and storage
Xcc a rfin cap_cmim w=8.6u l=8.6u      ; 111 fF, about 6x the a(k) node load of the 6 um mains
Xcs dn vss cap_cmim w=11.5u l=11.5u    ; 198 fF, ripple under 5 mV at 2.4 uA
Xwcc rfin vss cparasitic c=3f          ; Cc bottom plate on RFIN
Xwa a vss cparasitic c=3f              ; a(k) wiring to both mains
Xwd dn vss cparasitic c=3f             ; d(k) wiring and well edge

* shunt main: p = dp, n = a
XMs a gs dp dn sg13_lv_pmos w=6u l=0.13u ng=2      ; best product at 4 to 8 um, Cin share of 6 um
XHs gs a cap_cmim w=7.1u l=7.1u                    ; 76 fF, over 10x the gate coupling to dp, so gs follows a(k)
Xwhs gs vss cparasitic c=2f                        ; hold plate and gate wiring
XRs a gs ms dn sg13_lv_pmos w=0.15u l=0.13u        ; replica, upper of two minimum devices: half the sink current for the same Vc
XRs2 ms gs gs dn sg13_lv_pmos w=0.15u l=0.13u      ; replica, lower, gate and drain on the hold node
XBs gs ks vss schottky_nbl1                        ; blocks the sink when gs goes below VSS
XNs ks nsink vss vss sg13_hv_nmos w=1u l=2u        ; sink, copy of the cbias mirror master
Xwks ks vss cparasitic c=1f
XDs ys ys a dn sg13_hv_pmos w=0.3u l=1u            ; aux drop: two thresholds before the aux conducts, long to stay off at -10 dBm
XAs gs dp ys dn sg13_hv_pmos w=0.3u l=1u           ; aux: caps Vc toward 0 dBm, 1.6 nA peak at -10 dBm, fast_hot

* series main: p = a, n = dn
XMr dn gr a dn sg13_lv_pmos w=6u l=0.13u ng=2      ; same size as the shunt, both carry the stage current
XHr gr dn cap_cmim w=7.1u l=7.1u                   ; 76 fF, holds gr to d(k) against the gate overlap to a(k)
Xwhr gr vss cparasitic c=2f
XRr dn gr mr dn sg13_lv_pmos w=0.15u l=0.13u       ; as XRs
XRr2 mr gr gr dn sg13_lv_pmos w=0.15u l=0.13u      ; as XRs2
XBr gr kr vss schottky_nbl1                        ; as XBs
XNr kr nsink vss vss sg13_hv_nmos w=1u l=2u        ; as XNs
Xwkr kr vss cparasitic c=1f
XDr yr yr dn dn sg13_hv_pmos w=0.3u l=1u           ; as XDs
XAr gr a yr dn sg13_hv_pmos w=0.3u l=1u            ; as XAs

.ends rectifier_stage

* CHAIN
.subckt rectifier rfin vstor nsink vss
X1 vss d1 rfin nsink vss rectifier_stage
X2 d1 d2 rfin nsink vss rectifier_stage
X3 d2 d3 rfin nsink vss rectifier_stage
X4 d3 d4 rfin nsink vss rectifier_stage
X5 d4 d5 rfin nsink vss rectifier_stage
X6 d5 d6 rfin nsink vss rectifier_stage
X7 d6 d7 rfin nsink vss rectifier_stage
X8 d7 d8 rfin nsink vss rectifier_stage
X9 d8 d9 rfin nsink vss rectifier_stage
X10 d9 d10 rfin nsink vss rectifier_stage
X11 d10 d11 rfin nsink vss rectifier_stage
X12 d11 vstor rfin nsink vss rectifier_stage
Xwrf rfin vss cparasitic c=20f     ; RFIN feed along the row of stages
Xwns nsink vss cparasitic c=15f    ; nsink line along the row
.ends rectifier
