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

With the first-cut limiter the charged case settles at 3.051 V with 40.1 uA in the shunt at typical, so
limiter_clamp now fails, as DR-21 expected (schematic, limiter bench, typical, branch limiter-clamp).
