.subckt testmode tm vstor vout tmi tmb vss

* TM PULL-DOWN
* A long NMOS rather than rhigh. The kit's rhigh held at exactly 0 V across stopped mismatch runs with a
* timestep too small at this pin, and a pin that is driven low sits there for the whole run.
XMpd tm vstor vss vss sg13_hv_nmos w=0.3u l=20u   ; 0.3 to 2 Mohm from 2.5 to 1 V of storage, draws only from the TM driver

* FIRST INVERTER
* The tester drives TM to 2.5 V while vstor can sit at 3.0 V, so this PMOS is
* made long and narrow to keep its current near threshold to a few nA.
XMp1 tmb tm vstor vstor sg13_hv_pmos w=0.5u l=10u ; weak on purpose, tmb still rises within 200 ns
XMn1 tmb tm vss vss sg13_hv_nmos w=2u l=0.45u     ; enters test mode at TM = 1.1 to 1.3 V against XMk

* POWER-UP HOLD
* XCup lifts tmb with a vstor ramp before any PMOS conducts, so the second inverter
* resolves tmi low and XMk then latches tmb high. XMk is off in test mode.
XCup vstor tmb cap_cmim w=8.2u l=8.2u             ; 100 fF, twice the tmb load
XMk tmb tmi vstor vstor sg13_hv_pmos w=1u l=0.45u  ; keeper, weaker than XMn1

* SECOND INVERTER
XMp2 tmi tmb vstor vstor sg13_hv_pmos w=1u l=0.45u ; low trip point, still drives 50 fF in ns
XMn2 tmi tmb vss vss sg13_hv_nmos w=1u l=0.45u

* LOAD SWITCH
XMsw vout tmi vstor vstor sg13_hv_pmos w=4u l=0.45u ; about 0.4 % drop at 2.2 uA from 1.65 V

* WIRING
XCtm tm vss cparasitic c=5f
XCtmb tmb vss cparasitic c=5f
XCtmi tmi vss cparasitic c=5f
XCvout vout vss cparasitic c=5f

.ends testmode
