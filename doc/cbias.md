# cbias: the sink current reference

cbias sets the current of the 24 Schottky-blocked sinks of the rectifier through the line nsink. Every sink
is a copy of a master device inside cbias, so each sink carries the master's current Ic. A nano bias runs
from storage at all times and biases a MOS RF detector on RFIN. When the detector sees RF, the main
reference is released and started, and its output copy drives the master. Without RF, or with TM high,
nsink is held at VSS.

| Port | Direction | Function |
|---|---|---|
| rfin | in | RF input, loaded by the detector's 4 fF coupling capacitor |
| vstor | supply | storage, the only supply |
| tm | in | test mode, high turns the whole block off |
| nsink | out | gate line of the 24 sinks |
| vss | supply | ground |

## Circuit

The schematic is spice/cbias.sp: 36 devices besides the wire loads (31 transistors, 2 rhigh resistors and
3 cap_cmim capacitors), all of them sg13_hv where they are transistors. That is a few more than the 30 we
aimed at, the price of the always-on bias, the detector and its own start.

- **Nano bias.** A beta multiplier in weak inversion with K = 2 and about 60 Mohm of rhigh gives
  Ib = n Ut ln 2 / R, about 0.3 nA at typical. It runs from storage whether RF is present or not. We chose
  K = 2 to keep the resistor near 20000 um of rhigh. A second diode (XMNL) stacked on the unit diode
  gives the node nlift, which biases the detector's gate feed.
- **Nano start.** As in iref, a capacitor lifts the wake node as storage rises and XMNI pulls pnano down
  until the core's own copy in XMNS pulls wake low again. XMPL's leakage keeps wake from settling low while
  the core is at zero.
- **RF detector.** XMD, 0.3 of the unit diode, has its gate coupled to RFIN by 4 fF and held at nnano by
  a narrow feed device (XMNF) whose gate is on nlift. A cascode with its gate on the supply keeps XMD's
  drain a Vgs below storage. A 2.4 fF capacitor to VSS puts 0.6 of the RF on the
  gate. In weak inversion XMD's mean current rises by the Bessel factor I0(Va/(n Ut)), and the feed only
  pulls up, so the gate's mean also rises by about Ut ln I0(Va/Ut) and the gain grows further. The feed
  conducts about Ib/Ut, so the gate returns to nnano within a few microseconds after RF stops.
- **RF present.** XMD is compared with 1.5 Ib from PMOS copies of the nano bias. The node detn swings to
  storage without RF and to VSS with it, and two inverters give rfon and rfoff. Half an Ib of the pull-up
  is switched off by rfon, so the comparator trips at 5 times XMD's idle current and releases at 3.3 times.
  The hysteresis and 3 fF on detn keep the RF ripple from toggling it.
- **Reference.** The first cut's beta multiplier of hv devices in moderate inversion, K = 4 and 3.6 Mohm,
  now with its foot on VSS. Without RF, rfoff holds nbias at VSS, so the core carries only leakage.
- **Start.** The core has a stable zero state. When rfoff falls, the start device XMNK (gate on kick, source
  on rfoff) pulls pbias down. The kick node is pulled up by 15 Ib and pulled down by a copy of the core's
  NMOS diode, so the start ends once the core carries about a third of its final current.
- **Output.** XMP3 copies the core current into the master (sg13_hv_nmos w=1u l=2u, diode-connected,
  identical to every sink). Its length of 3 um sets the copy at about 0.6 of the core current, because the
  two-device replica of the rectifier halves the need. XMNH holds nsink at VSS without RF.
- **Test mode.** TM high opens the PMOS between storage and every branch, and XMT holds nsink at VSS.

We did not use rhigh to feed the detector's gate, because its body capacitance shorts the RF. The
reasons and figures are in doc/failures/cbias_detector_feed.md, and the cascode's in
doc/failures/cbias_detector_stress.md. The first cut's record is doc/failures/cbias_start.md.

## Figures

Every figure comes from the schematic at commit a081365. The RF figures are from
`signoff sim signoff/maple_wick.toml cbias --corner typical,slow_cold,fast_hot -j 2 --out build/cbias`,
the no-RF figures from the same command with cbias_idle (out build/cbias_idle), whose rows are set at
2.5 V and 70 C at every corner. Ic is per sink, the mean of 24 real sinks with their drains at 0.3 V, read
over the last 0.1 us of each case. RF arrives at 0.1 us through 1 kohm.

| Figure | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| Ic at -14 dBm, corner's storage (nA) | 8.01 | 4.85 | 15.54 | 6.3 to 18, 3.15 to 9, 12.6 to 36 |
| Settling after RF arrives at -14 dBm (us) | 3.27 | 4.26 | 2.56 | 10 |
| Ic at -20 dBm, corner's storage (nA) | 7.6e-6 | 5.4e-6 | 5.1e-4 | |
| Ic at -14 dBm, 1.2 V (typical, fast_hot) or 1.6 V (slow_cold), after 4.5 us (nA) | 3.13 | 0.51 | 14.45 | |
| Ic at -20 dBm, same storage, after 1 us (nA) | 7.5e-6 | 5.4e-6 | 5.1e-4 | |
| Ic with TM high and -14 dBm (nA) | 1.6e-5 | -6.8e-7 | 5.5e-4 | 0.01 |
| Ic at 0 dBm, 0.3 to 0.4 us after RF arrives (nA) | 19.8 | 4.08 | 25.7 | |
| RF power taken at -14 dBm (nW) | 16.1 | 16.0 | 16.4 | about 100 |
| Largest hv pair at 0 dBm (V) | 2.50 | 2.00 | 3.00 | 3.3 |
| Storage current without RF, 2.5 V, 70 C (nA) | 0.87 | 0.69 | 1.19 | 2 |
| Ic without RF, 2.5 V, 70 C (nA) | 1.9e-4 | 7.4e-5 | 5.1e-4 | 0.01 |
| Storage current with TM high, no RF, 2.5 V, 70 C (nA) | 0.0014 | 0.00043 | 0.0057 | 0.2 |

At 27 C and 2.5 V the typical storage current without RF is 0.64 nA
(`signoff sim signoff/maple_wick.toml cbias_idle --corner typical --at temp=27 --out build/cbias_idle27`,
same commit). The targets behind the Ic limits are 9, 4.5 and 18 nA, and the block gives 0.89, 1.08 and
0.86 of them. The largest hv pair at 0 dBm is storage itself at every corner. The detector's gate stays
lower against every node it faces. The RF load on RFIN is the 4 fF coupling capacitor.

The -14 dBm case runs for 6 us and the -20 dBm case for 3 us. The low-storage cases run 4.5 us (-14 dBm)
and 1 us (-20 dBm) at 1.2 V for typical and fast_hot and at 1.6 V for slow_cold. The RF power is read at
5 ps steps over 50 cycles of a separate 0.1 us run, because gear's damping at 50 ps steps reads as about
100 nW taken by the coupling capacitor. The hv figure is the largest of storage and the detector's gate against
VSS, XMD's drain, nnano and nlift. The block has no sg13_lv device. The 0 dBm Ic is read 0.3 to 0.4 us after RF
arrives, while the start is still acting, so it is only a check that the core runs. The negative TM figure
at slow_cold is 0.7 fA flowing back out of the sinks.

## Lowest storage

`signoff sim study/cbias/cbias_study.toml low_storage --corner NAME --out build/low_NAME`, run per corner
at commit a081365 (schematic), holds storage at 1.3, 1.5 and 1.7 V and reads Ic at -14 dBm 8 us after RF
arrives. The lowest level tried at which Ic lies inside the corner's rows is 1.3 V at typical and fast_hot and
1.5 V at slow_cold.

| Storage (V) | typical | slow_cold | fast_hot |
|---|---|---|---|
| 1.3 | 7.61 | 2.95 | 14.57 |
| 1.5 | 7.70 | 4.46 | 14.72 |
| 1.7 | 7.77 | 4.90 | 14.86 |

Below these levels the detector still switches, but the main reference lacks headroom and settles slowly,
as the 4.5 us figures of the bench show.

## Break test

We broke the circuit once by hand at commit a081365: the first terminal of the detector's coupling
capacitor XCc moved from rfin to vss, so the detector sees no RF. `signoff sim signoff/maple_wick.toml cbias
--corner typical --out build/cbias_break` then read 7.3e-6 nA per sink at -14 dBm (8.01 nA intact), 99 us
of settling (3.27 us intact) and 7.3e-6 nA at -14 dBm and 1.2 V (3.13 nA intact), so the Ic and settling
rows fail as they should. We stopped that run after these three cases and restored the circuit.

## Open items

- -20 dBm is not detected within the bench's 3 us at any corner. In an exploratory deck that is not kept
  in the repository, detn fell by about 0.25 V/us at typical under -20 dBm, so detection there would take
  some microseconds more. More gate swing would help, but it raises the gate's stress at 0 dBm.
- The architecture asks for a reference that runs from storage below 0.75 V at slow_cold. This block needs
  1.5 V at slow_cold, and nothing drives nsink from empty storage.
- The nano bias settles a few hundred microseconds after storage rises, so cbias_idle reads from 1.8 ms.
  RF arriving before the nano bias has settled was not simulated.
- No mismatch run was made. The nano bias has K = 2, and the comparator trips at five times the
  detector's idle current, both set by matching.
- The cbias bench takes about five minutes of one core per corner on this machine, more than the three we
  aimed at. The sinks are 24 real devices.
