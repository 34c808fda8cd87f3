.subckt limiter vstor pbias tmi tmb pg tap_lim vref vss

* ENABLE
XMPI pgb pg vstor vstor sg13_hv_pmos w=0.5u l=0.45u ; drives only two gates
XMNI pgb pg vss vss sg13_hv_nmos w=0.5u l=0.45u ; drives only two gates

* ERROR AMPLIFIER
XMT tail_src pbias vstor vstor sg13_hv_pmos w=1u l=5u ; one unit current
XME tail pgb tail_src vstor sg13_hv_pmos w=1u l=0.45u ; off while pg is low
XM1 mirror tap_lim tail tail sg13_hv_pmos w=0.5u l=3u ; near threshold, lifts tail so g can swing to 0.75 V
XM2 gate vref tail tail sg13_hv_pmos w=0.5u l=3u ; matches XM1
XM3 mirror mirror vss vss sg13_hv_nmos w=0.15u l=0.8u ; balance level near 0.56 V, mid shunt range
XM4 gate mirror vss vss sg13_hv_nmos w=0.15u l=0.8u ; short l limits the loop gain to about 6 for phase margin

* SHUNT
XMS vstor gate shunt_src vss sg13_hv_nmos w=400u l=0.45u ng=40 ; 300 uA at 0.62 V gate, still near weak inversion
XMSW shunt_src tmb vss vss sg13_hv_nmos w=200u l=0.45u ng=20 ; test-mode switch, about 5 ohm on

* KICK
XCC vstor gate cap_cmim w=82u l=82u ; 10 pF kick onto the gate, also splits the loop poles

* LEVEL CLAMP WHILE PG IS LOW
XMZP zen_en pg vstor vstor sg13_hv_pmos w=2u l=0.45u ; off once pg is high
XMZT zen0 tmi zen_en zen_en sg13_hv_pmos w=2u l=0.45u ; off in test mode
XMZ1 zen1 zen1 zen0 zen0 sg13_hv_pmos w=4u l=0.5u ; four steps hold storage near 2.87 V at typical
XMZ2 zen2 zen2 zen1 zen1 sg13_hv_pmos w=4u l=0.5u ; same as XMZ1
XMZ3 zen3 zen3 zen2 zen2 sg13_hv_pmos w=4u l=0.5u ; same as XMZ1
XMZ4 gate gate zen3 zen3 sg13_hv_pmos w=4u l=0.5u ; same as XMZ1
XMPS pull vstor vss vss sg13_hv_nmos w=0.3u l=20u ; about 1 Mohm, drains the kick charge; a diode here would mirror the stack current 800x into the shunt
XMPD gate pgb pull vss sg13_hv_nmos w=0.5u l=0.45u ; switch only, XMPS limits the current

* TEST MODE
XMTM gate tmi vss vss sg13_hv_nmos w=1u l=0.45u ; holds the gate against kick and leakage

* WIRING
XCPG gate vss cparasitic c=10f
XCPS shunt_src vss cparasitic c=30f
XCPT tail vss cparasitic c=2f
XCPM mirror vss cparasitic c=2f
.ends limiter
