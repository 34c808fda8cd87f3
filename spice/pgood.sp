.subckt pgood vstor pbias tmi tmb ready tap_pg vref pg vss

* INPUT STAGE
XMT tail pbias vstor vstor sg13_hv_pmos w=4u l=5u ; 4 Iu tail
XM1 mirror tap_pg tail tail sg13_hv_pmos w=4u l=2u ; 8 um2 pair, bulk on tail for headroom at 1.1 V
XM2 stage1 vref tail tail sg13_hv_pmos w=4u l=2u ; matched to XM1
XM3 mirror mirror vss vss sg13_hv_nmos w=1u l=4u ; long load for matching
XM4 stage1 mirror vss vss sg13_hv_nmos w=1u l=4u ; matched to XM3

* SECOND STAGE
* Mirror diode sits on the tap_pg side. A starved input stage then leaves stage1 low and stage2 high, which means PG low.
XM6 stage2 pbias vstor vstor sg13_hv_pmos w=4u l=5u ; 4 Iu load
XM5 stage2 stage1 vss vss sg13_hv_nmos w=1u l=2u ; twice the W/L of XM4 at twice the current, small gate for fast stage1

* TEST MODE CLAMPS
XMC1 stage1 tmi vss vss sg13_hv_nmos w=0.5u l=0.5u ; switch, keeps XM5 off
XMC2 stage2 tmb vstor vstor sg13_hv_pmos w=0.5u l=0.5u ; switch, keeps the logic input at a rail

* DECISION INVERTER
* Long devices limit shoot-through while stage2 slews at nanoamps.
XMP7 decision stage2 vstor vstor sg13_hv_pmos w=0.5u l=1u ; long
XMN7 decision stage2 vss vss sg13_hv_nmos w=0.5u l=1u ; long

* RELEASE DELAY
* After test mode the divider tap starts from vstor and needs about 45 us to settle at fast_hot,
* longer than ready takes there. The armed node adds 35 us (fast_hot, 1.72 V) to 90 us (typical, 2.5 V) after ready.
XMP11 ready_b ready vstor vstor sg13_hv_pmos w=0.5u l=0.5u ; minimum, drives one gate
XMN11 ready_b ready vss vss sg13_hv_nmos w=0.5u l=0.5u ; minimum, drives one gate
XMP12 armed pbias vstor vstor sg13_hv_pmos w=1u l=5u ; unit mirror, Iu charge
XMN12 armed ready_b vss vss sg13_hv_nmos w=0.5u l=0.5u ; reset while ready is low
XCD armed vss cap_cmim w=17u l=17u ; 0.44 pF, sets the delay with Iu
XMP13 armed_b armed vstor vstor sg13_hv_pmos w=0.5u l=2u ; long, slow input edge
XMN13 armed_b armed vss vss sg13_hv_nmos w=0.5u l=2u ; long, slow input edge
XMP14 enable armed_b vstor vstor sg13_hv_pmos w=0.5u l=0.5u ; minimum, drives two gates
XMN14 enable armed_b vss vss sg13_hv_nmos w=0.5u l=0.5u ; minimum, drives two gates

* READY GATE
* NAND of decision, enable and ready. While ready is low its pull-up keeps pg_b at vstor without any bias.
XMP8 pg_b ready vstor vstor sg13_hv_pmos w=1u l=0.5u ; bias-free hold
XMP9 pg_b decision vstor vstor sg13_hv_pmos w=1u l=0.5u ; same as XMP8
XMP15 pg_b enable vstor vstor sg13_hv_pmos w=1u l=0.5u ; same as XMP8
XMN8 pg_b decision nand_mid vss sg13_hv_nmos w=1u l=0.5u ; three in series still pull XMP10 on within 50 ns
XMN15 nand_mid enable nand_low vss sg13_hv_nmos w=1u l=0.5u ; stack, as XMN8
XMN9 nand_low ready vss vss sg13_hv_nmos w=1u l=0.5u ; stack, as XMN8

* PG DRIVER
XMP10 pg pg_b vstor vstor sg13_hv_pmos w=4u l=0.5u ; 5 pF to 90 % in well under 2 us at 1.8 V
XMN10 pg pg_b vss vss sg13_hv_nmos w=2u l=0.5u ; half of XMP10, PG fall is not critical

* RESERVOIR
* The chip's own storage node is about 5 pF. Without this, charging PG's 5 pF pulled a bare storage pad from
* 1.82 V to 1.08 V and PG fell again (doc/failures/pg_edge_storage_dip.md).
XCR1 vstor vss cap_cmim w=91u l=91u ; reservoir, 4 x 12.4 pF: PG's 5 pF edge takes 9 pC, a 0.15 V dip on a bare storage pad
XCR2 vstor vss cap_cmim w=91u l=91u ; as XCR1
XCR3 vstor vss cap_cmim w=91u l=91u ; as XCR1
XCR4 vstor vss cap_cmim w=91u l=91u ; as XCR1

* WIRING
XCW1 tap_pg vss cparasitic c=3f ; input route
XCW2 vref vss cparasitic c=3f ; input route
XCW3 tail vss cparasitic c=2f
XCW4 stage2 vss cparasitic c=2f
XCW5 pg vss cparasitic c=10f ; route to pad
XCW6 stage1 vss cparasitic c=2f
XCW7 armed vss cparasitic c=2f

.ends pgood
