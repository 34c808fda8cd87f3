# Cascoded output mirrors and the 300 uA step

**What failed.** The output offset of the class AB candidate (doc/failures/limiter_output_offset.md) was removed
in study/limiter/limiter_cascode.sp. XM7 got a cascode (XM6C, XM7C, each in its own well), XM5 got an NMOS
cascode whose gate is on the tail, and the tail got a series switch that is off until the arm node is high. With
storage forced in the limiter_loop circuit, the shunt gate now crosses 0.40 V (1 uA) at 2.752 V and 0.62 V
(300 uA) near 2.761 V at typical (development runs). The limiter_step bench, however, peaked at 3.264 V
instead of 3.066 V, with the gate resting at 0.043 V, and limiter_leak read 7.93 nA at 70 C (schematic, typical,
`make limiter_candidate CANDIDATE_LIMITER=study/limiter/limiter_cascode.sp` at the commit that adds the file).

**Cause.** With storage held at 2.7 V, 50 mV below the level, the class AB stage now pulls the shunt gate to
0.04 V, where the first candidate left it at 0.30 V because its own level was near 2.70 V. In the first 50 ns of
the step the gate rises from 0.04 to 0.23 V, which is the Miller capacitor's share of the 0.21 V storage rise,
and the amplifier adds nothing until about 150 ns. The tail rests at about 3 nA and the edge boost lifts it by
the storage rise alone, a factor of about 100 for 0.2 V, so the output stays well below a microamp while the
shunt needs about 20 uA of gate drive to reach 0.62 V before storage passes 3.0 V. The first candidate's 3.066 V
came from its offset, not from the amplifier.

Other variants of the output stage were tried on the same step, all at typical in development runs whose
netlists were not kept:

| Variant | Peak | End of run |
|---|---|---|
| Cascode diodes with their bodies at vstor | 4.63 V | 4.25 V |
| Bodies on their own sources (limiter_cascode.sp) | 3.264 V | 3.067 V |
| Plus 1.8 times the over branch fed back into the tail | 4.05 V | 3.18 V |
| Pair 40/1 um, loads and mirrors four times wider | 3.24 V | 2.99 V |
| Same, with the tail feedback | 3.20 V | 2.88 V |

With the bodies at vstor, the two stacked diodes needed over 3 V at the boosted tail current and left XM5 in
triode. With the tail feedback the pair ran into strong inversion at tens of microamps, the two branches carried
almost the same current and the gate stopped moving.

**Fix.** None yet. To hold 3.0 V the gate needs about 20 uA within 60 ns of the error, and an amplifier gives
that only if it already carries microamps when the error appears. A bias that does not depend on the storage
level would break limiter_leak at 2.5 V. A tail that switches to microamps only within about 70 mV of the level
costs nothing where it counts, because at that level the excess charge is shunted anyway, and it is the next
variant to try. The candidate in study/limiter/limiter.sp is unchanged.
