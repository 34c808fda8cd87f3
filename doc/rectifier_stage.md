# Rectifier stage alone

One stage (`rectifier_stage` in spice/rectifier.sp) was proven alone before twelve were assembled, with `make stage`
(benches/stage.sp, schematic). d(k-1) is held at 1.0 V and d(k) one step above it by ideal sources, RFIN is driven
directly, and the figures are read over the last 1200 RF cycles of a 3 us run from a gate preset. Charges are those of
the main devices' channels per RF cycle. Forward means the device's p terminal above its n terminal.

| Point | RF amplitude | Step | Gate preset |
|---|---|---|---|
| -14 dBm | 0.28 V | 0.16 V | 0.30 V |
| -20 dBm | 0.14 V | 0.067 V | 0.20 V |
| no RF | 0 | 0.208 V (2.5 V over 12 stages) | 0 |

The no-RF point runs at the corner's own temperature (27 C, 0 C and 70 C). The leakage bench covers 70 C at every corner.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| -14 dBm: current into d(k) | 2796 nA | 305 nA | 5543 nA |
| -14 dBm: RF power taken | 1810 nW | 338 nW | 4512 nW |
| -14 dBm: Vc shunt / series at the end | 0.294 / 0.299 V | 0.298 / 0.301 V | 0.247 / 0.250 V |
| -14 dBm: shunt forward / reverse charge | 1.381 / 0.216 fC | 0.136 / 0.009 fC | 3.447 / 1.137 fC |
| -14 dBm: series forward / reverse charge | 1.339 / 0.173 fC | 0.134 / 0.006 fC | 3.244 / 0.934 fC |
| -20 dBm: current into d(k) | 42.2 nA | 1.33 nA | 388 nA |
| -20 dBm: shunt forward / reverse charge | 0.0283 / 0.0105 fC | 0.00079 / 0.00025 fC | 0.350 / 0.188 fC |
| no RF: current into d(k) | -0.185 nA | -0.002 nA | -9.56 nA |
| no RF: Vc shunt / series | 0.06 / -0.02 mV | 0.003 / 0.002 mV | 3.2 / -2.2 mV |

What the runs show:
- At -14 dBm and typical the stage works as intended. Forward charge is six to eight times the reverse charge, and the stage converts 0.45 uW of DC (2.8 uA over 0.16 V) from 1.8 uW of RF, about 25%.
- Without RF the compensation falls to zero, so the chain's leakage stays at the uncompensated device's level (DR-1).
- At slow_cold the same preset leaves the devices nine times weaker. At fast_hot the reverse charge rises to a third of the forward charge. The compensation level does not follow the corner, which is the open point of doc/failures/rectifier_vc_equilibrium.md.
- At -20 dBm the pump gives only about 0.2 V, and the stage delivers 42 nA at typical. This is why vstor_m20dbm is unmet.
