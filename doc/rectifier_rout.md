# Rectifier output resistance near the limiter's level

The limiter loop sees the rectifier as a current source with an output resistance in parallel with storage.
limiter_loop estimates that resistance as 1/(1 uA/V + ishunt/4.5 V), 820 kohm at 1 uA and 15 kohm at 300 uA.
We tried to measure it with storage forced by a bench source at 2.65, 2.75 and 2.85 V in turn, at 0 dBm and
-10 dBm through the T network, with gear at the benches' settings. The first level lasts 1.2 us, so that the
gates leave their preset, and the next two 0.4 us each. Each level is read over its last 0.2 us and compared
with the 0.2 us before it.

`make rect_rout` runs every corner and power (`tclsh study/rout/rout.tcl table` reprints the table). The
figures below come from the schematic at the commit that adds doc/rectifier_rout.md.

| Corner | Power | Current at 2.65 V | at 2.75 V | at 2.85 V | Resistance from the outer levels | Change over the last 0.2 us, each level |
|---|---|---|---|---|---|---|
| typical | 0 dBm | 45.06 uA | 44.49 uA | 44.16 uA | 222 kohm | 0.7, 2.7, 2.9% |
| typical | -10 dBm | 5.42 uA | 5.15 uA | 4.96 uA | 438 kohm | 0.1, 20.8, 21.6% |
| slow_cold | 0 dBm | 40.27 uA | 39.25 uA | 38.46 uA | 111 kohm | 1.2, 2.7, 3.0% |
| slow_cold | -10 dBm | 2.71 uA | 2.46 uA | 2.38 uA | 609 kohm | 0.8, 38.1, 40.3% |
| fast_hot | 0 dBm | 45.04 uA | 44.54 uA | 44.06 uA | 203 kohm | 0.0, 2.7, 2.8% |
| fast_hot | -10 dBm | 2.84 uA | 3.08 uA | 3.30 uA | rises with the level | 11.8, 43.4, 38.8% |

- At 0 dBm the rectifier delivers 40 to 45 uA near 2.75 V at every corner, far below the 300 uA of the
  limiter's upper row. The upper row is therefore a load the rectifier alone cannot reach at 0 dBm.
- After each step of storage the current still moves by about 3% at 0 dBm and by 20 to 43% at -10 dBm within
  the level. The gates re-settle through their weak clamps over microseconds, so the change in current
  between levels (0.5 to 1 uA at 0 dBm) is no larger than the drift within a level. The resistances in the
  table are those of 0.4 us levels, not the DC figure that sets the loop near its crossover of a few hundred
  hertz.
- A DC figure needs levels long enough for the gates to settle, which with the present compensation is over
  2 us each, or about 20 CPU-minutes a level at 0 dBm.

The loop estimate is therefore still an assumption. At about 45 uA it gives 91 kohm, within the range of the
short-level figures above.
