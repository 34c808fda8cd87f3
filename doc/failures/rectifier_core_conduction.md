# Rectifier stage conducting too little

**What failed.** The first stage sizing (main devices w=4u) delivered 52 nA at the -14 dBm per-stage point, which is about 40 times less than the 2.19 uA load current. Twelve such stages present about 12 kohm at RFIN, which no Q = 20 network can match.

**Cause.** With Va near 0.25 V and Vc near 0.25 V the main devices stay deep in weak inversion. The stage's conductance scales with W and with exp(Vc/nUt), but not with Va alone.

**Fix.** The main devices are now w=16u (four fingers) and Vc sits near 0.30 V. One stage absorbs about 1.8 uW and delivers 2.8 uA at Va = 0.28 V at 28% stage efficiency (stage bench, schematic). Wider devices add input capacitance almost in proportion, so beyond this width the product of input resistance and capacitance, which sets the network loss, barely improves.
