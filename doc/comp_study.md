# Compensation study

This is a first cut of a gate compensation whose level follows the corner. Each main gate of an 8 um stage
has a replica return, a diode-connected sg13_lv PMOS of the main device's length at the kit's minimum width
(0.15 um, 1/53 of the main device), from n to the hold node. A pump pulls the hold node down, and Vc settles
where the replica carries the pump's current. The main device's reverse leakage is then a fixed multiple of
the pump current, which is the quantity the Vc study (doc/vc_study.md) finds nearly constant at the best Vc.
Without RF the pump stops and the replica returns Vc to zero (DR-1).

A second pump with bootstrapped transfer devices, and two runs that ask what the replica needs from a pump,
follow the first cut. The product rectifier is unchanged. Every figure here comes from the schematic with
the kit's models.

## Circuit

`comp_stage` (study/comp/comp_stage.sp) is `rectifier_stage` at 8 um (two 4 um fingers) with Cc and the hold
capacitors scaled as in the Vc study. The l = 10 um clamps and the one-stage pumps are removed. Each gate
has its own pump, a two-stage ladder driven by the swing across its main device.

| Device | Shunt gate | Series gate | Size | Role |
|---|---|---|---|---|
| replica | XRs | XRr | 0.15/0.13 um | return from n, gate and drain on the hold node |
| pump capacitor 1 | XP1s (dp to x1s) | XP1r (a to x1r) | 3.8 fF | drive |
| clamp 1 | XC1s | XC1r | 0.15/0.13 um | top of x1 at n, gate on the hold node |
| transfer 1 | XT1s | XT1r | 0.15/0.13 um | y1 to the bottom of x1, gate on x2 |
| pump capacitor 2 | XP2s | XP2r | 3.8 fF | x1 to x2 |
| reservoir | XY1s | XY1r | 7.3 fF | y1 to n |
| clamp 2 | XC2s | XC2r | 0.15/0.13 um | top of x2 at y1, gate on the hold node |
| transfer 2 | XT2s | XT2r | 0.15/0.13 um | hold node to the bottom of x2, diode-connected |

`ideal_pump.sp` holds the same stage with each pump replaced by an ideal 10 nA source into its hold node. It
tests the replica return alone and may not be used in the product.

## Bench

`tclsh study/comp/comp.tcl` builds one deck per corner and power. d(k-1) and d(k) are held at the per-stage
conditions of the Vc study (2.19 V and 0.90 V of storage over twelve stages, the stage in the middle of the
chain). RFIN is a sine at the Vc study's 8 um operating amplitude for that corner and power. Both gates start
from a preset of 0.25 V and then of 0.50 V, and each run lasts 2 us, integrated with `method=trap` at 20 ps
(doc/failures/rf_step_gear_damping.md). The run is read in windows of 0.1 us (240 RF cycles).

| Column | Meaning |
|---|---|
| Vc | mean of the last window, shunt / series |
| error | the gate further from the best Vc, minus the best Vc |
| drift | change of the mean Vc over the last 0.5 us |
| settled | end of the last window more than 10 mV from the final Vc, "no" while the drift exceeds 5 mV/us |
| Iout | current into d(k) in the last window |
| stage % | Iout times the step over the RF power taken |
| Cin | quadrature RFIN current over w Va |

Iout is taken at the study's RFIN amplitude, not at the load current, so the stage efficiency is only
comparable with the Vc study where Vc is near the best. The no-RF row forces 2.5 V over twelve stages
(0.208 V across the stage) at the corner's temperature, from Vc = 0, for 1 us. A chain of stages carries the
same current through every stage, so the stage's current is compared with the whole 30 nA row.

## Results

Both tables and the no-RF row come from `make comp_study` at commit 662f2ab, which reproduced the first
runs of cf29143 and 7d4459c to the last printed digit. The checks below were run with `-variant` on copies
of the stage, with the driver of commit cf29143 for the first cut and of 7d4459c for the ideal pump.

The first cut does not pump. From a 0.25 V preset its gates fall or stay, and from 0.50 V they decay toward
the replica's level at every corner.

| Corner | Power | best Vc V | preset V | Vc shunt / series V | error mV | drift mV/us | settled us | Va a(k) V | Iout nA | stage % | Cin fF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | -14 dBm | 0.350 | 0.25 | 0.235 / 0.236 | -115 | -6.2 | no | 0.228 | 143 | 26.6 | 21.0 |
| typical | -14 dBm | 0.350 | 0.50 | 0.275 / 0.273 | -77 | -20.7 | no | 0.228 | 362 | 26.7 | 21.0 |
| typical | -20 dBm | 0.325 | 0.25 | 0.236 / 0.236 | -89 | -6.1 | no | 0.140 | 87 | 16.7 | 21.1 |
| typical | -20 dBm | 0.325 | 0.50 | 0.275 / 0.274 | -51 | -20.5 | no | 0.140 | 226 | 17.0 | 21.2 |
| fast_hot | -14 dBm | 0.225 | 0.25 | 0.111 / 0.098 | -127 | -24.7 | no | 0.247 | 167 | 23.5 | 19.8 |
| fast_hot | -14 dBm | 0.225 | 0.50 | 0.113 / 0.100 | -125 | -26.0 | no | 0.247 | 174 | 23.6 | 19.8 |
| fast_hot | -20 dBm | 0.225 | 0.25 | 0.113 / 0.109 | -116 | -22.3 | no | 0.140 | 69 | 13.1 | 19.9 |
| fast_hot | -20 dBm | 0.225 | 0.50 | 0.115 / 0.111 | -114 | -23.5 | no | 0.140 | 72 | 13.2 | 19.9 |
| slow_cold | -14 dBm | 0.450 | 0.25 | 0.249 / 0.251 | -201 | -0.1 | held | 0.219 | 7 | 13.6 | 22.1 |
| slow_cold | -14 dBm | 0.450 | 0.50 | 0.405 / 0.404 | -46 | -16.8 | no | 0.219 | 643 | 28.6 | 22.2 |
| slow_cold | -20 dBm | 0.425 | 0.25 | 0.249 / 0.250 | -176 | -0.1 | held | 0.135 | 4 | 8.8 | 22.2 |
| slow_cold | -20 dBm | 0.425 | 0.50 | 0.405 / 0.404 | -21 | -16.8 | no | 0.134 | 435 | 18.9 | 22.4 |

"held" means the gate did not move from its preset, so the table's settling figure means nothing there.

| Corner | no RF: Vc shunt / series mV | reverse current through the stage nA |
|---|---|---|
| typical | 0.02 / 0.00 | 0.09 |
| fast_hot | 0.77 / -0.39 | 5.17 |
| slow_cold | 0.00 / 0.00 | 0.00 |

With an ideal 10 nA per gate the replica sets a defined level that moves with the corner in the right
direction.

| Corner | Power | best Vc V | preset V | Vc shunt / series V | error mV | drift mV/us | settled us | Va a(k) V | Iout nA | stage % | Cin fF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | -14 dBm | 0.350 | 0.25 | 0.329 / 0.327 | -23 | +9.2 | no | 0.230 | 1157 | 24.7 | 19.9 |
| typical | -14 dBm | 0.350 | 0.50 | 0.331 / 0.329 | -21 | -1.2 | 0.5 | 0.230 | 1198 | 24.6 | 19.9 |
| typical | -20 dBm | 0.325 | 0.25 | 0.329 / 0.328 | +4 | +9.1 | no | 0.141 | 769 | 16.0 | 20.1 |
| typical | -20 dBm | 0.325 | 0.50 | 0.331 / 0.330 | +6 | -1.2 | 0.5 | 0.141 | 799 | 15.9 | 20.1 |
| fast_hot | -14 dBm | 0.225 | 0.25 | 0.165 / 0.166 | -60 | -2.8 | 0.7 | 0.250 | 623 | 25.1 | 18.7 |
| fast_hot | -14 dBm | 0.225 | 0.50 | 0.165 / 0.166 | -60 | -3.4 | 0.8 | 0.250 | 624 | 25.1 | 18.7 |
| fast_hot | -20 dBm | 0.225 | 0.25 | 0.176 / 0.175 | -50 | -1.5 | 0.6 | 0.141 | 286 | 13.8 | 18.9 |
| fast_hot | -20 dBm | 0.225 | 0.50 | 0.176 / 0.175 | -50 | -1.9 | 0.6 | 0.141 | 286 | 13.8 | 18.9 |
| slow_cold | -14 dBm | 0.450 | 0.25 | 0.405 / 0.407 | -45 | +74.2 | no | 0.221 | 719 | 29.2 | 20.9 |
| slow_cold | -14 dBm | 0.450 | 0.50 | 0.457 / 0.455 | +7 | -0.6 | 0.4 | 0.220 | 1768 | 23.5 | 21.1 |
| slow_cold | -20 dBm | 0.425 | 0.25 | 0.406 / 0.406 | -19 | +74.2 | no | 0.136 | 477 | 19.1 | 21.1 |
| slow_cold | -20 dBm | 0.425 | 0.50 | 0.457 / 0.456 | +32 | -0.6 | 0.4 | 0.135 | 1318 | 16.1 | 21.3 |

The ideal source does not stop without RF, so that variant's no-RF row only shows the sensitivity: about
80 to 87 mV of Vc at fast_hot gives 32 nA through the stage, above the whole 30 nA row. The real pump must
deliver nothing without RF.

The ideal source's current was then set per corner in copies of ideal_pump.sp (`pump=25n` at fast_hot,
`pump=5n` at slow_cold, `-variant` with the driver of commit cd361eb).

| Corner | Pump nA | Power | preset V | Vc shunt / series V | error mV | drift mV/us | settled us | stage % |
|---|---|---|---|---|---|---|---|---|
| fast_hot | 25 | -14 dBm | 0.25 | 0.209 / 0.208 | -17 | -0.0 | 0.2 | 23.5 |
| fast_hot | 25 | -14 dBm | 0.50 | 0.209 / 0.208 | -17 | -0.0 | 0.3 | 23.5 |
| fast_hot | 25 | -20 dBm | 0.25 | 0.214 / 0.212 | -13 | -0.0 | 0.2 | 13.0 |
| fast_hot | 25 | -20 dBm | 0.50 | 0.214 / 0.212 | -13 | -0.0 | 0.3 | 13.0 |
| slow_cold | 5 | -14 dBm | 0.25 | 0.329 / 0.331 | -121 | +40.8 | no | 29.4 |
| slow_cold | 5 | -14 dBm | 0.50 | 0.438 / 0.436 | -14 | -3.9 | 0.7 | 26.2 |
| slow_cold | 5 | -20 dBm | 0.25 | 0.330 / 0.331 | -95 | +40.8 | no | 18.8 |
| slow_cold | 5 | -20 dBm | 0.50 | 0.438 / 0.437 | +13 | -3.9 | 0.7 | 17.5 |

What the runs show:
- The replica tracks the corner. With a fixed 10 nA, Vc is 0.33 V at typical and 0.46 V at slow_cold, inside
  the windows, and the same at -14 and -20 dBm within 2 mV. At fast_hot it lands 50 to 60 mV low (0.165 to
  0.176 V against 0.225 V), so the replica-to-main ratio is not constant there. With 25 nA at fast_hot Vc is
  0.208 to 0.214 V, inside the window, and with 5 nA at slow_cold it is 0.437 V from above. The pump must
  therefore deliver about 5 to 10 nA at slow_cold and typical and about 25 nA at fast_hot. Whether a ladder of
  lv devices rises that much with the corner is open.
- 10 nA on the 99 fF hold capacitor moves Vc at about 0.1 V/us. Presets within 0.1 V settle in 0.4 to 0.8 us,
  and the 0.25 V preset at slow_cold is still 45 mV short after 2 us. Settling within 1 us from any preset
  needs about 20 nA during the approach, which must not move the level.
- The replica and pump devices add little to a(k). Cin per stage is 19.9 fF (typical, ideal pump, no pump
  capacitors) and 21.0 fF with the first cut's pump, about 1 fF per stage, against a 54 fF pump capacitor per
  gate in the present stage.
- Without RF the first cut leaves Vc under 1 mV and the stage carries 5.2 nA at fast_hot, 70 C, well inside
  the 30 nA row.
- The first cut's pump delivers far less than the replica draws at every corner, so Vc ends 50 to 200 mV
  below the best (doc/failures/comp_pump_strength.md).

## Bootstrapped pump

`boot_stage.sp` keeps the first cut's two-stage ladder and replica and changes two things. The last transfer
device of each pump takes its gate from a bootstrap node g2, which a 3.8 fF capacitor ties to x2 and a
minimum device holds one swing below it, so that device no longer conducts with only its forward drop. Every
pump device is 1 um wide instead of 0.15 um, so its strength at the preset Vc is well above the replica's.

| Device | Shunt gate | Series gate | Size | Role |
|---|---|---|---|---|
| replica | XRs | XRr | 0.15/0.13 um | return from n, as in comp_stage |
| pump capacitor 1 | XP1s (dp to x1s) | XP1r (a to x1r) | 3.8 fF | drive |
| clamp 1 | XC1s | XC1r | 1/0.13 um | top of x1 at n, gate on the hold node |
| transfer 1 | XT1s | XT1r | 1/0.13 um | y1 to the bottom of x1, gate on x2 |
| pump capacitor 2 | XP2s | XP2r | 3.8 fF | x1 to x2 |
| reservoir | XY1s | XY1r | 7.3 fF | y1 to n |
| clamp 2 | XC2s | XC2r | 1/0.13 um | top of x2 at y1, gate on the hold node |
| transfer 2 | XT2s | XT2r | 1/0.13 um | hold node to the bottom of x2, gate on g2 |
| bootstrap capacitor | XG2s | XG2r | 3.8 fF | g2 follows x2 |
| bootstrap clamp | XB2s | XB2r | 0.15/0.13 um | top of g2 at the hold node |

The stage has 16 transistors, against 14 in the first cut and 10 in the product stage. The table comes from
`make comp_study` at commit f3d2d21, which reproduced both tables above to the last printed digit.

| Corner | Power | best Vc V | preset V | Vc shunt / series V | error mV | drift mV/us | settled us | Va a(k) V | Iout nA | stage % | Cin fF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | -14 dBm | 0.350 | 0.25 | 0.232 / 0.221 | -129 | -5.7 | no | 0.224 | 92 | 23.2 | 23.3 |
| typical | -14 dBm | 0.350 | 0.50 | 0.276 / 0.255 | -95 | -20.6 | no | 0.224 | 242 | 21.5 | 23.4 |
| typical | -20 dBm | 0.325 | 0.25 | 0.223 / 0.219 | -106 | -7.3 | no | 0.137 | 51 | 14.9 | 23.5 |
| typical | -20 dBm | 0.325 | 0.50 | 0.266 / 0.242 | -83 | -21.6 | no | 0.137 | 118 | 13.2 | 23.6 |
| fast_hot | -14 dBm | 0.225 | 0.25 | 0.158 / 0.088 | -137 | -15.3 | no | 0.242 | 186 | 15.8 | 22.1 |
| fast_hot | -14 dBm | 0.225 | 0.50 | 0.126 / 0.083 | -142 | -21.4 | no | 0.242 | 128 | 5.1 | 22.3 |
| fast_hot | -20 dBm | 0.225 | 0.25 | 0.112 / 0.086 | -139 | -20.7 | no | 0.137 | 45 | 9.8 | 22.2 |
| fast_hot | -20 dBm | 0.225 | 0.50 | 0.104 / 0.085 | -140 | -22.8 | no | 0.137 | 39 | 2.0 | 22.5 |
| slow_cold | -14 dBm | 0.450 | 0.25 | 0.249 / 0.251 | -201 | -0.2 | held | 0.215 | 6 | 11.5 | 24.6 |
| slow_cold | -14 dBm | 0.450 | 0.50 | 0.399 / 0.397 | -53 | -17.3 | no | 0.215 | 453 | 26.5 | 24.7 |
| slow_cold | -20 dBm | 0.425 | 0.25 | 0.249 / 0.250 | -176 | -0.2 | held | 0.132 | 4 | 7.8 | 24.8 |
| slow_cold | -20 dBm | 0.425 | 0.50 | 0.397 / 0.397 | -28 | -17.0 | no | 0.132 | 317 | 17.9 | 24.9 |

| Corner | no RF: Vc shunt / series mV | current into d(k) nA |
|---|---|---|
| typical | 0.02 / -0.00 | -0.09 |
| fast_hot | 0.91 / -0.38 | -5.15 |
| slow_cold | 0.00 / 0.00 | -0.00 |

The bootstrapped pump does no better than the first cut. Vc again ends 50 to 200 mV below the best value, no
run settles, the 0.25 V preset is held at slow_cold, and Cin rises by 2.3 fF per stage at typical (23.3
against 21.0 fF), about half a point of PCE. Without RF Vc stays under 1 mV and the stage carries 5.2 nA at
fast_hot. The reasons are in doc/failures/comp_pump_bootstrap.md.

## What sets the level

Two further runs ask what kind of pump current the replica can turn into a level that follows the corner.

`replica_iv.tcl` gives the replica's DC current against Vc, with a(k) at 1.0 V and its well 0.09 V above
(`make comp_study`, commit f3d2d21).

| Vc V | typical nA | fast_hot nA | slow_cold nA |
|---|---|---|---|
| 0.200 | 0.14 | 12.1 | 0.0011 |
| 0.225 | 0.29 | 22.5 | 0.0026 |
| 0.300 | 2.71 | 131 | 0.032 |
| 0.325 | 5.69 | 222 | 0.076 |
| 0.350 | 11.9 | 361 | 0.18 |
| 0.425 | 98.9 | 1180 | 2.29 |
| 0.450 | 186 | 1620 | 5.38 |

At each corner's best Vc the replica carries 22.5 nA (fast_hot, 0.225 V), 5.7 to 11.9 nA (typical) and 2.3
to 5.4 nA (slow_cold), a spread of about ten. At one Vc the same device spreads by about four thousand
(0.30 V). The pump current must therefore rise about ten times from slow_cold to fast_hot while every lv
transistor current rises thousands of times.

`device_pump.sp` replaces the ideal 10 nA source by an sg13_lv PMOS of the replica's size, saturated into a
deep node, with its gate held 0.33 V below the hold node by an ideal source. It stands for a pump whose
current is set by a transistor, and like ideal_pump.sp it may not be used in the product (`make
comp_study`, commit f3d2d21).

| Corner | Power | preset V | Vc shunt / series V | error mV | drift mV/us | settled us | stage % |
|---|---|---|---|---|---|---|---|
| typical | -14 dBm | 0.25 | 0.281 / 0.291 | -69 | +10.2 | no | 27.2 |
| typical | -14 dBm | 0.50 | 0.297 / 0.301 | -53 | -8.0 | no | 26.6 |
| typical | -20 dBm | 0.25 | 0.287 / 0.291 | -38 | +10.6 | no | 17.2 |
| typical | -20 dBm | 0.50 | 0.300 / 0.302 | -25 | -7.3 | no | 16.9 |
| fast_hot | -14 dBm | 0.25 | 0.290 / 0.297 | +72 | +0.0 | 0.1 | 16.3 |
| fast_hot | -14 dBm | 0.50 | 0.290 / 0.297 | +72 | +0.0 | 0.1 | 16.3 |
| fast_hot | -20 dBm | 0.25 | 0.295 / 0.297 | +72 | +0.0 | 0.1 | 8.6 |
| fast_hot | -20 dBm | 0.50 | 0.295 / 0.297 | +72 | +0.0 | 0.1 | 8.6 |
| slow_cold | -14 dBm | 0.25 | 0.249 / 0.252 | -201 | +0.4 | held | 14.4 |
| slow_cold | -14 dBm | 0.50 | 0.405 / 0.404 | -46 | -16.7 | no | 29.2 |
| slow_cold | -20 dBm | 0.25 | 0.250 / 0.251 | -175 | +0.4 | held | 9.1 |
| slow_cold | -20 dBm | 0.50 | 0.405 / 0.404 | -21 | -16.7 | no | 19.1 |

At fast_hot Vc settles at 0.290 to 0.297 V, and at typical both presets close in on about 0.30 V from either
side. The level is the same at both corners and both powers, close to the drive, and fast_hot loses about 7
points of stage efficiency against the ideal 25 nA source (16.3 against 23.5% at -14 dBm). At slow_cold both
the source and the replica carry well under a nanoamp near 0.3 V, so neither preset moves far in 2 us.

What the runs show:
- A pump whose current is set by an lv transistor meets the replica with the same I0 on both sides, so the
  corner cancels and Vc follows the pump's drive, not the threshold (doc/failures/comp_replica_reference.md).
- A pump whose current is set by its capacitors does not scale with I0, but at 2.4 GHz each femtofarad moves
  10 nA with 4 mV across it. Such a pump behaves as a voltage source at its open level, which follows the
  swing, so the replica would have to carry microamps, about as much as a main device, to move the level.
- The replica half of the design therefore stands only with a reference current that spreads about ten
  times over the corners and does not depend on the swing. We have found no way to make one from lv
  devices inside a stage, so the comp_pump item stays open.

## Checks of the bench

- With both replicas removed from the first cut (a copy with XRs and XRr commented out, run with `-variant`, slow_cold), the 0.50 V preset held at 0.499 / 0.501 V
  (drift +0.2 mV/us) instead of decaying to 0.405 V, and the 0.25 V preset still held. Iout at -14 dBm rose
  from 643 to 2417 nA and the stage efficiency fell from 28.6 to 14.8%, as the Vc study predicts for
  0.50 V at that corner. The replica is the only return, and the pump adds nothing even unloaded.
- With both replicas removed from the ideal-pump stage in the same way (fast_hot), Vc ran up at 78 to 97 mV/us past 0.39 to
  0.69 V, and the stage turned to reverse conduction (Iout down to -98 uA at -14 dBm from the 0.50 V preset).
- With the eight pump devices 13 times wider (w = 2 um in a copy, slow_cold) the result was unchanged, 0.249 V from the 0.25 V
  preset and 0.405 V from 0.50 V, while Cin rose from 22.1 to 26.5 fF.

- With the bootstrap of boot_stage.sp removed (a copy with XT2s and XT2r diode-connected on x2 again, run
  with `-variant` at commit f3d2d21, typical and slow_cold), Vc rose by -1 to +32 mV and matched the
  first cut's table within 1 mV, for example 0.275 / 0.274 V against 0.266 / 0.242 V (typical, -20 dBm,
  0.50 V preset). The bootstrapped transfer device adds a return rather than a pump.
- With both replicas removed from boot_stage.sp (same commit and corners), the 0.50 V preset fell to
  0.482 / 0.473 V at slow_cold instead of 0.399 / 0.397 V, and Iout at -14 dBm rose from 453 to 1739 nA
  while the stage efficiency fell from 26.5 to 16.3%. At typical it fell to 0.399 / 0.288 V. Even unloaded
  the pump does not hold 0.50 V.

## Running

    make comp_study

runs the first cut at every corner and power with its no-RF row, then the ideal-pump, bootstrapped-pump and
device-limited variants and the replica's current, about 8 minutes in all on two cores (run at commit
f3d2d21). Runs are written under build/comp_study, build/comp_ideal_pump, build/comp_boot_stage,
build/comp_device_pump and build/comp_replica_iv.
`tclsh study/comp/comp.tcl table` reprints the table, and `-variant FILE` before `run` or `table` runs a
modified copy of the stage.
