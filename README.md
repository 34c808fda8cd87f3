# maple-wick

maple-wick is a 2.4 GHz RF energy-harvesting front end on IHP SG13G2 for batteryless smart-building sensors. A 12-stage Dickson rectifier of sg13_lv PMOS with adaptive threshold compensation turns RF power from a 50 ohm antenna into charge on the storage pad. Each main gate's compensation is set by a minimum replica of the main device carrying a sink current that cbias mirrors from one reference while RF is present. A small power-management section on the storage node reports power-good, has a shunt limiter meant to hold the storage node below 3.0 V (limiter_clamp, still missed at 0 dBm) and lets a tester isolate the rectifier. The front end has no clocked logic and no trim.

```
 antenna  50 ohm   T network (off chip)              chip
   Vs ---/\/\/---+--L1--+--L2--+----- RFIN --+--> rectifier -----------+-- VSTOR (pad, storage)
                        C1                    |    12 stages, a replica  |
                        |                     |    and a sink per gate   +--> limiter (shunt NMOS to VSS)
                       VSS                    |     ^ nsink              |
                                              +--> cbias: RF detector,   +--> divider --tap_pg--> pgood --> PG
                                                   reference             |            --tap_lim--> limiter
           iref --pbias--> vref --vref--> pgood, limiter                 +--> testmode load switch --> VOUT (load)
           TM --> testmode --tmi/tmb--> iref, vref, divider, pgood, limiter, load switch;  TM --> cbias
```

## Results

Every figure below comes from the schematic (no layout is drawn yet) with the kit's models. Rows marked CI come
from the `.ci/run` of revision 6335769 from a fresh clone (`signoff run signoff/maple_wick.toml`, all three
corners). The PMU rows that no change of this revision touches still quote the `.ci/run` of revision a5e7d9d.
Rows that are not met stand in signoff/pending with their reasons.

| Row | Figure | Limit | typical | slow_cold | fast_hot | Bench, run |
|---|---|---|---|---|---|---|
| pce_m14dbm | PCE at -14 dBm | at least 12% | missed, not settled: storage still rises 23.8 mV/us (8.5% in the last 0.5 us) | missed, not settled: storage still rises 28.8 mV/us (9.3% in the last 0.5 us) | missed, not settled: storage still rises 42.8 mV/us (10.9% in the last 0.5 us) | pce_m14, CI |
| (printed) | power at RFIN / network loss / sinks, -14 dBm, last window | | 18.8 / 16.4 / 0.07 uW | 18.2 / 13.7 / 0.05 uW | 23.1 / 15.4 / 0.29 uW | pce_m14, CI |
| vstor_m20dbm | storage at -20 dBm | at least 0.8 V | missed, not settled: 0.336 V, s12 drifts -4.1 mV/us | missed, not settled: 0.471 V | missed, not settled: 0.139 V | vstor_m20, CI |
| rect_leakage | reverse current, 2.5 V, 70 C, every node settled | at most 30 nA | 1.17 nA | 1.20 nA | 3.86 nA | leakage, CI |
| start_m14 | highest storage within 2 us from every node at 0 V, -14 dBm | at least 1.0 V | 0.218 V | 0.010 V | 0.936 V | start, CI |
| cbias Ic rows | sink current per sink at -14 dBm, storage at the corner's level | 6.3 to 18 / 3.15 to 9 / 12.6 to 36 nA | 8.01 nA | 4.85 nA | 15.54 nA | cbias, CI |
| cbias_settle | RF arriving to Ic within 10% | at most 10 us | 3.27 us | 4.26 us | 2.56 us | cbias, CI |
| cbias_norf_storage | cbias's storage current without RF, 2.5 V, 70 C | at most 2 nA | 0.87 nA | 0.69 nA | 1.19 nA | cbias_idle, CI |
| harvest_typical, harvest | PG/storage at the end | at least 0.9 | 0 (from 1.767 V, storage 1.768 V at 4 us, 7.8% on VOUT) | 0 (from 1.777 V, storage 1.793 V at 4 us) | 0 (from 1.737 V, storage 1.762 V at 4 us) | harvest, CI |
| limiter_clamp | highest storage, 0 dBm on 2.7 V with PG high, then from empty storage | at most 3.0 V | 3.046 V | 3.135 V | 2.937 V | limiter, CI |
| lv_stress | largest sg13_lv terminal pair, same runs | at most 1.5 V | 1.200 V | 1.352 V | 1.078 V | limiter, CI |
| quiescent | current at 2.5 V, 27 C | at most 300 nA | 132.5 nA | | | quiescent, CI |
| tm_leak | test-mode current, 2.5 V, 70 C | at most 2 nA | 0.093 nA | 0.024 nA | 0.445 nA | tm_leak, CI |
| limiter_leak | limiter current, 2.5 V, 70 C | at most 20 nA | 7.3 nA | 6.1 nA | 13.0 nA | limiter_leak, a5e7d9d |
| limiter_pm | worst phase margin | at least 45 deg | 41.6 deg (1 uA, 10 uF) | 39.5 deg (1 uA, 10 uF) | 44.9 deg (300 uA, 10 uF) | limiter_loop, a5e7d9d |
| pg_rise | PG rising threshold | 1.65 to 1.95 V | 1.788 V | 1.802 V | 1.752 V | pgood, a5e7d9d |
| pg_hyst | PG hysteresis | at least 0.1 V | 0.176 V | 0.187 V | 0.164 V | pgood, a5e7d9d |
| pg_rise_mc | 20 mismatch samples | 1.65 to 1.95 V | 1.751 to 1.814 V | 1.766 to 1.829 V | 1.715 to 1.779 V | pgood, a5e7d9d |
| pg_hyst_mc | 20 mismatch samples | at least 0.1 V | 0.175 V | 0.185 V | 0.162 V | pgood, a5e7d9d |
| startup_pg_low | highest PG below 1.65 V | at most 0.3 V | 0.8 mV | 0.9 mV | 1.5 mV | startup, a5e7d9d |
| startup_pg_high | PG/storage after the ramps | at least 0.9 | 1.0 | 1.0 | 1.0 | startup, a5e7d9d |
| startup_tm_release | PG/storage after TM falls | at least 0.9 | 1.0 | 1.0 | 1.0 | tm_release, a5e7d9d |
| pg_hold_tm, pg_hold_ramp | PG held at 1.72 V | at most 0.3 V | 1.0 uV | 0.5 uV | 1.4 uV | pg_hold, a5e7d9d |
| divider_edge_min | lowest tap share of a storage step | at least 0.75 | 0.838 | 0.849 | 0.822 | divider_step, a5e7d9d |
| divider_edge_max | highest tap share of a storage step | at most 1.25 | 0.978 | 0.954 | 0.995 | divider_step, a5e7d9d |
| iref_edge_start | iref start node during fast storage edges | at most 0.3 V | 0.122 V | 0.123 V | 0.120 V | iref_edge, a5e7d9d |
| iref_edge_ready | ready/storage during the same edges | at least 0.95 | 0.996 | 0.996 | 0.997 | iref_edge, a5e7d9d |
| pg_load_shunt (stretch) | limiter shunt below 2.55 V, 10 kohm on PG | at most 10 uA | 3.3 mA | 2.9 uA | 8.8 mA | pg_load, a5e7d9d |

pce_m14dbm and vstor_m20dbm are missed at every corner. The efficiency benches print no PCE, because the
committed preset comes from a single 8 us round of `make settle` in which cbias started from estimated nodes,
and storage is still rising at the end of the 1.5 us run (doc/chain_settle.md). The percentages in brackets
are the last window's load power over the available power, printed for the record and not a figure of the
row. The longer runs with an ideal sink
current ended at 10.6, 11.0 and 12.3% and still falling, because the bottom four or five stages lose their
compensation and their DC steps (doc/chain_settle.md, pending bottom_stage_pull). At -20 dBm cbias's detector
does not fire, the sinks stay off and storage stays near 0.14 to 0.47 V. The start row fails because every
gate of an empty chain needs its hold node below VSS (doc/failures/chain_start_empty.md). The model is not
built, so model_pce has no figure. The quiescent figure is the whole chip's current from storage at 2.5 V with
no RF and VOUT unloaded, the rectifier's reverse current and cbias's nano bias included.

pg_rise, pg_hyst, pg_rise_mc and pg_hyst_mc are read on the pgood bench's 0.7 V/ms storage sweep (1.4 to
2.1 V in 1 ms and back), so the comparator's delay is included.

The pgood block carries a 50 pF reservoir on storage, so that PG's own 5 pF edge does not pull a bare storage
pad below the falling threshold (doc/failures/pg_edge_storage_dip.md). The TM pull-down is a long sg13_hv NMOS
rather than the plan's rhigh resistor (doc/failures/pgood_mismatch_timestep.md). Once ready is high, iref switches
a 0.6 pF capacitor onto its start node, so that a fast storage edge cannot lift it and restart the PG release
delay (doc/failures/iref_start_edge.md).

The pg_load_shunt row is printed only. With 10 kohm from PG to VSS the limiter's PG-gated level clamp turns the
shunt on well below its level (doc/failures/pg_pad_load.md).

The single-stage study of the present rectifier is doc/stage_study.md (doc/rectifier_stage.md is the first
cut's), the long chain runs behind the presets are in doc/chain_settle.md, cbias is described in doc/cbias.md,
and the design review table is doc/design_review.rst.


## Use

Run the whole chip at -14 dBm at the typical corner from 5 mV below the PG threshold until PG is high
(at most a 4 us RF run, about 20 minutes of one core):

    make chip

Run pce_m14 and vstor_m20 for 8 us a round at every corner from their committed presets, write the node values
at the end into benches/include/settled_m14.dat and settled_m20.dat, and regenerate the bench includes from them
(up to three rounds a power, about 40 minutes a round on three cores; results in doc/chain_settle.md):

    make settle

Run pce_m14 at typical over 20 fixed-seed mismatch samples, each 4 us from the settled preset (about 4
CPU-hours; results in doc/chain_mismatch.md):

    make chain_mismatch

Run the compensation study (one stage with Vc forced, over width, Vc, corner and power, about 25 minutes on
two cores; results in doc/vc_study.md):

    make vc_study

Run the first cut of the replica-set compensation on one stage at every corner and power, its return
against an ideal pump, the bootstrapped pump and a device-limited pump (about 8 minutes on two cores; results
in doc/comp_study.md):

    make comp_study

Run one rectifier stage alone as stage 1 and stage 6 of the chain at -14 and -20 dBm and every corner, first
with ideal sinks and then with the product's Schottky-blocked sinks over a few reference currents, with a
two-device replica, three auxiliaries and two main widths as study variants (about 39 minutes on two cores;
results in doc/stage_study.md):

    make stage_study

Run the class AB limiter candidate of study/limiter/ in a copy of the project on its own benches
(doc/limiter_candidate.md), the benches' integration settings on pce_m14 against finer and fixed steps and
trap (doc/step_check.md, about 2.5 CPU-hours), and the rectifier's current against forced storage at 0 and
-10 dBm (doc/rectifier_rout.md, about 1.5 CPU-hours):

    make limiter_candidate
    make step_check
    make rect_rout

Run the shortest bench of every power-management block and the rectifier's leakage at five crossings of
process, passives, temperature and storage level, and the follow-up runs of the cases that miss there
(about 15 minutes on two cores; results in doc/crossings.md):

    make crossings

Run the limiter's 0 dBm start from empty storage at typical: the rectifier's 0 dBm current with storage forced
at eight levels, then the PMU from empty storage fed by that characteristic for 2.5 ms (about 14 CPU-minutes,
7 on two cores; results in doc/limiter_long_run.md):

    make limiter_long_run

Run the tests (the Tcl measurement tests, then `signoff run` on every configuration in signoff/):

    make test

`.ci/run` installs what is missing, calls `make test` and prints the user and system time of the whole run.
The `.ci/run` of revision 011114b, from a fresh clone with an empty HOME and a copy of the shared folder beside it,
took 4933 s (82 minutes) on 8 cores, ended SIGNOFF OPEN (29 of 37 spec items passed, every failure on the
pending list) and used 596.6 CPU-minutes by its own CPU line. That is three times the 200 CPU-minutes that CI
may use, so a 2-core machine would need about five hours. The same decks ran in 43 minutes and 304 CPU-minutes
on the host of the `.ci/run` of 6335769; on the host of 011114b every bench ran about twice as long, which is
why the limiter bench, like pce_m14, vstor_m20 and harvest, may run for 100 minutes. The chain runs at about
200 CPU-s per simulated microsecond (418 s for 2.1 us of pce_m14 at typical, one run alone, on the earlier
host). The minutes below are each bench's longest run in the CI of 011114b, from the creation of its log to
the log's last write, with eight runs sharing eight cores, so they are close to CPU time.

| Bench | Runs | Minutes, longest run | Why |
|---|---|---|---|
| harvest | 3 | about 73 | 4 us of the chip, PG never rose, so no run stopped early |
| limiter | 3 | about 57 | 2.6 us of the chip at 0 dBm |
| start | 3 | about 22 | 2 us of the rectifier and cbias from empty storage |
| pce_m14, vstor_m20 | 6 | about 16 | 1.5 us of the rectifier and cbias |
| cbias | 3 | about 10 | RF cases of cbias alone with 24 sinks |
| pgood and the other PMU benches, leakage, cbias_idle | about 100 | under 2 each | no RF |

The harvest and limiter benches are the ones to shorten. harvest ends at its event once the chain holds its
level, and the limiter's cases move to the power-management run fed by the rectifier's characteristic.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every simulation |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | device models |
| tclsh 8.6 | measurement scripts, generators and tests |
| GNU make | the commands above |
| `signoff` | the project's sign-off |

Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands in signoff/pending. Because the front end has no clocked logic, the specification's logic items (the Icarus reset test, the OpenROAD flow and the logic fault) do not apply.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the pmu and maple_wick levels that connect them |
| benches/ | ngspice decks, one per bench of the configuration; benches/include holds the T network, the settled node values and the generators of the presets, windows and lv pairs with their output |
| scripts/ | Tcl measurements run after a deck (PCE with the drift rule, S11, lv stress, PG thresholds, phase margin) |
| tests/ | tests of the measurements; tests/cases holds their inputs |
| study/ | design studies outside the sign-off, each with its own Tcl driver (study/vc/: the forced-Vc study, study/comp/: the replica-set compensation, study/limiter/: the class AB limiter candidate, study/step/: the step check, study/rout/: the rectifier's current against forced storage, study/limlong/: the limiter's long run, study/stage/: the single-stage study, study/cbias/: the cbias core and detector, study/mismatch/: the chain's mismatch run), and study/crossings/ holds a configuration for the crossings of the specification's ranges, run by make |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table and one note per design failure |
