# Crossings of the power-management blocks

The three sign-off corners pair slow MOS with cold, low storage and wcs passives, and fast MOS with hot, high
storage and bcs passives. The specification's ranges (storage 0 to 3.0 V, 0 to 70 C) also allow the other
pairings, so we ran the shortest bench of every power-management block, and the rectifier's leakage bench
without RF, once at five crossings of process, passives, temperature and storage level. `make crossings` runs
them through study/crossings/crossings.toml, which lists the same cells, spice settings and decks as
signoff/maple_wick.toml and keeps the conditions of the locked rows. CI does not run it.

Every figure below comes from the schematic with the kit's models. The sign-off's benches and the study benches
limiter_leak_hold and quiescent_hold ran at commit ef57861, and the study bench limiter_settle at commit
8df7867. No file under spice/, benches/ or scripts/ differs from commit 9ab2f0f in either run.

## Crossings

| Crossing | MOS | Resistors, capacitors | Temperature | Storage ({vdd}) | Reason |
|---|---|---|---|---|---|
| slow_hot | ss | wcs | 70 C | 2.0 V | slow devices at the hot end of the reference and the thresholds, with the least headroom |
| fast_cold | ff | bcs | 0 C | 3.0 V | fast devices at the cold end of vref's threshold difference, with storage at the top of its range |
| fast_hot_low | ff | bcs | 70 C | 2.0 V | the leakiest devices with the least storage for start-up and PG |
| slow_bcs_cold | ss | bcs | 0 C | 2.0 V | the most bias current (low rhigh) in the slowest devices, so the least headroom for mirrors and start-up |
| fast_wcs_hot | ff | wcs | 70 C | 3.0 V | the least bias current against the leakiest devices, with storage at the top of its range |

The conditions follow the rows, as in the sign-off:

- rect_leakage, limiter_leak and tm_leak keep their 2.5 V and 70 C, so a crossing changes only process and
  passives there. At those rows fast_cold and fast_hot_low are the fast_hot corner and give its figures.
- quiescent runs at 2.5 V and the crossing's own temperature. The specification states its 300 nA at typical
  and 27 C only, so these figures are held to that limit for information.
- startup and tm_release run at the crossing's storage level (2.0 or 3.0 V) in place of 2.5 V.
- limiter_loop runs at 1 and 300 uA of shunt current, with and without 10 uF outside.
- pgood runs without its mismatch samples.

## Results

| Row | Limit | slow_hot | fast_cold | fast_hot_low | slow_bcs_cold | fast_wcs_hot | Bench |
|---|---|---|---|---|---|---|---|
| rect_leakage | at most 30 nA | 0.126 | 9.09 | 9.09 | 0.125 | 9.09 | leakage |
| quiescent (information) | at most 300 nA | 128.0 | 155.5 | 229.3 | 155.4 | no figure (162.5 at 6 ms, still falling) | quiescent |
| limiter_leak | at most 20 nA | 6.09 | 13.0 | 13.0 | 8.80 | **no figure (31.9 at 6 ms, still falling)** | limiter_leak |
| limiter_pm | at least 45 deg | **42.4** | **no figure at 1 uA**, 46.7 | **44.9** | **41.4** | **44.3** | limiter_loop |
| pg_rise | 1.65 to 1.95 V | 1.793 | 1.751 | 1.752 | 1.810 | 1.732 | pgood |
| pg_hyst | at least 0.1 V | 0.179 | 0.168 | 0.164 | 0.174 | 0.174 | pgood |
| startup_pg_low | at most 0.3 V | 0.8 mV | 0.8 mV | 1.7 mV | 0.9 mV | 1.3 mV | startup |
| startup_pg_high | at least 0.9 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 | startup |
| (printed) | storage where the iref core starts, 10 us ramp | 1.08 V | 1.08 V | 1.02 V | 1.16 V | 1.00 V | startup |
| startup_tm_release | at least 0.9 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 | tm_release |
| tm_leak | at most 2 nA | 0.023 | 0.439 | 0.439 | 0.023 | 0.439 | tm_leak |
| pg_hold_tm | at most 0.3 V | 0.7 uV | 1.3 uV | 1.4 uV | 0.5 uV | **1.72 V** | pg_hold |
| pg_hold_ramp | at most 0.3 V | 0.7 uV | 1.3 uV | 1.4 uV | 0.5 uV | **1.72 V** | pg_hold |
| divider_edge_min | at least 0.75 | 0.851 | 0.822 | 0.822 | 0.822 | 0.851 | divider_step |
| divider_edge_max | at most 1.25 | 0.967 | 0.991 | 0.995 | 0.991 | 0.967 | divider_step |
| iref_edge_start | at most 0.3 V | 0.122 | 0.121 | 0.120 | 0.121 | 0.122 | iref_edge |
| iref_edge_ready | at least 0.95 | 0.995 | 0.997 | 0.997 | 0.996 | 0.996 | iref_edge |

Misses are in bold. The startup figures are the worse of the 10 us and 10 ms ramps. Each limiter_pm cell is the
worst of the four cases below.

| limiter_loop case | slow_hot | fast_cold | fast_hot_low | slow_bcs_cold | fast_wcs_hot |
|---|---|---|---|---|---|
| 1 uA, bare pad | 90.1 | no operating point | 90.2 | 89.9 | 90.1 |
| 300 uA, bare pad | 89.9 | 89.6 | 90.0 | 89.6 | 89.9 |
| 1 uA, 10 uF | **42.4** | no operating point | 46.7 | **41.4** | **44.3** |
| 300 uA, 10 uF | 51.4 | 46.7 | **44.9** | 46.4 | 51.7 |

Every other row holds at every crossing, and the start-up rows hold with storage at 2.0 and 3.0 V as well.

## Misses

**pg_hold at fast_wcs_hot.** PG rises with storage held at 1.72 V, after TM falls and after the 10 us ramp
alike (1.72 V against 0.3 V). The rising threshold there is 1.732 V on the pgood ramp, the lowest of any corner
or crossing, and the wcs passives lower it by 20 mV from fast_hot (1.752 V). The same bench with storage held
at 1.69, 1.70 and 1.71 V keeps PG at 1.3 uV (`make crossings`, pg_hold at fast_wcs_hot, commit ef57861), so the
threshold held at DC lies between 1.71 and 1.72 V. The comparator works, and pg_rise still holds with 60 mV to
spare. The miss is the bench's fixed 1.72 V, which the deck's own comment places between the thresholds at
every corner (rising 1.76 to 1.82 V). Over the crossings the rising threshold spans 1.732 to 1.810 V, wider
than the 1.752 to 1.802 V of the sign-off corners, and the passives move it through the core current (20 mV
from bcs to wcs at ff and 70 C). The falling threshold reaches at most 1.636 V (slow_bcs_cold), so a held level
near 1.67 V would lie about 35 mV from both thresholds everywhere we ran.

**limiter_leak and quiescent at fast_wcs_hot.** Neither bench gives a figure, because the current still moves
at 6 ms. The limiter reads 36.0 nA and then 31.9 nA over the last two 0.1 ms windows (13%, against the bench's
5%), and the chip 166.6 and then 162.5 nA (2.5%, against 2%). The same decks held at 2.5 V for 10 ms longer
(limiter_leak_hold and quiescent_hold) read 9.71 nA and 140.2 nA, settled, so the limiter meets its 20 nA once
its shunt gate has come down. The ramp from 1.6 to 2.5 V over 4 ms (0.225 V/ms) is the mechanism of
doc/failures/limiter_kick_slew.md. The 10 pF kick lifts the shunt gate and, once PG is high, only the amplifier
pulls it down. At this crossing the weakest bias current (wcs rhigh) meets the leakiest shunt device (ff at 70
C), so the same excess on the gate draws the most current and drains slowest. The amplifier's pull-down current
there has not been measured. The held figures at the other crossings are 5.15, 12.9, 12.9 and 8.79 nA (limiter)
and 127.1, 155.2, 229.0 and 155.4 nA (chip) for slow_hot, fast_cold, fast_hot_low and slow_bcs_cold.

**limiter_pm.** The phase margin with 10 uF outside stays below 45 deg at four crossings, with the worst at
slow_bcs_cold (41.4 deg at 1 uA). This is the miss of the sign-off corners (39.5 deg at slow_cold) and no
worse. At fast_cold both 1 uA runs stop before any loop gain is taken. The operating point fails through gmin
and source stepping, and the transient operating point ends with storage at 0.508 V, which the bench refuses.
The circuit does regulate there. limiter_settle starts the same circuit from empty storage with PG held low for
10 ms and then high, and storage settles at 2.69 V at fast_cold (below). The miss is therefore the loop bench's
start, which reaches a state where the kick holds the shunt gate, as in
doc/failures/limiter_loop_operating_point.md.

## Limiter start from empty storage

limiter_settle is the limiter_loop circuit with the Norton source of its 1 uA case (4.5 uA behind 818 kohm)
ramped up from zero over 100 us, testmode in place of the forced tmi and tmb, VOUT unloaded, and PG held low
for 1 ms or 10 ms and then high for 2 ms. It runs with and without pgood's 50 pF storage reservoir, at the
crossings and at the sign-off corners. An earlier form forced tmb at 2.75 V, which overdrives the shunt's
series switch at low storage, and loaded VOUT with 1 Mohm. Its figures are not used.

| Corner | Storage after 1 ms, PG low | Limiter current then | Storage after 10 ms, PG low | Storage regulated, PG high |
|---|---|---|---|---|
| typical | **0.631 V** | 3.67 uA | 2.839 V | 2.779 V |
| slow_cold | 1.818 V (**1.488 V** with 50 pF) | 2.09 uA | **3.055 V** | 2.949 V |
| fast_hot | 2.369 V | 1.43 uA | 2.369 V | 2.646 V |
| slow_hot | 2.892 V (2.861 V with 50 pF) | 0.84 uA | 2.893 V | 2.814 V |
| fast_cold | **0.524 V** | 3.81 uA | 2.722 V | 2.688 V |
| fast_hot_low | 2.369 V | 1.43 uA | 2.369 V | 2.646 V |
| slow_bcs_cold | **3.038 V** | 0.63 uA | **3.038 V** | 2.833 V |
| fast_wcs_hot | 2.374 V | 1.48 uA | 2.374 V | 2.564 V |

The regulated column is read after the 10 ms start. The 50 pF reservoir changes the figures by less than 5 mV
except where the table shows it. These cases have no locked row. Bold marks storage above the specification's
3.0 V, or storage still below PG's rising threshold after 1 ms.

- At typical and fast_cold the kick holds storage near 0.5 to 0.6 V for more than 1 ms, while the shunt sinks
  most of the source's current. The kick lifts the shunt gate to 77 to 87% of storage, and with PG low the
  gate's pull-down (XMPS, gated by storage) does not conduct below an hv threshold. Storage escapes within
  10 ms at every corner, with the reservoir too. This is the hold that limiter_long_run lists at 0 dBm, here at a
  current near the -14 dBm level. It could delay PG by milliseconds, and no sign-off bench starts the chip from
  empty storage with RF at -14 dBm.
- With PG low, the four-step level clamp holds storage at 3.055 V at slow_cold and 3.038 V at slow_bcs_cold,
  above 3.0 V with only 0.63 to 0.66 uA through the limiter. At the hot fast corners it holds 2.37 V, below the
  regulated level, with 1.4 to 1.5 uA in the limiter. As the plan warns, a bias-free stack cannot serve both
  ends. The limiter bench does not see the slow case, because its 0 dBm run from empty storage lasts 3 us, and
  a stronger source than this one would lift storage further.
- With PG high, the loop regulates between 2.56 and 2.95 V at every corner and crossing.

## Not run

- The RF benches pce_m14, vstor_m20, harvest, limiter and stage did not run at the crossings, because of their
  CPU cost (the longest run of harvest, pce_m14, vstor_m20 and limiter took 26 to 66 minutes in CI, and the
  12-stage chain costs about 190 s of CPU per simulated microsecond). Their rows (pce_m14dbm, vstor_m20dbm,
  harvest, limiter_clamp, lv_stress) and the stage figures stay unchecked at the crossings.
- pg_load did not run. Its row is a stretch row, printed only, that misses at every sign-off corner already
  (pg_pad_load in signoff/pending).
- The pgood mismatch samples (pg_rise_mc, pg_hyst_mc) did not run at the crossings.
- Each bench ran at one storage level per crossing. The leakage rows did not run at 3.0 V.