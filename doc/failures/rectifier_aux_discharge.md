# Compensation lost through the auxiliary PMOS

**What failed.** In the first single-stage runs at -14 dBm (Va = 0.28 V, 0.19 V step, typical) the gate compensation Vc decayed by about 10 mV/us from its 0.30 V preset, and the stage delivered 52 nA instead of about 2 uA.

**Cause.** The auxiliary device was an sg13_lv PMOS (w=0.5u l=0.13u). At -14 dBm the reverse peaks of V(n) - V(p) reach about 0.4 V, which is already above its threshold, so it drained about 0.6 nA from every hold capacitor on each reverse peak. That is more than the pump can return.

**Fix.** The auxiliary device is now an sg13_hv PMOS (w=0.3u l=0.45u). Its thicker oxide keeps it off at -14 dBm while it still turns on at the reverse swings of 0 dBm, where it is meant to cap Vc.
