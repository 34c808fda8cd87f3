# cbias detector gate feed

**What failed.** The MOS detector of the second cut was first planned with its gate held at nnano through
about 12 Mohm of rhigh (40 segments of 100 um). With half of that resistor's body lumped on the gate, as the
schematics carry it, the gate swings only 0.015 V peak to peak at -14 dBm instead of 0.60 V, and the
resistor takes 32 nW of RF (`signoff sim study/cbias/cbias_study.toml gate_feed --corner typical`,
schematic, commit a081365).

A weak-inversion feed that replaced it, an sg13_hv_nmos with its gate and drain on nnano, failed in a
different way. In exploratory decks that are not kept in the repository, so these figures cannot be remade
from it, it conducted about 1e-15 S at slow_cold. Its own source junction then held the gate 25 to 80 mV
below nnano, and the operating point left it anywhere within a few hundred millivolts, because its currents
are far below the solver's current tolerance. One slow_cold run at 1.4 V of storage started with the gate
at 0.11 V against 0.44 V on nnano and never detected -14 dBm.

**Cause.** The rhigh body is about 27 aF per square, so 12 Mohm carries about 230 fF against the 6 fF
coupling capacitor. Read as a distributed line, rhigh at 2.4 GHz looks like roughly 76 kohm at 45 degrees
whatever its length, which would take some 0.5 uW at 0.35 V. The diode-connected feed has its source at
nnano, so the body effect leaves it far below threshold.

**Fix.** The feed's gate sits on nlift, a second diode stacked on the nano bias's unit diode, so the feed
carries about Ib at the same source voltage and conducts about Ib/Ut. The gate then sits at nnano at every
corner and follows it within a few microseconds, and the feed still pulls up only, which lifts the gate's
mean under RF. The same study gives the loss of the detector's gate with the feed attached: 12 nW at
l=0.5u, 40 nW at l=1u and 128 nW at l=2u (w=0.3u), so the detector uses l=1u.
