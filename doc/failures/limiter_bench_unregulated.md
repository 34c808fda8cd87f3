# Limiter bench passing without regulation

**What failed.** The limiter bench ran 3 us of 0 dBm from empty storage. Storage peaked near 0.95 V at typical,
PG never rose and the error amplifier was never enabled, so limiter_clamp passed without the limiter ever
clamping. The case named in DR-21, 0 dBm arriving on a bare pad with storage already at 2.7 V and PG high, was
only run in development decks.

**Cause.** The CPU budget allows a few microseconds of 0 dBm on the chip, and from empty storage that is far too
short to reach the PG threshold, let alone regulation (DR-22).

**Fix.** The bench now runs the charged case first, from a preset of the PMU's settled state at 2.7 V (reference
running, ready high, PG release delay past, PG high), for 1.8 us, and prints the shunt current over its last two
150 ns windows to show that the shunt has settled. It then resets to empty storage and runs the first 0.8 us of
the start as before. vstor_max_v and lv_stress_v are the worst over both runs, and scripts/lvstress.tcl reads the
two runs as separate blocks. The iref start node and ready are printed for both runs, so a preset that does not
hold shows up as ready falling or start rising.

With the first-cut limiter the bench gives the figures below (schematic, limiter bench at commit c75e7e0,
`signoff sim` per corner). The charged case sets both rows at every corner, and the worst lv pair is storage
against the last stage's shunt gate (xdut.xrect.x12.gs).

| Corner | Charged peak | Shunt, last two windows | Empty peak (0.8 us) | lv_stress_v |
|---|---|---|---|---|
| typical | 3.052 V | 40.08, 40.08 uA | 0.742 V | 1.075 V |
| fast_hot | 2.942 V | 40.14, 40.15 uA | 0.901 V | 0.973 V |
| slow_cold | 3.137 V | 33.93, 33.93 uA | 0.575 V | 1.161 V |

Ready stayed at 2.6999 V or above and the start node below 0.05 V in every charged run, while in the empty
runs ready stayed below 0.14 V. The shunt current is flat over the windows because the kick's charge holds the
gate. The first cut's few-nA amplifier moves the gate by about 0.05 V/us, so it takes no part in the first
microseconds. Swapping its inputs moved the typical charged peak only from 3.0516 to 3.0521 V, while tying the
kick capacitor's lower plate to VSS instead of the gate moved it to 3.700 V with the shunt still rising (1.44 uA
then 2.71 uA over the two windows). Both breaks were development runs of the same deck at typical.
