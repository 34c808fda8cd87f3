# Limiter long run at 0 dBm from empty storage

At 0 dBm on a bare pad storage exists within a microsecond, but the reference, the PG release delay and the
limiter's loop take hundreds of microseconds, and running all of that on the transistor rectifier would cost
about 14 CPU-hours a corner. We split the case in two (study/limlong/limlong.tcl, `make limiter_long_run`):

- The rectifier alone at 0 dBm, through the T network with the RFIN pad, with storage forced by a voltage
  source at eight levels from 0 to 3.0 V. Each level is its own 0.4 us run with the chain preset at that level
  (vc0 = 0.25 V, va0 = 0.45 V), gear at reltol 1e-4 and a 20 ps ceiling as in the RF benches. The mean current
  into the forcing source over the last 0.1 us window is the level's table entry.
- The whole PMU (spice/pmu.sp with the real blocks) from empty storage, fed by a behavioral current source in
  the testbench that interpolates the table against v(vstor). Storage carries the 0.5 pF pad, the chip's
  30 fF storage bus and a stand-in for the last stage's storage capacitor (cap_cmim 11.5 um square and its
  3 fF wire). PG carries 5 pF, VOUT 1 Mohm and the pad, and TM is held low through 1 kohm. The run lasts 2.5 ms
  at a 20 ns ceiling, with pmu_solver.inc.

Every figure below comes from the schematic at typical, driver study/limlong/limlong.tcl at commit 478c95c
(the blocks as at a5e7d9d). The PMU run takes about 2.3 CPU-minutes and the eight levels about 14.

## Characteristic

Mean current into storage in consecutive 0.1 us windows (uA):

| Storage | 0 to 0.1 us | 0.1 to 0.2 us | 0.2 to 0.3 us | 0.3 to 0.4 us | Last change |
|---|---|---|---|---|---|
| 0 V | 55.98 | 56.11 | 56.27 | 56.36 | 0.2% |
| 0.5 V | 54.18 | 54.23 | 54.36 | 54.44 | 0.1% |
| 1.0 V | 52.52 | 52.48 | 52.57 | 52.62 | 0.1% |
| 1.5 V | 50.83 | 50.71 | 50.75 | 50.76 | 0.0% |
| 2.0 V | 49.24 | 48.93 | 48.93 | 48.88 | 0.1% |
| 2.5 V | 47.63 | 47.24 | 47.11 | 47.01 | 0.2% |
| 2.75 V | 46.82 | 46.35 | 46.21 | 46.07 | 0.3% |
| 3.0 V | 46.02 | 45.49 | 45.29 | 45.07 | 0.5% |

At 0 dBm the rectifier is close to a current source, about 56 uA falling to 45 uA over the range (an output
resistance near 270 kohm). The upper levels still fall by 0.1 to 0.2 uA per window, so their entries are
slightly high, which errs towards a higher storage level.

## PMU run

| Figure | Value |
|---|---|
| highest storage over the run | 3.369 V |
| storage reaches 0.5 V | 0.46 us |
| iref core starts (nbias at 80% of its final value) | 16.5 us, storage 0.651 V |
| ready rises (1.0 V) | 260.8 us |
| PG rises (1.0 V) | 363.1 us, storage 3.227 V |
| storage at the end (last 20 us) | 2.865 V |
| shunt current, 2.46 to 2.48 ms and 2.48 to 2.5 ms | 42.31, 42.32 uA |
| shunt gate, tap_lim and vref at the end | 0.528, 0.444, 0.426 V |
| largest sg13_lv terminal pair (vref's devices) | 0.624 V, vref's drain node against VSS |

| Time | Storage | Shunt gate | Shunt current | PG |
|---|---|---|---|---|
| 5 us | 0.648 V | 0.623 V | 53.2 uA | 0 |
| 100 us | 0.683 V | 0.601 V | 53.0 uA | 0 |
| 200 us | 0.800 V | 0.584 V | 52.3 uA | 0 |
| 260 us | 1.249 V | 0.567 V | 48.7 uA | 0 |
| 280 us | 2.795 V | 0.520 V | 32.8 uA | 0 |
| 300 us | 3.369 V | 0.512 V | 36.9 uA | 0 |
| 400 us | 3.344 V | 0.511 V | 35.6 uA | high |
| 1 ms | 3.142 V | 0.521 V | 40.6 uA | high |
| 2.5 ms | 2.864 V | 0.528 V | 42.3 uA | high |

The run shows three things:

- The first edge lifts the shunt gate through the 10 pF kick to 0.62 V, and the shunt then holds storage near
  0.65 V for about 250 us. The gate's only pull-down while PG is low is XMPS, whose gate is storage itself, so
  at 0.65 V it barely conducts and the kick's charge leaks away slowly. The core runs from 16.5 us, but ready
  rises only once storage has crept above 1 V.
- Storage then rises to 3.369 V in about 40 us and stays there until PG rises. While PG is low only the level
  clamp acts, and with about 37 uA in the shunt the gate sits at 0.51 V and the four-step stack 2.86 V above
  it. limiter_clamp's case from empty storage therefore fails at typical (doc/failures/limiter_level_clamp_current.md).
- Once PG is high the loop pulls storage down at only 0.34 V/ms at first and 0.12 V/ms at the end. The few-nA
  amplifier must move the kick capacitor's charge as storage falls, as in doc/failures/limiter_kick_slew.md.
  The shunt current changes by 0.03% between the last two windows, but storage is still 0.11 V above the level
  at 2.5 ms, so regulation has not settled.

## Breaks

Each break is a copy of spice/limiter.sp written by the driver (`-break swap` or `-break kick`), whose first
line says that it is a deliberate break. Same corner, driver and commit as above.

| Figure | As drawn | Amplifier inputs swapped | Kick to VSS |
|---|---|---|---|
| highest storage | 3.369 V | 4.327 V, at the end and still rising | 3.369 V, within 5 us |
| iref core starts | 16.5 us, 0.651 V | 16.5 us, 0.652 V | 1.6 us, 1.331 V |
| ready rises | 260.8 us | 261.7 us | 82.4 us |
| PG rises | 363.1 us | 364.1 us | 196.6 us |
| storage at the end | 2.865 V | 4.322 V | 2.744 V |
| shunt current, last two windows | 42.31, 42.32 uA | 30.91, 30.81 uA | 43.01, 43.01 uA |
| largest sg13_lv pair | 0.624 V | 0.624 V | 0.867 V |

- Swapping the amplifier's inputs leaves everything before PG unchanged and then drives storage upwards once
  PG is high. The RF bench on charged storage moved by only 0.5 mV under the same break
  (doc/failures/limiter_bench_unregulated.md), so this run is the first that shows the amplifier's sign.
- Without the kick, storage goes straight to the level clamp's 3.369 V, the reference starts at 1.6 us and the
  loop settles at 2.744 V within about 150 us of PG. The kick is therefore what holds storage at 0.65 V for
  250 us and what slows the loop to milliseconds, while the peak is set by the level clamp either way.

## Other corners

The same driver at commit 33eb75b, whose decks are those of 478c95c, gives the figures below (schematic).

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| rectifier current at 0, 1.5 and 3.0 V (last window) | 56.36, 50.76, 45.07 uA | 49.75, 45.55, 40.52 uA | 56.31, 47.44, 42.78 uA |
| largest change between the last two windows | 0.5% (3.0 V) | 0.8% (3.0 V) | 2.2% (2.5 and 2.75 V), rising |
| storage during the kick hold (5 us) | 0.648 V | 0.730 V | none, 1.622 V and rising |
| iref core starts | 16.5 us, 0.651 V | 17.2 us, 0.733 V | 1.5 us, 1.331 V |
| ready rises | 260.8 us | 281.1 us | 29.2 us |
| PG rises | 363.1 us, 3.227 V | 474.2 us, 3.712 V | 79.3 us, 2.568 V |
| highest storage | 3.369 V | 3.873 V | 2.697 V |
| storage at 2.5 ms | 2.865 V | 3.303 V | 2.697 V |
| shunt current, last two windows | 42.31, 42.32 uA | 35.12, 35.15 uA | 40.63, 40.63 uA |
| largest sg13_lv pair (vref) | 0.624 V | 0.694 V | 0.789 V |

At slow_cold the level clamp holds storage at 3.873 V, 0.5 V higher than at typical, and the hold near the
kick's 0.73 V lasts about as long as at typical. PG rises at 3.71 V there, and storage is still 0.55 V above
the level at the end of the run.

At fast_hot the gate pull-down drains the kick's charge at once, so there is no hold. The level clamp holds
storage near 2.65 V before PG, below 3.0 V. PG's own edge pulls storage to 2.568 V as PG rises, and the loop regulates at 2.697 V from about 100 us, with the
shunt flat at 40.63 uA to the end. The fast_hot table has not settled, though: from 1.5 V up every level's
current still rises by 1 to 2.2% per window. The gates' compensation moving away from the 0.25 V preset is
the likely cause, which was not checked because the gates were not saved. Its upper entries are therefore low by at least a few percent, and the fast_hot figures are
the least trustworthy of the three.

## What the run does not cover

- The characteristic is a DC table, so the rectifier's own dynamics are missing: the chain's stage
  capacitors, the gates' compensation settling over microseconds, and the first edge, which the limiter bench
  covers on RF for its first 0.8 us. The stand-in capacitance on storage is the last stage's capacitor only.
- The table ends at 3.0 V and holds 45.07 uA above it, which overstates the current there by about 1 uA at
  3.37 V and lets the swapped run climb without bound.
- lv_stress covers only vref's sg13_lv devices. The rectifier's pairs at 3.37 V of storage are not in this run.
- The fast_hot levels need a preset nearer their own compensation, or longer runs, before the table is used.
- No run as drawn reaches settled regulation within 2.5 ms at typical and slow_cold, so the regulated level
  and the loop's final shunt current are not shown there.
