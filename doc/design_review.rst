Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each
finding below was worked as a concrete case. A second review of the plan later added cases R2-1 to R2-6.
"Covered by" names the bench, row or run that exercises the case. Where nothing does yet, it says so.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Compensation from DC steps leaks 0.25 to 6 uA at 2.5 V, 70 C, fast_hot with no RF.
     - Serious
     - Vc comes from a per-device RF pump against a weak clamp and is zero without RF.
     - rect_leakage (leakage bench, every stage node preset at its no-RF level and required to drift under 20 uV/us), the stage bench's no-RF point, pce_m14dbm, vstor_m20dbm.
   * - DR-2
     - Main gates follow the wrong terminal through their overlaps.
     - Serious
     - A 198 fF hold capacitor ties each gate to its reverse-high terminal, over 10x the gate coupling.
     - Stage bench (forward and reverse charge per cycle), pce_m14dbm.
   * - DR-3
     - PG hysteresis had the wrong sign.
     - Serious
     - The segment below tap_pg is shorted while PG is low, and an 18 fF capacitor from PG to tap_pg applies the step at the PG edge, before the string's 4 us time constant (doc/failures/pg_edge_storage_dip.md).
     - pg_hyst, pg_hyst_mc, and the edge count of the pgood bench (exactly one edge each way).
   * - DR-4
     - The limiter is too slow for 0 dBm on a bare pad.
     - Serious
     - A 10 pF bias-free kick onto the shunt gate and compensation capacitors across the divider legs.
     - limiter_clamp and lv_stress (limiter bench: 1.8 us of 0 dBm on storage charged to 2.7 V with PG high until the shunt settles, then 0.8 us from empty storage).
   * - DR-5
     - The limiter's idle budget broke the 70 C row.
     - Serious
     - 11 nA at 27 C typical for amplifier and shunt.
     - limiter_leak.
   * - DR-6
     - PG was not held low before bias exists.
     - Serious
     - A NAND pull-up gated by ready holds PG low without bias.
     - startup_pg_low on both ramps.
   * - DR-7
     - A cold-start lock-up at -20 dBm could not be seen from a preset.
     - Serious
     - Vc from the RF swing.
     - `make cold_start` (doc/cold_start.md): from 0 V at -20 dBm, slow_cold, storage stays at -1.0 to -1.5 mV for the 6 us run and no gate gathers compensation, so neither a start nor a lock-up is shown. On the pending list as cold_start_m20.
   * - DR-8
     - A 2.8 V limiter level left no room under 3.0 V.
     - Serious
     - The limiter regulates at 2.75 V.
     - limiter_clamp, limiter_leak.
   * - DR-9
     - The CPU budget did not fit.
     - Serious
     - Per-bench budgets, short forced-storage runs.
     - The CI wall time in the README. The RF benches take about 190 s of CPU per simulated us, more than planned.
   * - DR-10
     - Model table points far from -14 dBm missed 3 pp.
     - Serious
     - Points at -15 and -13 dBm, interpolation in ln Irect.
     - None yet. The model is not built.
   * - DR-11
     - The test-mode budget had no margin.
     - Minor
     - 0.4 nA margin, TM from its own source.
     - tm_leak.
   * - DR-12
     - vref mismatch was missing from the PG budget.
     - Minor
     - 1.2% line and minimum areas (100, 42 and 90 um2 in vref).
     - pg_rise_mc.
   * - DR-13
     - The divider's body capacitance was unmodelled.
     - Minor
     - cparasitic along the string, about 33 fF per Mohm, and edge compensation matched to it: every tap and joint has capacitors from the top and to vss in its resistive ratio, and the upper leg is graded (doc/failures/divider_edge_droop.md).
     - divider_edge_min and divider_edge_max (divider_step bench: a storage step must reach the taps at 0.75 to 1.25 of their ratio), limiter_pm (limiter_loop uses the real divider), limiter_clamp.
   * - DR-14
     - The limiter had no enable.
     - Minor
     - The amplifier is enabled by PG. A 10 kohm load on PG turns the shunt on through the PG-gated level clamp. The class AB candidate in study/limiter/ is armed from pbias instead and is not in the product yet.
     - harvest, harvest_typical. pg_load (printed row pg_load_shunt): 3.3 mA of shunt current at 2.5 V, typical, with 10 kohm on PG; on the pending list as pg_pad_load.
   * - DR-15
     - The start-up branch could run in test mode.
     - Minor
     - The branch is gated by tmb.
     - tm_leak, startup_tm_release.
   * - DR-16
     - Input capacitance exceeded 0.5 pF.
     - Minor
     - Budgeted from the drawn widths. The schematic core measures about 0.50 pF at RFIN, 0.65 pF with the pad.
     - pce_m14dbm and s11. The core target was not reset from the measured Cin, and PCE stays below 12%.
   * - DR-17
     - Gate nodes may not settle within the read window.
     - Minor
     - A weak clamp gives each gate a defined level with a time constant of a few us. The drift rule covers every gate.
     - The drift check of scripts/pce.tcl in pce_m14 and vstor_m20.
   * - R2-1
     - 0 dBm arriving with storage already at 2.2 to 2.7 V: the kick sees too little movement and storage passes 3.0 V.
     - Serious
     - Not fixed. Development runs of the limiter with a 7 V, 15 kohm source reached 3.04 V from 2.5 V and 3.18 V from 2.7 V.
     - limiter_clamp (limiter bench, charged run): 3.052 V at typical, 3.137 V at slow_cold and 2.942 V at fast_hot with the first-cut limiter. On the pending list under limiter_clamp.
   * - R2-2
     - A gate preset away from equilibrium, not the circuit, sets the PCE.
     - Serious
     - Two presets bracket the level (0.28 and 0.32 V), must agree within 0.5 points, and the lower is reported. The clamp defines the level.
     - pce_m14dbm, vstor_m20dbm (scripts/pce.tcl and its tests).
   * - R2-3
     - PG released before vref settles latches high between the thresholds.
     - Serious
     - ready is delayed by a capacitor charged by Iu, and pgood adds its own release delay. Once ready is high, a 0.6 pF capacitor holds iref's start node, so a fast storage edge cannot restart the delay.
     - pg_hold_tm and pg_hold_ramp (storage held at 1.72 V), iref_edge_start and iref_edge_ready (iref_edge bench).
   * - R2-4
     - The 0 dBm run ends before the limiter loop takes over.
     - Serious
     - Not built. The limiter bench covers 0.8 us from empty storage.
     - None yet. The long PMU run with the rectifier's 0 dBm characteristic is on the pending list.
   * - R2-5
     - The limiter rings with a storage capacitance between a bare pad and 10 uF.
     - Serious
     - limiter_loop sweeps the outside capacitance at three points per decade up to each row's value and reports the worst margin.
     - limiter_pm. The worst margin, 41.4 degrees at 220 nF and 1 uA at typical, is below 45 and the row is pending.
   * - R2-6
     - A logarithmic model table cannot follow a rectifier that drains storage.
     - Serious
     - Planned: signed-current tables from no RF to 0 dBm.
     - None yet. The model is not built.
   * - DR-18
     - The network budget left out the matching step. Qin = 13 gives a network of 57%, not 60%.
     - Serious
     - The budget uses 1/(1 + (Qin + Qm)/20), so Qin must stay below about 11.5. Main width and Vc are to come from a sweep at the real forward peak, under about 33 um for the leakage row.
     - The Vc study (doc/vc_study.md, `make vc_study`): 4 to 8 um with each corner's own Vc gives a Qin of about 12 to 14 and 15.5 to 17.9% at -14 dBm with an ideal network. pce_m14, vstor_m20 and harvest print the power reaching RFIN and the network loss beside PCE.
   * - DR-19
     - A one-stage Vc pump tops out near 0.25 V, while slow_cold at -20 dBm needs about 0.39 V from 0.12 V of swing.
     - Serious
     - Not fixed. Compensated pump devices, two stages if needed, with the pump capacitors counted in Cin.
     - The pump runs of doc/vc_study.md: the present pump settles at or below 0.20 V from 0.118 V of swing at slow_cold, against the 0.425 to 0.450 V needed. vstor_m20dbm is pending at every corner. `make comp_study` (doc/comp_study.md, commit f3d2d21): a two-stage pump whose last transfer device is bootstrapped, with 1 um devices, does no better than the first cut (0.40 V from 0.50 V at slow_cold, the 0.25 V preset held) and adds 2.3 fF per stage. A transistor-limited pump against the replica gives about 0.30 V at both fast_hot and typical, so a replica-set level also needs a current reference that no lv pump inside the stage supplies.
   * - DR-20
     - The plan put the hysteresis segment on the wrong side of tap_lim for the limiter.
     - Serious
     - The segment lies between tap_pg and tap_lim (about 3% of the string), so the limiter regulates about 3% lower while PG is low.
     - The divider as built (spice/divider.sp). No limiter run before PG rises reads the level yet.
   * - DR-21
     - No mechanism of the first cut holds 3.0 V when 0 dBm arrives on a bare pad at 2.7 V with PG high.
     - Serious
     - Not fixed in the product. The candidate of study/limiter/ (doc/limiter_candidate.md) is armed from pbias with an edge-boosted tail and a class AB output stage, and the kick is grounded once armed.
     - None in the configuration yet. `make limiter_candidate` runs limiter_step and limiter_charged on the candidate: 2.932 V on the 0 dBm case at typical, 3.066 V on the 300 uA step. The product bench now runs that case (limiter_clamp: 3.052 V at typical, 3.137 V at slow_cold) and the row is on the pending list. A cascoded candidate (study/limiter/limiter_cascode.sp) regulates at 2.752 V but peaks at 3.264 V on the 300 uA step (doc/failures/limiter_step_rest_gate.md).
   * - DR-22
     - The CPU plan did not fit: the limiter case from empty storage alone would take about 14 CPU-hours a corner on RF.
     - Serious
     - RF only for the first microseconds, the rest on a PMU run fed by the rectifier's 0 dBm characteristic.
     - None yet. The CI time is recorded in the README.
   * - DR-23
     - Switching a gate every cycle costs (Chold + Cg) Vc^2 f, and a gate coupled to RFIN adds Cin.
     - Minor
     - The auxiliary device acts only at high power.
     - The Vc study (doc/vc_study.md): every 4 fF per stage on a(k) costs about one point of PCE at 8 um, typical. The compensation's own load is not in the study.
   * - DR-24
     - RFIN's series resistance in a drawn row would go unseen by capacitance-only extraction.
     - Minor
     - RFIN on top metal, fed from the middle, with its resistance printed by the layout script.
     - None yet. The rectifier is not drawn.
   * - DR-25
     - LU.b has nothing to judge on a PMOS-only rectifier.
     - Minor
     - The rule script reports the shapes it checked and says so when there are none.
     - None yet. The rule script comes with the layout.
   * - DR-26
     - A sink on VSS cannot pull the bottom stages' gates below ground, and an unblocked sink collapses the chain.
     - Serious
     - Each sink sits behind a schottky_nbl1, anode on the hold node. The bottom stages still lose their compensation (doc/failures/stage_blocked_low_hold.md), and a pull below VSS is open (DR-44).
     - `make stage_study` (doc/stage_study.md): stage 1 ends 60 to 150 mV below the best Vc at every corner. `make settle`: the bottom four or five stages of the chain lose their compensation and their DC steps. pce_m14dbm.
   * - DR-27
     - The hv auxiliaries collapse Vc at fast_hot and -14 dBm.
     - Serious
     - The auxiliary is a diode-dropped pair of w=0.3u l=1u hv PMOS, so it needs about two thresholds of reverse swing.
     - `make stage_study`: 1.56 nA on the -10 dBm reverse peak and 0.06 nA at -14 dBm at fast_hot, against 18 nA of sink current. pce_m14dbm at fast_hot. lv_stress at 0 dBm (limiter bench).
   * - DR-28
     - fast_hot misses 0.8 V at -20 dBm even with ideal sinks.
     - Serious
     - A replica of two minimum devices in series halves the sink current for the same Vc (`make stage_study`: 16 to 23.5 nA at fast_hot against 34 to 46 nA).
     - vstor_m20dbm at fast_hot, with the sinks' power printed (vstor_m20 bench).
   * - DR-37
     - The CPU budget did not close.
     - Serious
     - The chain's rate was measured first: 418 s of CPU for 2.1 us of pce_m14 at typical, about 200 s per us. The efficiency benches run 1.5 us from a settled preset, harvest and start stop at their event.
     - The README's CPU table and the CI time recorded with each landing.
   * - DR-38
     - A measurement can print a wrong figure and pass.
     - Serious
     - pm.tcl refuses nan and inf. Each post command runs in a test on empty, garbled and missing input and must exit non-zero with a message. The lv pair, preset and window generators have known-answer tests on case netlists.
     - tests/pm_test.tcl, tests/post_test.tcl, tests/lvpairs_test.tcl, tests/generators_test.tcl.
   * - DR-39
     - A start current that stays on adds to Ic at fast_hot and at high power.
     - Minor
     - cbias's reference is released and kicked by its RF detector, and the kick device is turned off by a copy of the reference's own current once it runs (doc/cbias.md). The start of the chain from empty storage is open (DR-42).
     - The cbias rows at -14 dBm and the sink current at 0 dBm printed by the cbias bench (19.8, 4.1 and 25.7 nA at typical, slow_cold and fast_hot against 8.0, 4.8 and 15.5 nA at -14 dBm).
   * - DR-42
     - An uncompensated chain cannot start itself.
     - Serious
     - Not fixed. Even sinks running from the first cycle do not start the chain from empty storage, because every gate then needs its hold node below VSS (doc/failures/chain_start_empty.md).
     - start_m14 (start bench, every node at 0 V, -14 dBm), pending.
   * - DR-43
     - An RF-made negative rail does not pump.
     - Serious
     - No RF-made negative rail.
     - None needed. Two Schottky doublers on RFIN were also too weak for cbias's detector (doc/failures/cbias_start.md).
   * - DR-44
     - The bottom stages need a pull below VSS at -20 dBm.
     - Serious
     - Open. The chain runs of `make settle` show the bottom stages losing their steps at -14 dBm as well.
     - vstor_m20dbm at every corner, pending.
   * - DR-45
     - The blocked chain settles far slower than 3 us.
     - Serious
     - Every node's preset comes from the end of long runs per corner (`make settle`, benches/include/settled_m14.dat and settled_m20.dat, committed with their generator). The benches run 1.5 us from it and judge the drift of storage and every gate.
     - pce_m14dbm and vstor_m20dbm (drift rule of scripts/pce.tcl).
   * - DR-46
     - A passive start pump cannot both start slow_cold and leave fast_hot alone.
     - Serious
     - Not built. The start path and its switch are open with DR-42.
     - start_m14, pending.
   * - DR-47
     - A reference that spreads only two times leaves fast_hot 45 mV low.
     - Serious
     - cbias's core is a beta multiplier in moderate inversion, which spreads about three times. With the two-device replica the stage study asks for about 9, 4.5 and 18 nA at typical, slow_cold and fast_hot, and cbias gives 8.0, 4.8 and 15.5 nA per sink at -14 dBm (doc/cbias.md).
     - The cbias rows, a minimum (0.7 times) and a maximum (2 times the stage study's current) per corner (cbias bench).
   * - DR-48
     - The shunt replica's well belongs on d(k), not on a(k).
     - Minor
     - Every well of the stage, replicas included, is on d(k) (spice/rectifier.sp).
     - The stage netlist and the lv pair include, which reads every sg13_lv terminal pair of the stage.
   * - DR-49
     - A minimum replica's threshold spread moves each gate's Vc.
     - Minor
     - The replica is two minimum devices in series.
     - `make chain_mismatch` (20 fixed-seed samples of pce_m14 at typical). Not run yet.
