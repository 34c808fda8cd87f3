# Class AB limiter candidate

The product still carries the first-cut limiter (spice/limiter.sp), which enables its few-nA amplifier from
PG and cannot hold 3.0 V when 0 dBm arrives on a bare pad with storage already at 2.7 V (DR-21). A
replacement is under design in study/limiter/limiter.sp, with the same ports. It moves into spice/ once its
loop has a measured phase margin and it has run at every corner.

## Design

- The loop is armed by a node that one Iu from pbias charges onto 0.1 pF, about 20 us after the reference
  starts. PG is no longer read, so the pg port is left unconnected inside the block.
- Before the arm, the 7 pF kick and a 3 pF Miller capacitor couple the first edge from empty storage onto the
  shunt gate, and a bleed path drains it. Once armed, the kick's lower plate is grounded and only the Miller
  capacitor stays.
- The tail's gate follows its reference through about 1 us of RC filtering, so a storage edge boosts the tail
  and the pair steers that current by the sign of the error. The output stage mirrors both branch currents onto
  the gate (class AB), so the gate is driven by their difference and nothing flows at rest.
- A 1 pF capacitor holds vref at the limiter's input against the boosted tail (doc/failures/limiter_vref_coupling.md).

## Results

Figures from the schematic at typical, with study/limiter/limiter.sp copied over spice/limiter.sp (commit
2734ac8 on the merged limiter-ab line, or `make limiter_candidate`).

| Bench | Case | Candidate | First cut |
|---|---|---|---|
| limiter_charged | 0 dBm on a bare pad, storage at 2.7 V, PG high, 2.5 us | 2.932 V peak, 2.890 V at the end, lv pairs 1.074 V | 3.18 V in development runs with a 7 V, 15 kohm source (design review R2-1) |
| limiter | 0 dBm from empty storage, 3 us | 0.886 V peak, lv pairs 0.865 V | 0.949 V |
| limiter_step | PMU alone, 300 uA in 10 ns at 2.7 V | 3.066 V peak | 3.145 V |
| limiter_leak | 2.5 V, 27 C | 6.24 nA | 5.43 nA |
| limiter_leak | 2.5 V, 70 C, fast_hot | 16.1 nA | 13.0 nA |
| tm_leak | 2.5 V, 70 C, fast_hot | 0.568 nA (commit e25eb56) | 0.437 nA |

With the amplifier inputs swapped, limiter_step moved from 3.028 to 1.44 V (the shunt latches on), while
limiter_charged moved only from 2.932 to 2.959 V, because the Miller coupling does most of the clamping in the
first microseconds. The step bench is therefore the sharper check of the loop.

## Open

- limiter_loop finds no operating point with the candidate, so it has no phase margin
  (doc/failures/limiter_loop_operating_point.md).
- The 300 uA step passes 3.0 V (doc/failures/limiter_step_overshoot.md).
- The output mirrors' offset puts the 1 uA regulation point near 2.70 V (doc/failures/limiter_output_offset.md).
- study/limiter/limiter_cascode.sp cascodes the output mirrors and gates the tail from the arm node. Its level is
  2.752 V at 1 uA, but the gate then rests at 0.04 V at 2.7 V and the 300 uA step peaks at 3.264 V
  (doc/failures/limiter_step_rest_gate.md). With every node preset, its loop gives 33.0 deg at 300 uA with 10 uF
  outside (doc/failures/limiter_loop_operating_point.md).
- The arm node falls only through leakage, so after a brown-out the shunt gate can be left without a pull-down.
- Nothing has been run at fast_hot or slow_cold except limiter_leak and tm_leak at fast_hot.
