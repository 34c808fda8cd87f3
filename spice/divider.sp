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
* Capacitors across the legs in inverse proportion to their resistance, so the taps follow fast storage edges.
XCa top tap_pg cap_cmim w=8.2u l=8.2u           ; 100 fF across the upper leg
XCh tap_pg hys cap_cmim w=41.6u l=41.6u           ; 2.6 pF, 1/R of the hysteresis segment
XCb hys tap_lim cap_cmim w=25.7u l=25.7u              ; 0.99 pF
XCc tap_lim vss cap_cmim w=17.9u l=17.9u      ; 0.48 pF

* HYSTERESIS SWITCH
* Shorts the segment below tap_pg while PG is low, so the tap ratio rises once PG is high.
XMpi pgb pg vstor vstor sg13_hv_pmos w=0.5u l=1u  ; long for low leakage, drives one gate
XMni pgb pg vss vss sg13_hv_nmos w=0.5u l=1u      ; matches XMpi
XMh tap_pg pgb hys vss sg13_hv_nmos w=1u l=0.45u  ; tens of kohm against 1.35 Mohm

* TEST-MODE CUT-OFF
* The string is opened at the top, so in test mode every tap and compensation capacitor rests at vss. When TM
* falls the taps come up through the compensated divider from below vref, and PG cannot be set by a tap that
* is still discharging from the storage level.
XMti tmi_local tmb vstor vstor sg13_hv_pmos w=0.5u l=1u  ; local tmi, drives one gate
XMtn tmi_local tmb vss vss sg13_hv_nmos w=0.5u l=1u  ; matches XMti
XMcut top tmi_local vstor vstor sg13_hv_pmos w=2u l=0.45u  ; kohms when on against 48 Mohm
Xwtop top vss cparasitic c=5f

.ends divider
