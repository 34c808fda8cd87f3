.subckt vref vstor pbias tmi vref vss

* BIAS STRING
* Two Iu from three unit-length devices in series, 90 um2 in total to meet the mirror area rule.
XMP1 vstor pbias mid1 vstor sg13_hv_pmos w=6u l=5u
XMP2 mid1 pbias mid2 vstor sg13_hv_pmos w=6u l=5u
XMP3 mid2 pbias top vstor sg13_hv_pmos w=6u l=5u

* THRESHOLD PAIR
XMH gate gate vss vss sg13_hv_nmos w=10u l=10u ; 100 um2 for matching
XML drain gate vref vss sg13_lv_nmos w=26u l=1.62u ; W/L ratio to MH sets zero TC
XMS vref gate vss vss sg13_hv_nmos w=10u l=10u ; sets ML current, matched to MH

* LV DRAIN CASCODE
* MA is long and MC wide so that the lv drain sits about 0.15 V above vref and stays below 1.5 V.
XMA top top gate vss sg13_hv_nmos w=1u l=20u ; long, lifts top above gate
XMC vstor top drain vss sg13_hv_nmos w=10u l=1u ; wide, small Vgs

* TEST MODE CLAMPS
* Clamp top rather than gate. Otherwise PMOS leakage lifts top, turns on MC and drives about 0.3 nA (ff, 70 C) through
* the lv device, which still conducts at zero Vgs.
XMT1 top tmi vss vss sg13_hv_nmos w=1u l=1u ; minimum, switch only
XMT2 vref tmi vss vss sg13_hv_nmos w=1u l=1u ; minimum, switch only

* WIRING
XC1 top vss cparasitic c=3f
XC2 gate vss cparasitic c=5f
XC3 vref vss cparasitic c=5f
XC4 drain vss cparasitic c=2f
.ends vref
