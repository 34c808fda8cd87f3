.subckt cbias rfin vstor tm nsink vss

* RF DETECTOR
* Peak detector with its anode on RFIN, so the Schottky's substrate network stays on a DC node.
XDd rfin det_peak vss schottky_nbl1             ; one unit: two give the same level at twice the RF power
Xcp det_peak vss cap_cmim w=2u l=2u             ; 6 fF on the cathode, keeps its substrate network off RF
XRd det_peak det vss rhigh w=0.5u l=100u b=4    ; about 1.4 Mohm, a few uA into the clamp at 0 dBm
XLd det det vss vss sg13_hv_nmos w=1u l=0.5u    ; clamp, holds det below 0.8 V at 0 dBm for the lv gates
Xwp det_peak vss cparasitic c=1f
XCRd det vss cparasitic c=17f                   ; rhigh body, about 1000 squares
Xwd det vss cparasitic c=2f                     ; det runs to the enable gate

* TEST MODE SWITCH
XMPT supply tm vstor vstor sg13_hv_pmos w=1u l=0.5u   ; off with TM at 2.5 V, 0.1 V drop at 75 nA

* REFERENCE
* Beta multiplier in moderate to strong inversion: the current falls with mobility and with R squared,
* so it spreads about three times from slow_cold to fast_hot.
XMP1 pbias pbias supply vstor sg13_hv_pmos w=0.5u l=2u       ; mirror, short for a small pbias load
XMP2 nbias pbias supply vstor sg13_hv_pmos w=0.5u l=2u       ; 1:1
XMN1 nbias nbias foot vss sg13_hv_nmos w=0.3u l=6u           ; W/L 0.05, inversion coefficient above 1 at 10 nA
XMN2 pbias nbias rtop vss sg13_hv_nmos w=1.2u l=6u ng=4      ; K = 4 as four fingers of MN1's width
XR1 rtop foot vss rhigh w=0.5u l=100u b=11                    ; about 3.6 Mohm, sets 13 nA at typical
XCR1 rtop vss cparasitic c=35f                                ; rhigh body, half on each end
XCR2 foot vss cparasitic c=35f
XMNE foot det vss vss sg13_lv_nmos w=0.3u l=1.5u               ; RF enable, W/L 0.2 keeps the no-RF core under 1 nA at fast_hot, 70 C
XMB nbias vss vss vss sg13_lv_nmos w=0.3u l=1u                 ; bleeder, 1.5x the enable's leakage, so the core cannot idle on it

* OUTPUT
XMP3 nsink pbias supply vstor sg13_hv_pmos w=0.5u l=2u       ; copy of the core current
XMM nsink nsink vss vss sg13_hv_nmos w=1u l=2u               ; master, identical to every sink
XMT nsink tm vss vss sg13_hv_nmos w=1u l=0.5u                ; test mode holds nsink at VSS
XMNL nsink vss vss vss sg13_lv_nmos w=0.3u l=1u              ; takes the output's leakage without RF, 2x the enable's share

* WIRING
Xwpb pbias vss cparasitic c=3f
Xwnb nbias vss cparasitic c=3f
Xws nsink vss cparasitic c=3f

.ends cbias
