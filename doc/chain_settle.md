# Chain runs toward the settled preset

The efficiency benches start every node from the end of long runs of the same bench at each corner
(`make settle`, benches/include/settle.tcl). Runs A and B were made before cbias worked, with a study stand-in
for it: an ideal current per corner into a diode-connected copy of the sink, so that every sink carried
exactly that current from the first cycle. The stand-in was never committed as the product. Run C has the
product's cbias (the second cut, doc/cbias.md), whose nodes started from an estimate, and its end is the
committed preset (benches/include/settled_m14.dat and settled_m20.dat). The figures below are from the
schematic, pce_m14 or vstor_m20 with the run length raised, into 1 Mohm, the network of
benches/include/tnetwork.sp and a 0.05 pF RFIN pad.

## Runs

| Run | Stage | Sink current (typical / slow_cold / fast_hot) | Length | Storage at the end (typical / slow_cold / fast_hot) | Storage drift |
|---|---|---|---|---|---|
| A | one-device replica, auxiliaries l=0.45u (commit d2bba79) | 8 / 5 / 20 nA | 8 us from an estimate | 2.261 / 2.266 / 2.267 V | -13.6 / -13.2 / -0.9 mV/us |
| B | two-device replica, auxiliaries l=1u (commit a6f62e4) | 9 / 4.5 / 18 nA | 8 us from the end of A | 2.049 / 2.092 / 2.206 V | -13.5 / -6.1 mV/us, r2 -2.1 mV/us at fast_hot |
| C, -14 dBm | as B, cbias second cut (commit 71632a4 with the end of B) | cbias, 8.0 / 4.8 / 15.5 nA in its own bench | 8 us from the end of B | 1.862 / 1.925 / 2.084 V | +5.5 / +18.5 / +31.3 mV/us |
| C, -20 dBm | as C | cbias, not detected at -20 dBm | 8 us from an estimate at 0.9 V | 0.369 / 0.497 / 0.169 V | -7.6 / -7.7 mV/us, s12 -5.1 mV/us at fast_hot |

Storage of 2.049 V on 1 Mohm is 10.6% of the 39.7 uW available, 2.206 V is 12.3%. In run C storage fell
while cbias started from its estimated nodes (it needs 2.6 to 4.3 us) and was rising again at the end, at
8.7 / 9.3 / 10.9%, so the committed -14 dBm preset is not settled. At -20 dBm cbias's detector does not fire,
the sinks stay off and the chain runs uncompensated. A 2.1 us run at typical
from the first estimate read 14.4% with the bottom gates still falling, which is why the long runs exist.
At the end of run B at typical, 36.0 uW entered the network, 20.4 uW reached RFIN and the sinks took 0.11 uW.

## What the runs show

- The upper stages hold their compensation within a few mV of the stage study's best values: 0.344 to
  0.357 V at typical, 0.450 to 0.461 V at slow_cold and 0.221 to 0.234 V at fast_hot.
- The bottom stages lose it. At typical the gates of stages 1 to 5 sat at 0.16 to 0.30 V and were still
  falling, and the DC levels had collapsed: d(1) 5 mV, d(4) 0.157 V and d(5) 0.334 V with storage at
  2.04 V, against about 0.17 V a stage. The bottom four stages then add almost nothing, and storage falls
  as more of the chain loses its steps.
- At slow_cold the bottom four stages are affected, at fast_hot only the bottom two.
- This is the failure of doc/failures/stage_blocked_low_hold.md seen in the chain: a hold node that needs
  to sit below VSS gets no sink current behind its Schottky. The pull below VSS of DR-44 is needed at
  -14 dBm as well.

## Leakage and the RF gating

With no RF and storage held at 2.5 V and 70 C the rectifier draws 1.17, 1.22 and 3.86 nA at typical,
slow_cold and fast_hot after 10 ms (leakage bench at commit a89efca with cbias's first cut, which is off
without RF as the second is). Forcing nsink to 0.6 V in a copy of the bench, so that every sink runs without
RF, raised the typical figure to 11357 nA: the replicas then hold every gate at its compensated level with
2.5 V of DC across the chain, the failure that the RF gating of cbias exists to prevent.
