.subckt limiter vstor pbias tmi tmb pg tap_lim vref vss

* ARM
* arm rises once the reference has run for a few us and stays low while there is no bias, so the kick serves
* only the first edge from empty storage. pg is not used.
XMA arm pbias vstor vstor sg13_hv_pmos w=1u l=5u ; unit mirror, Iu charges arm
XCA arm vss cap_cmim w=8u l=8u ; 0.1 pF, about 20 us at Iu, lets vref settle first
XMAR arm tmi vss vss sg13_hv_nmos w=0.5u l=0.5u ; reset in test mode
XMAL arm vss vss vss sg13_hv_nmos w=1u l=0.45u ; off leakage, lets arm fall when the bias is gone
XMAP armb arm vstor vstor sg13_hv_pmos w=0.5u l=0.5u ; logic, drives two switch gates
XMAN armb arm vss vss sg13_hv_nmos w=0.5u l=0.5u ; logic, matches XMAP

* TAIL REFERENCE
XMR1 rsink pbias vstor vstor sg13_hv_pmos w=1u l=40u ; an eighth of Iu
XMR2 rsink rsink vss vss sg13_hv_nmos w=1u l=2u ; diode for the eighth-Iu branch
XMR3 tref rsink vss vss sg13_hv_nmos w=1u l=2u ; 1:1 mirror of XMR2 into XMR4
XMR4 tref tref vstor vstor sg13_hv_pmos w=5u l=0.5u ; W/L 10, sets the tail's gate

* The tail gate follows tref through about 1 us. A storage edge therefore raises the tail's source-gate
* voltage by the edge itself, and the pair steers the boosted current by the sign of the error.
XMRF tref vss tgate vstor sg13_hv_pmos w=0.5u l=10u ; about 1 Mohm, gate on vss
XCTG tgate vss cap_cmim w=26u l=26u ; 1 pF

* ERROR AMPLIFIER
* vref comes from a source of a few Mohm. Without XCVR a boosted tail couples through XM2 and lifts vref by
* 0.1 V on a storage edge, which cancels the error the edge makes.
XCVR vref vss cap_cmim w=26u l=26u ; 1 pF, 3 us with the vref output
XMT tail_src tgate vstor vstor sg13_hv_pmos w=20u l=0.5u ; four times XMR4, about 3 nA at rest, microamps on an edge
XMTE tail armb tail_src vstor sg13_hv_pmos w=20u l=0.5u ; off until armed
XM1 under tap_lim tail tail sg13_hv_pmos w=6u l=2u ; 12 um2 for offset, wide enough for microamps
XM2 over vref tail tail sg13_hv_pmos w=6u l=2u ; matches XM1
XM3 under under vss vss sg13_hv_nmos w=1u l=1u ; load diode, 1 um like the output mirrors it feeds
XM4 over over vss vss sg13_hv_nmos w=1u l=1u ; matches XM3

* CLASS AB OUTPUT
* Both branch currents are mirrored onto the gate, so the gate is driven by their difference and nothing flows
* once the pair is steered. XM7 and XM5 are cascoded so that each works at its diode's drain voltage, which
* removes the mirror offset that put the 1 uA level near 2.70 V. XM6C and XM7C sit in their own wells, because
* with the body at vstor the diode stack left XM5 no headroom on a fast edge.
XM8 gate under vss vss sg13_hv_nmos w=1u l=1u ; pull-down, mirrors XM3
XM5 pdown over vss vss sg13_hv_nmos w=1u l=1u ; mirrors XM4
XM5C pupc tail pdown vss sg13_hv_nmos w=1u l=1u ; gate on tail, holds XM5's drain near XM4's
XM6 pup pup vstor vstor sg13_hv_pmos w=2u l=1u ; diode for XM7, same size so the mirror is 1:1
XM6C pupc pupc pup pup sg13_hv_pmos w=4u l=1u ; cascode diode, sets XM7C's gate
XM7 pdrain pup vstor vstor sg13_hv_pmos w=2u l=1u ; pull-up, mirrors XM6
XM7C gate pupc pdrain pdrain sg13_hv_pmos w=4u l=1u ; holds XM7's drain at XM6's

* SHUNT
XMS vstor gate shunt_src vss sg13_hv_nmos w=400u l=0.45u ng=40 ; 300 uA at 0.62 V gate, still near weak inversion
XMSW shunt_src tmb vss vss sg13_hv_nmos w=200u l=0.45u ng=20 ; test-mode switch, about 5 ohm on
XCC vstor gate cap_cmim w=45u l=45u ; 3 pF Miller capacitor, splits the gate and storage poles

* KICK
* Before arm the extra 7 pF joins XCC and couples a fast first edge onto the gate. Once armed its lower plate
* goes to vss, so storage edges no longer lift the gate.
XCK vstor kick cap_cmim w=68u l=68u ; 7 pF
XMK kick armb gate vss sg13_hv_nmos w=4u l=0.45u ; on before arm
XMKG kick arm vss vss sg13_hv_nmos w=4u l=0.45u ; on once armed
XMPS pull vstor vss vss sg13_hv_nmos w=0.3u l=20u ; about 1 Mohm, drains the kick charge before arm
XMPD gate armb pull vss sg13_hv_nmos w=0.5u l=0.45u ; switch only, XMPS limits the current

* TEST MODE
XMTM gate tmi vss vss sg13_hv_nmos w=1u l=0.45u ; holds the gate against kick and leakage

* WIRING
XCPG gate vss cparasitic c=10f
XCPS shunt_src vss cparasitic c=30f
XCPT tail vss cparasitic c=3f
XCPU under vss cparasitic c=2f
XCPO over vss cparasitic c=2f
XCPP pup vss cparasitic c=2f
XCPC pupc vss cparasitic c=2f
XCPN pdown vss cparasitic c=1f
XCPD pdrain vss cparasitic c=1f
XCPK kick vss cparasitic c=10f
.ends limiter
