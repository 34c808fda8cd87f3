# cbias detector gate over 3.3 V at 0 dBm

**What failed.** With the circuit of commit 817459a the largest hv terminal pair at 0 dBm was 3.46 V at
fast_hot, against 3.3 V (`signoff sim signoff/maple_wick.toml cbias --corner typical,slow_cold,fast_hot`,
schematic; 2.87 V at typical).

**Cause.** In the first cycles of 0 dBm the detector's drain is still at storage (3.0 V at fast_hot) while
the gate's troughs swing below VSS, because the feed has not yet lifted the gate's mean. The 2.4 fF
capacitor from the gate to VSS was already in place, and a larger one would slow the detection at -14 dBm.

**Fix.** An sg13_hv_nmos cascode with its gate on the switched supply sits between detn and the detector's
drain, so that drain stays a Vgs below storage. It also removes most of the detector's DIBL.
