.subckt divider vstor tmb pg tap_pg tap_lim vss

* STRING
* rhigh w=0.5u gives 3.24 kohm per um of length. 48 Mohm sets 52 nA at 2.5 V.
* Ratios for vref = 0.426 V: PG rises at 1.80 V with the hysteresis segment shorted,
* falls at 1.65 V with it in, and tap_lim reaches vref at 2.75 V with it in.
XRa1 top u1 vss rhigh w=0.5u l=198.8u b=4       ; 3.22 Mohm, eleven of them make the 35.4 Mohm upper leg
XRa2 u1 u2 vss rhigh w=0.5u l=198.8u b=4
XRa3 u2 u3 vss rhigh w=0.5u l=198.8u b=4
XRa4 u3 u4 vss rhigh w=0.5u l=198.8u b=4
XRa5 u4 u5 vss rhigh w=0.5u l=198.8u b=4
XRa6 u5 u6 vss rhigh w=0.5u l=198.8u b=4
XRa7 u6 u7 vss rhigh w=0.5u l=198.8u b=4
XRa8 u7 u8 vss rhigh w=0.5u l=198.8u b=4
XRa9 u8 u9 vss rhigh w=0.5u l=198.8u b=4
XRa10 u9 u10 vss rhigh w=0.5u l=198.8u b=4
XRa11 u10 tap_pg vss rhigh w=0.5u l=198.8u b=4
XRh tap_pg hys vss rhigh w=0.5u l=104.35u b=3     ; 1.35 Mohm hysteresis segment, 150 mV at the storage node
XRb hys tap_lim vss rhigh w=0.5u l=232.2u b=4         ; 3.76 Mohm
XRc1 tap_lim lim1 vss rhigh w=0.5u l=229.4u b=4       ; 2 x 3.72 Mohm below tap_lim
XRc2 lim1 vss vss rhigh w=0.5u l=229.4u b=4        ; second half of the bottom leg

* BODY CAPACITANCE
* The rhigh model carries none. About 33 fF per Mohm, lumped at the joints.
Xbu1 u1 vss cparasitic c=108f
Xbu2 u2 vss cparasitic c=108f
Xbu3 u3 vss cparasitic c=108f
Xbu4 u4 vss cparasitic c=108f
Xbu5 u5 vss cparasitic c=108f
Xbu6 u6 vss cparasitic c=108f
Xbu7 u7 vss cparasitic c=108f
Xbu8 u8 vss cparasitic c=108f
Xbu9 u9 vss cparasitic c=108f
Xbu10 u10 vss cparasitic c=108f
Xbpg tap_pg vss cparasitic c=76f
Xbhys hys vss cparasitic c=83f
Xblim0 tap_lim vss cparasitic c=122f
Xblim lim1 vss cparasitic c=124f

* EDGE COMPENSATION
* Every tap and joint carries a capacitor from the top and one to vss whose ratio matches its resistive ratio
* with the body capacitance above counted in, so a storage edge reaches the taps at once. The bottom plates sit
* on top, where their parasitic costs nothing. tap_pg and hys are sized so that, shorted together while PG is
* low, their sum still gives the PG-low ratio of 0.240.
XCta tap_pg top cap_cmim w=7.60u l=7.60u          ; 88 fF, with XCf the 105 fF that give 0.262 of a 0.40 pF node
XCtg tap_pg vss cap_cmim w=11.70u l=11.70u        ; 205 fF, with 90 fF of body and input gate
XCha hys top cap_cmim w=14.54u l=14.54u           ; 319 fF: 0.234 of a 1.28 pF node, plus XCf's share while PG is low
XChg hys vss cap_cmim w=24.12u l=24.12u           ; 877 fF, with 90 fF of body and switch, less XCf's share while PG is low
XCla tap_lim top cap_cmim w=11.14u l=11.14u       ; 186 fF, 0.155 of a 1.20 pF node
XClg tap_lim vss cap_cmim w=24.27u l=24.27u       ; 884 fF, with 130 fF of body and input gate

* UPPER LEG GRADING
* Without these the upper leg's 1.1 pF of body charges through 35 Mohm and the taps sag to a quarter of a
* storage step for tens of us. Each joint gets r/(1-r) times its 108 fF body from the top.
XCu1 u1 top cap_cmim w=31.63u l=31.63u            ; r = 0.933, 1.50 pF
XCu2 u2 top cap_cmim w=21.54u l=21.54u            ; r = 0.866
XCu3 u3 top cap_cmim w=16.89u l=16.89u            ; r = 0.799
XCu4 u4 top cap_cmim w=14.00u l=14.00u            ; r = 0.731
XCu5 u5 top cap_cmim w=11.93u l=11.93u            ; r = 0.664
XCu6 u6 top cap_cmim w=10.33u l=10.33u            ; r = 0.597
XCu7 u7 top cap_cmim w=9.01u l=9.01u              ; r = 0.530
XCu8 u8 top cap_cmim w=7.88u l=7.88u              ; r = 0.463
XCu9 u9 top cap_cmim w=6.87u l=6.87u              ; r = 0.396
XCu10 u10 top cap_cmim w=5.93u l=5.93u            ; r = 0.328, 53 fF
XCl1 lim1 top cap_cmim w=2.63u l=2.63u            ; r = 0.078, 10 fF

* HYSTERESIS SWITCH
* Shorts the segment below tap_pg while PG is low, so the tap ratio rises once PG is high.
XMpi pgb pg vstor vstor sg13_hv_pmos w=0.5u l=1u  ; long for low leakage, drives one gate
XMni pgb pg vss vss sg13_hv_nmos w=0.5u l=1u      ; matches XMpi
XMh tap_pg pgb hys vss sg13_hv_nmos w=1u l=0.45u  ; tens of kohm against 1.35 Mohm
* The compensation holds tap_pg at its capacitive ratio for microseconds, so the resistive step that the switch
* makes takes about 4 us to reach the tap. XCf carries the PG edge onto tap_pg at once: about 80 mV at the
* tap when PG rises, twice the resistive step, so the storage dip that PG's own load causes cannot undo it.
XCf tap_pg pg cap_cmim w=3.41u l=3.41u            ; 18 fF; while PG is high it stands in for part of XCta

* TEST-MODE CUT-OFF
* The string is opened at the top, so in test mode every tap and compensation capacitor rests at vss. When TM
* falls the taps come up through the compensated divider from below vref, and PG cannot be set by a tap that
* is still discharging from the storage level.
XMti tmi_local tmb vstor vstor sg13_hv_pmos w=0.5u l=1u  ; local tmi, drives one gate
XMtn tmi_local tmb vss vss sg13_hv_nmos w=0.5u l=1u  ; matches XMti
XMcut top tmi_local vstor vstor sg13_hv_pmos w=4u l=0.45u  ; 30 ns with the 5 pF of compensation on top
Xwtop top vss cparasitic c=65f                   ; bottom plates of the compensation and wire

.ends divider
