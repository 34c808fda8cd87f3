# Auxiliary conducting at -10 dBm

**What failed.** At fast_hot and an estimated -10 dBm (RFIN 0.60 V, storage 2.75 V, stage 6 with 30 nA sinks) the shunt auxiliary of the present size (drop and auxiliary both w=0.3u l=0.45u) peaked at 10.0 nA on the reverse peaks, a third of the sink current. It must stay under a tenth through -10 dBm.

**Cause.** a(k) swings 0.52 V at that power, so V(a) - V(dp) on the reverse peak exceeds the two hv thresholds of the drop and the auxiliary at 70 C.

**Fix.** Both devices at l=1u (w=0.3u) gave 1.56 nA (shunt) and 0.34 nA (series) at -10 dBm and under 0.1 nA at -14 dBm, with Vc unchanged within 3 mV. A second drop device of the old size gave 19 nA peaks and is not used. Whether the longer auxiliary still caps Vc toward 0 dBm has not been run.
