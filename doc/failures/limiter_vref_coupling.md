# vref lifted by the limiter's own tail

**What failed.** In the first limiter_step runs of the candidate limiter's boosted amplifier (study/limiter/), storage rose from 2.7 V to 3.17 V after a 300 uA step, and the amplifier added almost nothing to the gate in the first 100 ns.

**Cause.** vref is the source of the reference's lv NMOS, a node of a few Mohm. On a storage edge the boosted tail lifts the pair's common source by about 0.4 V, and XM2's 12 um2 gate couples that onto vref, which rose from 0.426 V to 0.57 V. The pair then saw almost no error, although tap_lim followed storage.

**Fix.** A 1 pF cap_cmim on vref at the limiter's input. vref now moves by less than 15 mV on the same step, and the peak fell to 3.14 V before the tail was resized (schematic, typical, development runs of limiter_step).
