# Output mirrors that hold the shunt on

**What failed.** Two variants of the candidate limiter's class AB output stage (study/limiter/) failed the limiter_step bench. With 0.45 um mirrors and a shunt replica that added 1/800 of the shunt current to the tail, the shunt drew 2.4 mA with storage held at 2.7 V, below the level. With a 4 um pull-up path and a short pull-down, storage reached 5.5 V on the 300 uA step.

**Cause.** In the first, XM7's drain sits near vstor while its diode XM6 sits one Vgs below, and a 0.45 um device carries much more at the larger drain voltage. The gate rested high, the replica raised the tail, and the loop latched with the shunt on. In the second, the 1 um by 4 um load diode needed about 2 V of gate voltage at the boosted tail current, which left XM2 with 0.26 V across it, so the pair no longer steered and both branches carried the tail.

**Fix.** Every load and mirror of the amplifier is 1 um long, and the shunt replica is removed. The offset that remains puts the 1 uA regulation point near 2.70 V instead of 2.75 V (tap_lim 8 mV below vref in a development run of the limiter_loop circuit), which a cascode on XM7 would remove.
