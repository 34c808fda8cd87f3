.subckt cbias rfin vstor tm nsink vss

* TEST MODE SWITCH
XMPT supply tm vstor vstor sg13_hv_pmos w=1u l=0.5u          ; off with TM high, a few mV of drop at 15 nA

* NANO BIAS
* Always on, so it sets the detector's idle current at every corner. It costs about 2.5 Ib from storage.
XMP1n pnano pnano supply supply sg13_hv_pmos w=0.5u l=5u     ; long, weak inversion at 0.3 nA
XMP2n nlift pnano supply supply sg13_hv_pmos w=0.5u l=5u     ; 1:1
XMNL nlift nlift nnano vss sg13_hv_nmos w=0.3u l=0.45u        ; lifts the feed's gate a body-affected Vgs above nnano
XMN1n nnano nnano vss vss sg13_hv_nmos w=1u l=1u             ; unit, the detector's diode copy
XMN2n pnano nnano rnano vss sg13_hv_nmos w=2u l=1u           ; K = 2, a small K keeps the resistor near 60 Mohm
XRn rnano vss vss rhigh w=0.5u l=100u b=200                   ; about 60 Mohm, Ib near 0.3 nA at typical
XCRn rnano vss cparasitic c=600f                              ; rhigh body, half of about 20000 um

* NANO START
* The wake node follows storage up through XCW and turns XMNI on until the nano core's own current
* pulls it down. XMPL's leakage keeps it from settling low while the core is still at zero.
XMPL wake supply supply supply sg13_hv_pmos w=0.5u l=0.45u   ; leaks more than XMNS while the core is off
XCW supply wake cap_cmim w=4u l=4u                            ; 24 fF, follows storage ramps
XMNS wake nnano vss vss sg13_hv_nmos w=1u l=1u                ; unit copy, sinks Ib once running
XMNI pnano wake vss vss sg13_hv_nmos w=0.5u l=5u              ; long, limits the start current

* RF DETECTOR
* The feed device clamps the gate's troughs near nnano, so with RF the gate's mean rises above nnano and
* adds to the Bessel gain. An rhigh feed was not used because its body capacitance shorts the RF.
XCc rfin gate_rf cap_cmim w=1.6u l=1.6u                       ; about 4 fF of RFIN load
XCg gate_rf vss cap_cmim w=1.2u l=1.2u                        ; 2.4 fF, 0.6 of the RF on the gate keeps it under 3 V at 0 dBm
XMNF nnano nlift gate_rf vss sg13_hv_nmos w=0.3u l=0.45u       ; copy of XMNL, about Ib/Ut of conductance at the gate
XMD md_drain gate_rf vss vss sg13_hv_nmos w=0.3u l=1u         ; 0.3 of XMN1n, l=1u for little DIBL and gate loss
XMDC detn supply md_drain vss sg13_hv_nmos w=0.5u l=0.5u       ; cascode, keeps XMD's drain a Vgs below storage while its gate swings below VSS
XMPU1 detn pnano supply supply sg13_hv_pmos w=0.5u l=5u       ; Ib pull-up
XMPU2 hyst pnano supply supply sg13_hv_pmos w=0.5u l=10u      ; Ib/2 more while RF is absent
XMPH detn rfon hyst supply sg13_hv_pmos w=0.5u l=0.5u         ; hysteresis, trips at 5 and releases at 3.3 times the idle current
Xwd detn vss cparasitic c=3f                                  ; filters the RF ripple of XMD's drain

* RF PRESENT
XMPI1 rfon detn supply supply sg13_hv_pmos w=0.5u l=0.5u      ; logic
XMNI1 rfon detn vss vss sg13_hv_nmos w=0.5u l=0.5u            ; logic
XMPI2 rfoff rfon supply supply sg13_hv_pmos w=0.5u l=0.5u     ; logic
XMNI2 rfoff rfon vss vss sg13_hv_nmos w=1u l=0.5u             ; sinks the start current of XMNK

* REFERENCE
* Beta multiplier in moderate to strong inversion: the current falls with mobility and with R squared,
* so it spreads about three times from slow_cold to fast_hot.
XMP1 pbias pbias supply supply sg13_hv_pmos w=0.5u l=2u       ; mirror, short for a small pbias load
XMP2 nbias pbias supply supply sg13_hv_pmos w=0.5u l=2u       ; 1:1
XMN1 nbias nbias vss vss sg13_hv_nmos w=0.3u l=6u             ; W/L 0.05, inversion coefficient above 1 at 10 nA
XMN2 pbias nbias rtop vss sg13_hv_nmos w=1.2u l=6u ng=4       ; K = 4 as four fingers of XMN1's width
XR1 rtop vss vss rhigh w=0.5u l=100u b=11                      ; about 3.6 Mohm, sets 13 nA at typical
XCR1 rtop vss cparasitic c=35f                                 ; rhigh body, half of it

* REFERENCE ENABLE AND START
* Without RF, rfoff holds nbias at VSS and the start device's source at storage. When RF arrives rfoff
* falls, XMNK's gate is still at storage and it pulls pbias down until the core's own copy in XMNC
* pulls the kick node low.
XMNB nbias rfoff vss vss sg13_hv_nmos w=0.5u l=0.5u            ; holds the core at zero without RF
XMPK kick pnano supply supply sg13_hv_pmos w=1.5u l=1u         ; 15 Ib, the start ends with the core a third of the way up
XMNC kick nbias vss vss sg13_hv_nmos w=0.3u l=6u               ; copy of XMN1, about 45 Ib once running
XMNK pbias kick rfoff vss sg13_hv_nmos w=0.5u l=5u             ; start, long for a few uA at most

* OUTPUT
XMP3 nsink pbias supply supply sg13_hv_pmos w=0.5u l=3u        ; copy at about two thirds of the core current
XMM nsink nsink vss vss sg13_hv_nmos w=1u l=2u                 ; master, identical to every sink
XMNH nsink rfoff vss vss sg13_hv_nmos w=1u l=0.5u              ; holds nsink at VSS without RF
XMT nsink tm vss vss sg13_hv_nmos w=1u l=0.5u                  ; holds nsink at VSS in test mode

* WIRING
Xwg gate_rf vss cparasitic c=0.5f
Xwpn pnano vss cparasitic c=2f
Xwnn nnano vss cparasitic c=2f
Xwpb pbias vss cparasitic c=3f
Xwnb nbias vss cparasitic c=3f
Xwk kick vss cparasitic c=1f
Xws nsink vss cparasitic c=3f

.ends cbias
