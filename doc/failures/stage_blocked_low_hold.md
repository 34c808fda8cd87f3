# Blocked sinks lose their hold nodes near VSS

**What failed.** In the stage study (doc/stage_study.md) the Schottky-blocked sinks held every gate of stage 6 at -14 dBm as the ideal sinks did, but not where the hold node sits near or below VSS. Stage 1 ended 60 to 150 mV below the best Vc at every corner and power (for example 0.24 / 0.25 V at typical and -14 dBm against 0.35 V), and the reference current no longer moved it (the same Vc from 12 to 30 nA). At -20 dBm stage 6 lost the level too: 0.32 to 0.33 V at typical, and 0.38 to 0.39 V at slow_cold, not settled after 2.5 us.

**Cause.** The hold node's mean is the a(k) or d(k) level less Vc. At -20 dBm that is 0.07 V above VSS for stage 6 at typical and about zero at slow_cold, and in stage 1 it is 0.1 to 0.4 V below VSS. The sink's drain then sits one Schottky drop lower, at VSS, so the sink carries less than its copy in triode, or pulls only while the RF peaks lift the hold node. With ideal sinks the same hold nodes ran 0.03 to 0.08 V below VSS at slow_cold in stage 6 at -20 dBm.

**Fix.** None in the stage. The pull below VSS planned for the bottom stages at -20 dBm must reach at least stage 6 at typical and slow_cold, and stage 1 needs it at -14 dBm as well.
