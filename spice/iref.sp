.subckt iref vstor tmi tmb pbias nbias ready vss

* CORE
XMP3a pbias pbias vstor vstor sg13_hv_pmos w=1u l=5u ; two units at 2 Iu give the unit pbias
XMP3b pbias pbias vstor vstor sg13_hv_pmos w=1u l=5u ; second unit
XMP4a nbias pbias vstor vstor sg13_hv_pmos w=1u l=5u ; 1:1 mirror
XMP4b nbias pbias vstor vstor sg13_hv_pmos w=1u l=5u ; 1:1 mirror
XMN1a nbias nbias vss vss sg13_hv_nmos w=1u l=5u ; two units at 2 Iu give the unit nbias
XMN1b nbias nbias vss vss sg13_hv_nmos w=1u l=5u ; second unit
XMN2a pbias nbias core_res vss sg13_hv_nmos w=1u l=5u ; K = 4, eight units
XMN2b pbias nbias core_res vss sg13_hv_nmos w=1u l=5u ; K = 4
XMN2c pbias nbias core_res vss sg13_hv_nmos w=1u l=5u ; K = 4
XMN2d pbias nbias core_res vss sg13_hv_nmos w=1u l=5u ; K = 4
XMN2e pbias nbias core_res vss sg13_hv_nmos w=1u l=5u ; K = 4
XMN2f pbias nbias core_res vss sg13_hv_nmos w=1u l=5u ; K = 4
XMN2g pbias nbias core_res vss sg13_hv_nmos w=1u l=5u ; K = 4
XMN2h pbias nbias core_res vss sg13_hv_nmos w=1u l=5u ; K = 4

* With the MN2 bulk on vss the source rises by Ut ln K, so 3.6 Mohm sets 2 Iu at 27 C.
XR1a core_res core_res_mid vss rhigh w=0.5u l=100u b=5 ; half of 3.6 Mohm
XR1b core_res_mid vss vss rhigh w=0.5u l=100u b=5 ; half of 3.6 Mohm
XCR1a core_res vss cparasitic c=43f ; rhigh body, 1300 squares
XCR1b core_res_mid vss cparasitic c=43f ; rhigh body, 1300 squares

* TEST MODE CLAMPS
XMPT1 pbias tmb vstor vstor sg13_hv_pmos w=0.5u l=0.5u ; switch
XMNT1 nbias tmi vss vss sg13_hv_nmos w=0.5u l=0.5u ; switch
XMPT2 start tmb vstor vstor sg13_hv_pmos w=0.5u l=0.5u ; arms start-up for TM release

* START-UP
* The start node has no bias-derived pull-up. It is lifted by the coupling capacitor on
* ramps and by MPL leakage at rest, and it is held low by MNS once the core runs.
XMPL start vstor vstor vstor sg13_hv_pmos w=2u l=0.45u ; leaks more than MNS when off
XCUP vstor start cap_cmim w=7u l=7u ; 75 fF, follows vstor ramps
XMNS start nbias vss vss sg13_hv_nmos w=1u l=5u ; unit mirror, sinks up to Iu
XMNI pbias start inject vss sg13_hv_nmos w=0.5u l=5u ; long, limits start-up peak
XMNG inject tmb vss vss sg13_hv_nmos w=0.5u l=1u ; switch

* START HOLD
* Once ready is high a 0.6 pF capacitor is switched onto start. XCUP then lifts start by only a tenth of a
* storage edge (0.12 V for 1.1 V at 3 V/us), so a fast edge cannot turn on XMNI and XMNR or pull ready down.
* While ready is low the capacitor is off and XCUP gives start its full share of a ramp.
XMNH start ready hold vss sg13_hv_nmos w=0.5u l=0.5u ; switch, passes a 10 ns edge's 2 uA
XCH hold vss cap_cmim w=19.8u l=19.8u ; 0.6 pF, eight times XCUP
XCHW hold vss cparasitic c=10f ; bottom plate and wire
XMNHR hold start vss vss sg13_hv_nmos w=0.5u l=0.5u ; empties the capacitor while start is high, so a long test mode leaves no charge on it

* READY DELAY
XMPC delay pbias vstor vstor sg13_hv_pmos w=1u l=5u ; unit mirror, Iu charge
XCD delay vss cap_cmim w=18u l=18u ; 0.49 pF, about 100 us at Iu
XMNR delay start vss vss sg13_hv_nmos w=0.5u l=0.5u ; reset
XMPL2 detect pbias detect_supply vstor sg13_hv_pmos w=1u l=5u ; unit mirror, Iu pull-up
XMPSW detect_supply ready vstor vstor sg13_hv_pmos w=0.5u l=0.5u ; no detector current once ready
XMND detect delay detect_source vss sg13_hv_nmos w=1u l=1u ; trips near two Vgs
XMNDD detect_source detect_source vss vss sg13_hv_nmos w=1u l=1u ; lifts trip to about 1 V
XMNE detect ready vss vss sg13_hv_nmos w=0.5u l=0.5u ; latches detect low
XCE vstor detect cparasitic c=5f ; wire

* READY OUTPUT
* NOR of detect and start, so ready needs no bias to stay low while the core is off.
XMPO1 ready_pullup start vstor vstor sg13_hv_pmos w=0.5u l=0.5u ; logic
XMPO2 ready detect ready_pullup vstor sg13_hv_pmos w=0.5u l=0.5u ; logic
XMNO1 ready detect vss vss sg13_hv_nmos w=0.5u l=0.5u ; logic
XMNO2 ready start vss vss sg13_hv_nmos w=0.5u l=0.5u ; logic

* WIRING
XCPB pbias vss cparasitic c=5f ; bias bus
XCNB nbias vss cparasitic c=5f ; bias bus
XCRDY ready vss cparasitic c=5f ; output wire

.ends iref
