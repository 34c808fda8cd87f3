# Stage study

The product stage (`rectifier_stage dp dn rfin nsink vss` in spice/rectifier.sp) holds each main gate to the
main device's n terminal with a hold capacitor. A minimum replica of the main device returns the hold node
toward n, and a sink on the line nsink pulls a copy of the reference current out of it through a Schottky, so
Vc settles where the replica carries that current. We ran one stage alone, as stage 1 and as stage 6 of the
12-stage chain, at -14 and -20 dBm and at every corner, to size the sink current per corner, the replica, the
auxiliary and the main devices before the chain is run.

Every figure in the study sections comes from the schematic with the kit's models, from `make stage_study`
(study/stage/) at commit 0ae2933. That make run stopped at its table step on an ngspice note printed inside a
result line, and the tables were printed from the same runs by `tclsh study/stage/stage.tcl table` at the
same commit, whose reader strips those notes. The figures of the sign-off bench come from `make stage` at
the commit named in that section.

## Bench

`tclsh study/stage/stage.tcl` writes one deck per variant, corner, stage and power, with a loop over the
sink currents and the two presets. d(k-1) and d(k) are held by bench sources and RFIN is a bench sine.

| Condition | Storage | Step | RFIN peak | Stage 1: dp / dn | Stage 6: dp / dn |
|---|---|---|---|---|---|
| -14 dBm | 2.2 V | 0.183 V | 0.38 V | 0 / 0.183 V | 0.917 / 1.100 V |
| -20 dBm | 0.9 V | 0.075 V | 0.19 V | 0 / 0.075 V | 0.375 / 0.450 V |
| -10 dBm (auxiliary only) | 2.75 V | 0.229 V | 0.60 V | | 1.146 / 1.375 V |

The -10 dBm row is an estimate, with storage held by the limiter and the -14 dBm swing raised by 4 dB.

| Variant | Circuit | Cases |
|---|---|---|
| ideal | `ideal_stage` (study/stage/ideal_stage.sp): each Schottky and sink replaced by an ideal current source from the hold node to VSS. It is a study circuit and may not be used in the product. | every corner, stage 1 and 6, -14 and -20 dBm, four currents per corner |
| real | the product stage, nsink from a diode-connected sg13_hv_nmos w=1u l=2u fed by an ideal bench current | every corner, stage 1 and 6, -14 and -20 dBm, three currents per corner |
| double | ideal sinks, each replica two minimum devices in series | every corner, stage 6, -14 and -20 dBm |
| aux, long_aux, two_drop_aux | the product stage with the present auxiliary, with drop and auxiliary at l=1u, and with a second drop device | fast_hot, stage 6, -14 and -10 dBm, 30 nA |
| w4, w8 | ideal sinks, mains at 4 and 8 um (Cc and hold capacitors unchanged) | typical, stage 6 |
| open | the product stage with both replicas removed | typical, stage 6, -14 dBm, 19 nA |

The variants are written by replacing device lines of the base netlist, so the product file stays the
source of every other device. Each case runs twice for 2.5 us at 20 ps with the configuration's
`method=gear`, once with both gates preset 50 mV above the corner's best Vc (0.225, 0.35 and 0.45 V at
fast_hot, typical and slow_cold) and once 50 mV below. The 246 runs took about 39 minutes on two cores.

| Column | Meaning |
|---|---|
| Vc | mean over the last 0.05 us (120 cycles), from the upper / lower preset |
| settled | end of the last 0.05 us window in which the two runs differ by 5 mV or more, or "no" with the gap at the end |
| Iout, stage % | current into d(k), and Iout times the step over the RF power taken |
| forward / reverse charge | each main device's channel charge per cycle, split by which of p and n is higher (PSP's ids has no sign) |
| aux peak | largest auxiliary channel current in the last 600 cycles |
| Cin | quadrature part of the RFIN current over w Va |
| sink power | sink current times the hold node's voltage, both gates, which includes the Schottky's drop |

Everything except Vc and settling is read over the last 600 cycles of the upper preset's run. Note the
following about the method:
- RFIN is fixed, so the stage carries 2 to 5 times the load current of its power. The stage efficiency only
  compares cases with each other.
- Gear at 20 ps reads the RF power about 9% high (doc/failures/rf_step_gear_damping.md), so stage % is lower
  than the Vc study's trap figures. We did not check Vc against trap.
- A negative sink power means the hold node's mean lies below VSS. An ideal sink there needs a rail below
  VSS, and a blocked sink pulls only on the RF peaks.

## Results

### Ideal sinks

The replica sets a level that follows the corner, and stage 1 and stage 6 agree within 1 mV. The sink
current that puts each gate at its corner's best Vc, interpolated in ln(Ic):

| Corner | best Vc V | -14 dBm shunt / series nA | -20 dBm shunt / series nA | settled at that current us |
|---|---|---|---|---|
| slow_cold | 0.450 | 13.3 / 8.5 | 8.9 / 8.4 | 0.8 to 1.2 |
| typical | 0.350 | 26.3 / 18.4 | 18.8 / 18.1 | about 0.5 |
| fast_hot | 0.225 | 45.7 / 34.5 | 34.3 / 34.0 | 0.25 to 0.35 |

One current per corner serves both gates and powers. We take the geometric mean, 10, 20 and 38 nA, which
puts stage 6 at these levels (interpolated from the tables below):

| Corner | Ic nA | -14 dBm Vc shunt / series V | -20 dBm Vc shunt / series V | sink power -14 / -20 dBm nW |
|---|---|---|---|---|
| slow_cold | 10 | 0.441 / 0.455 | 0.454 / 0.456 | 12.1 / -0.7 |
| typical | 20 | 0.340 / 0.353 | 0.352 / 0.354 | 27.9 / 2.9 |
| fast_hot | 38 | 0.216 / 0.229 | 0.229 / 0.230 | 62.8 / 14.9 |

Every gate is within 10 mV of its best value, and the shunt gate sits 12 to 15 mV below the series gate at
-14 dBm. Vc moves 35 to 45 mV per e-fold of current. The currents are about twice the plan's
(doc/failures/stage_sink_current.md). Each main device's reverse charge at these currents is 0.18 to 0.38 fC
per cycle, in the range the Vc study found at the best Vc. Cin is 16 to 18 fF per stage and rises by 0.4 to
0.6 fF from the lowest to the highest current.

Stage 6 sits near the middle of the chain, so the chain's sinks take roughly twelve times its sink power: about
0.75 uW at fast_hot and -14 dBm (16% of the 4.84 uW load at 2.2 V) and 0.18 uW at -20 dBm (22% of 0.81 uW at
0.9 V). This is an estimate, not a chain run.

### Schottky-blocked sinks

Where the hold node sits well above VSS the blocked sinks copy the reference and match the ideal sinks. At
stage 6 and -14 dBm the copy is within 3% of the bench current and Vc within 2 mV of the ideal run at every
corner (for example 0.224 / 0.237 V at fast_hot and 45 nA, both variants).

They fail where the hold node is near or below VSS (doc/failures/stage_blocked_low_hold.md):

| Corner | Power | Stage | Vc shunt / series V (both presets) | settled | hold node mean shunt / series V |
|---|---|---|---|---|---|
| typical | -14 dBm | 1 | 0.237 / 0.231, 0.254 / 0.246 | no (6, 8 mV) | -0.19 / -0.07 |
| typical | -20 dBm | 1 | 0.251 / 0.242, 0.254 / 0.245 | no (9 mV) | -0.23 / -0.18 |
| typical | -20 dBm | 6 | 0.327 / 0.327, 0.323 / 0.323 at 19 nA | 0.55 us | 0.07 / 0.13 |
| slow_cold | -14 dBm | 1 | 0.373 / 0.361, 0.390 / 0.375 | no (12, 15 mV) | -0.32 / -0.21 |
| slow_cold | -20 dBm | 1 | 0.303 / 0.371, 0.305 / 0.374 | no (68 mV) | -0.28 / -0.23 |
| slow_cold | -20 dBm | 6 | 0.390 / 0.379, 0.391 / 0.378 | no (11, 13 mV) | 0.01 / 0.06 |
| fast_hot | -14 dBm | 1 | 0.156 to 0.168, 0.147 to 0.149 | 0.3 to 0.6 us | -0.10 / 0.04 |
| fast_hot | -20 dBm | 1 | 0.081 to 0.084, 0.073 | 1.4 to 1.7 us | -0.06 / 0.00 |

In these cases the reference current hardly moves Vc (for example stage 1 at typical gives the same Vc at
12, 19 and 30 nA). At fast_hot and -20 dBm stage 1 delivers 56 nA at 30 nA against 951 nA with ideal sinks.

### Two-device replica

Two minimum devices in series in each replica (both gates on the hold node) need about half the current for
the same Vc at every corner, which answers DR-28's request for less sink current at fast_hot:

| Corner | -14 dBm shunt / series nA | -20 dBm shunt / series nA | chosen Ic nA | Vc at Ic, -14 / -20 dBm V | sink power at Ic, -14 / -20 dBm nW |
|---|---|---|---|---|---|
| slow_cold | 6.6 / 3.5 | 4.0 / 3.6 | 4.5 | 0.438 / 0.458, 0.454 / 0.458 | 5.8 / -0.4 |
| typical | above 12 / 8.0 | 8.5 / 7.9 | 9 | 0.336 / 0.354, 0.352 / 0.355 | 13.3 / 1.2 |
| fast_hot | 23.5 / 16.2 | 16.5 / 16.0 | 18 | 0.213 / 0.230, 0.229 / 0.230 | 29.8 / 7.1 |

The typical shunt gate at -14 dBm reaches 0.346 V at 12 nA, the highest current run. The price is settling:
the same hold capacitor on half the current takes twice as long. At 7.5 nA slow_cold settles in 1.4 to 1.6 us
and at 3 nA it is still 6 to 9 mV apart after 2.5 us, so 4.5 nA needs about 2 us from 50 mV. At fast_hot
18 nA settles in about 0.6 us. At fast_hot and -14 dBm the double replica at 19 nA (Vc 0.215 / 0.232 V) gives
23.8% and 15.9 fF, against 24.0% and 15.8 fF for the single replica at 30 nA (0.206 / 0.219 V), so the
replica's form changes the stage only through Vc. The double replica was not run with the blocked sinks.

### Auxiliary

| Auxiliary | -14 dBm peak shunt / series nA | -10 dBm peak shunt / series nA | -10 dBm Vc shunt / series V |
|---|---|---|---|
| present (drop and aux w=0.3u l=0.45u) | 0.44 / 0.44 | 9.97 / 1.57 | 0.167 / 0.219 |
| drop and aux w=0.3u l=1u | 0.06 / 0.09 | 1.56 / 0.34 | 0.170 / 0.220 |
| second drop w=0.3u l=0.45u | 0.07 / 0.11 | 19.1 / 0.65 | 0.170 / 0.220 |

All at fast_hot, stage 6, 30 nA. At -14 dBm the present auxiliary is already under a tenth of any sink
current we recommend (0.44 nA against 1.8 nA for the double replica's 18 nA), so DR-27 holds in the stage
alone at the chain's 0.38 V. At -10 dBm it conducts a third of the sink current
(doc/failures/stage_aux_minus10.md), and l=1u brings it to 1.56 nA, under a tenth of 18 nA with little room.
The shunt Vc falls from 0.206 to 0.170 V from -14 to -10 dBm with every auxiliary, so that fall is the shunt
replica's swing dependence, not the auxiliary.

### Main width

With ideal sinks at typical, stage 6, the width does not move Vc (within 2 mV at the same current for 4, 6
and 8 um), because the replica alone sets it. The reverse charge scales with the width over the replica's
(0.24, 0.36 and 0.48 fC per cycle for the shunt at 19 nA and -14 dBm), and Cin is 14.4, 17.0 and 19.4 fF per
stage. The stage efficiency at the fixed RFIN is 24.8% for all three. The stage alone cannot weigh Cin
against Rp, so the Vc study's choice of 6 um stands.

### Check of the bench

With both replicas removed (the open variant, typical, -14 dBm, 19 nA) Vc ran away to 0.90 / 0.82 V
(shunt, from the two presets) and 0.90 / 0.81 V (series) in 2.5 us, and the stage turned to reverse
conduction (Iout -113 uA, forward 17.7 fC and reverse 64.6 fC per cycle in the shunt device). With the
replicas in place the same case settles at 0.337 / 0.351 V in 0.55 us. The replica is the only return of the
hold node, and the bench reads its loss.

## Recommended sizes

| Item | Recommendation | Figure behind it |
|---|---|---|
| main devices | 6 um (two 3 um fingers), unchanged | Vc does not depend on the width, Cin is 14.4 / 17.0 / 19.4 fF at 4 / 6 / 8 um, and the Vc study's products |
| replica | two minimum devices in series per gate | half the current for the same Vc at every corner, 18 nA at fast_hot against 38 nA |
| sink current per gate, two-device replica | 4.5 nA slow_cold, 9 nA typical, 18 nA fast_hot | stage 6 gates within 14 mV of the best Vc (ideal sinks), settling in about 2 us at slow_cold |
| sink current per gate, present replica | 10 nA slow_cold, 20 nA typical, 38 nA fast_hot | stage 6 gates within 10 mV of the best Vc at -14 dBm with blocked sinks and at both powers with ideal sinks, settling in under 1.2 us |
| auxiliary | drop and auxiliary w=0.3u l=1u | 1.56 nA peak at -10 dBm and 0.06 nA at -14 dBm, fast_hot |

The edits to spice/rectifier.sp, as device lines:

```
XRs a gs ms dn sg13_lv_pmos w=0.15u l=0.13u        ; replica, upper of two minimum devices: half the sink current for the same Vc
XRs2 ms gs gs dn sg13_lv_pmos w=0.15u l=0.13u      ; replica, lower, gate and drain on the hold node
XDs ys ys a dn sg13_hv_pmos w=0.3u l=1u            ; aux drop, long so the aux stays off at -10 dBm
XAs gs dp ys dn sg13_hv_pmos w=0.3u l=1u           ; aux: 1.6 nA peak at -10 dBm, fast_hot
XRr dn gr mr dn sg13_lv_pmos w=0.15u l=0.13u       ; as XRs
XRr2 mr gr gr dn sg13_lv_pmos w=0.15u l=0.13u      ; as XRs2
XDr yr yr dn dn sg13_hv_pmos w=0.3u l=1u           ; as XDs
XAr gr a yr dn sg13_hv_pmos w=0.3u l=1u            ; as XAs
```

With those edits the stage bench's currents must drop to 4.5, 9 and 18 nA. The bottom stages, and stage 6 at
-20 dBm at typical and slow_cold, still need a pull below VSS.

## Sign-off bench

benches/stage.sp runs the product stage as stage 6 and stage 1 at -14 and -20 dBm for 2 us from a preset at
the corner's best Vc, with the present replica's currents (10, 20 and 38 nA, chosen in the deck from the
corner's temperature), and stage 6 without RF at the corner's storage level with the sinks off. It prints Vc,
its drift over the last 0.5 us, Iout, the RF power, Cin, the charges, the auxiliary's peak current and the
sink power per case. It has no rows.

The figures below come from the schematic, from `make stage` at commit 52eafad, about 70 s of one core per
corner. The same deck run with `--out build/stage_bench`, which keeps every corner's log, printed the same
figures. Drift is over the last 0.5 us, rising positive.

| Corner | Ic nA | Case | Vc shunt / series V | drift shunt / series mV/us | Iout nA | Pin nW | Cin fF | reverse shunt / series fC | aux peak shunt / series nA | sink nA | sink power nW |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 10 | stage 6, -14 dBm | 0.439 / 0.455 | -0.0 / +0.0 | 9243 | 6673 | 18.7 | 0.376 / 0.298 | 0.00 / 0.00 | 9.9 | 11.8 |
| slow_cold | 10 | stage 6, -20 dBm | 0.393 / 0.395 | -6.3 / -6.8 | 686 | 298 | 18.3 | 0.047 / 0.034 | 0.00 / 0.00 | 3.4 | -0.0 |
| slow_cold | 10 | stage 1, -14 dBm | 0.378 / 0.394 | -7.7 / -7.1 | 4355 | 3007 | 18.3 | 0.065 / 0.048 | 0.00 / 0.00 | 5.4 | -3.9 |
| slow_cold | 10 | stage 1, -20 dBm | 0.391 / 0.394 | -7.3 / -7.2 | 659 | 286 | 18.2 | 0.043 / 0.033 | 0.00 / 0.00 | 3.3 | -2.5 |
| typical | 20 | stage 6, -14 dBm | 0.339 / 0.353 | -0.0 / +0.0 | 7373 | 5511 | 17.6 | 0.380 / 0.301 | 0.00 / 0.05 | 20.2 | 28.1 |
| typical | 20 | stage 6, -20 dBm | 0.328 / 0.323 | -0.0 / -0.0 | 1069 | 515 | 17.4 | 0.150 / 0.099 | 0.00 / 0.00 | 9.4 | 2.5 |
| typical | 20 | stage 1, -14 dBm | 0.245 / 0.261 | -9.7 / -9.4 | 2054 | 1503 | 17.2 | 0.036 / 0.027 | 0.00 / 0.05 | 10.0 | -4.4 |
| typical | 20 | stage 1, -20 dBm | 0.259 / 0.261 | -9.6 / -9.5 | 272 | 145 | 17.2 | 0.025 / 0.020 | 0.00 / 0.00 | 5.9 | -2.9 |
| fast_hot | 38 | stage 6, -14 dBm | 0.216 / 0.230 | -0.0 / +0.0 | 5041 | 3968 | 16.4 | 0.327 / 0.260 | 0.46 / 0.44 | 39.1 | 63.7 |
| fast_hot | 38 | stage 6, -20 dBm | 0.227 / 0.228 | -0.0 / +0.0 | 1008 | 595 | 16.5 | 0.220 / 0.179 | 0.03 / 0.05 | 36.3 | 14.3 |
| fast_hot | 38 | stage 1, -14 dBm | 0.159 / 0.148 | +0.0 / -0.1 | 1995 | 1558 | 16.2 | 0.103 / 0.041 | 0.49 / 0.28 | 15.7 | -1.1 |
| fast_hot | 38 | stage 1, -20 dBm | 0.086 / 0.080 | -6.7 / -10.0 | 63 | 64 | 16.2 | 0.010 / 0.007 | 0.02 / 0.03 | 9.5 | -1.2 |

| Corner | storage V | no RF: Vc shunt / series mV | current into d(k) nA |
|---|---|---|---|
| slow_cold | 2.00 | 0.02 / 0.03 | -0.00 |
| typical | 2.50 | 0.05 / 0.03 | -0.08 |
| fast_hot | 3.00 | 1.45 / -0.35 | -4.23 |

At -14 dBm stage 6 holds every corner within 11 mV of the best Vc with no drift. Stage 1 at every corner, and
stage 6 at -20 dBm at typical and slow_cold, land below the best value or still fall, as in the study. The
auxiliary's reverse-peak current at fast_hot and -14 dBm is 0.46 nA against 39 nA of sink current. Without RF
the stage carries 4.2 nA at fast_hot and 3.0 V, and Vc stays under 1.5 mV.

## Not run

- The double replica and the long auxiliary with the blocked sinks together, and the double replica at stage 1.
- The long auxiliary toward 0 dBm, where it must still cap Vc and the lv stress.
- Mismatch of the replica (DR-49).
- Widths at fast_hot and slow_cold, and Cc and the hold capacitors scaled with the width.
- Any chain run. The chain's sink power above is scaled from stage 6.

## Running

    make stage_study

runs every variant (about 39 minutes on two cores) into build/stage_study and prints the tables.
`tclsh study/stage/stage.tcl table` reprints them, `-variants "LIST"` limits a run or a table to some
variants, and corners may follow.

## Full tables

The three tables as `tclsh study/stage/stage.tcl table` prints them: Vc and settling, then charges, the
auxiliary, Cin and the sinks, then the current for the best Vc per gate. The currents are per gate, and
"sink nA" is the mean of the two sinks' channel currents (the bench current with ideal sinks).

| Variant | Corner | Stage | Power | Ic nA | Vc shunt V | Vc series V | settled shunt / series us | Iout nA | stage % | a(k) V |
|---|---|---|---|---|---|---|---|---|---|---|
| ideal | typical | 1 | m14 | 7.5 | 0.305 / 0.305 | 0.319 / 0.319 | 0.90 / 0.95 | 5265 | 25.7 | 0.335 |
| ideal | typical | 1 | m14 | 12.0 | 0.321 / 0.321 | 0.335 / 0.335 | 0.65 / 0.70 | 6409 | 25.4 | 0.335 |
| ideal | typical | 1 | m14 | 19.0 | 0.338 / 0.338 | 0.351 / 0.351 | 0.50 / 0.50 | 7657 | 24.9 | 0.334 |
| ideal | typical | 1 | m14 | 30.0 | 0.355 / 0.355 | 0.367 / 0.367 | 0.35 / 0.35 | 9000 | 24.1 | 0.334 |
| ideal | typical | 1 | m20 | 7.5 | 0.318 / 0.318 | 0.320 / 0.320 | 0.95 / 0.95 | 998 | 16.1 | 0.168 |
| ideal | typical | 1 | m20 | 12.0 | 0.334 / 0.334 | 0.336 / 0.336 | 0.70 / 0.70 | 1325 | 15.8 | 0.167 |
| ideal | typical | 1 | m20 | 19.0 | 0.350 / 0.350 | 0.352 / 0.352 | 0.50 / 0.50 | 1706 | 15.3 | 0.167 |
| ideal | typical | 1 | m20 | 30.0 | 0.367 / 0.367 | 0.368 / 0.368 | 0.40 / 0.40 | 2134 | 14.6 | 0.167 |
| ideal | typical | 6 | m14 | 7.5 | 0.305 / 0.305 | 0.319 / 0.319 | 0.90 / 0.95 | 5260 | 25.7 | 0.335 |
| ideal | typical | 6 | m14 | 12.0 | 0.322 / 0.322 | 0.335 / 0.335 | 0.65 / 0.70 | 6407 | 25.4 | 0.335 |
| ideal | typical | 6 | m14 | 19.0 | 0.338 / 0.338 | 0.351 / 0.351 | 0.50 / 0.50 | 7655 | 24.8 | 0.334 |
| ideal | typical | 6 | m14 | 30.0 | 0.355 / 0.355 | 0.367 / 0.367 | 0.35 / 0.35 | 9002 | 24.1 | 0.334 |
| ideal | typical | 6 | m20 | 7.5 | 0.318 / 0.318 | 0.320 / 0.320 | 0.95 / 0.95 | 998 | 16.1 | 0.168 |
| ideal | typical | 6 | m20 | 12.0 | 0.334 / 0.334 | 0.336 / 0.336 | 0.70 / 0.70 | 1325 | 15.8 | 0.167 |
| ideal | typical | 6 | m20 | 19.0 | 0.350 / 0.350 | 0.352 / 0.352 | 0.50 / 0.50 | 1706 | 15.3 | 0.167 |
| ideal | typical | 6 | m20 | 30.0 | 0.367 / 0.367 | 0.368 / 0.368 | 0.40 / 0.40 | 2134 | 14.6 | 0.167 |
| ideal | slow_cold | 1 | m14 | 4.0 | 0.414 / 0.413 | 0.429 / 0.427 | 1.65 / 1.80 | 7341 | 26.4 | 0.337 |
| ideal | slow_cold | 1 | m14 | 7.5 | 0.432 / 0.432 | 0.446 / 0.446 | 1.10 / 1.20 | 8951 | 25.9 | 0.336 |
| ideal | slow_cold | 1 | m14 | 12.0 | 0.447 / 0.447 | 0.460 / 0.460 | 0.80 / 0.85 | 10308 | 25.3 | 0.336 |
| ideal | slow_cold | 1 | m14 | 19.0 | 0.461 / 0.461 | 0.474 / 0.474 | 0.60 / 0.60 | 11699 | 24.5 | 0.335 |
| ideal | slow_cold | 1 | m20 | 4.0 | 0.426 / 0.425 | 0.428 / 0.427 | 1.55 / 1.50 | 1437 | 17.7 | 0.169 |
| ideal | slow_cold | 1 | m20 | 7.5 | 0.445 / 0.445 | 0.447 / 0.447 | 1.15 / 1.10 | 1988 | 17.2 | 0.168 |
| ideal | slow_cold | 1 | m20 | 12.0 | 0.459 / 0.459 | 0.461 / 0.461 | 0.85 / 0.85 | 2461 | 16.5 | 0.168 |
| ideal | slow_cold | 1 | m20 | 19.0 | 0.473 / 0.473 | 0.475 / 0.475 | 0.60 / 0.60 | 2957 | 15.6 | 0.168 |
| ideal | slow_cold | 6 | m14 | 4.0 | 0.414 / 0.413 | 0.429 / 0.427 | 1.65 / 1.80 | 7335 | 26.4 | 0.337 |
| ideal | slow_cold | 6 | m14 | 7.5 | 0.432 / 0.432 | 0.446 / 0.446 | 1.10 / 1.20 | 8953 | 25.9 | 0.336 |
| ideal | slow_cold | 6 | m14 | 12.0 | 0.447 / 0.447 | 0.460 / 0.460 | 0.80 / 0.85 | 10312 | 25.3 | 0.336 |
| ideal | slow_cold | 6 | m14 | 19.0 | 0.461 / 0.461 | 0.474 / 0.474 | 0.60 / 0.60 | 11700 | 24.5 | 0.335 |
| ideal | slow_cold | 6 | m20 | 4.0 | 0.427 / 0.425 | 0.429 / 0.427 | 1.85 / 1.85 | 1460 | 17.7 | 0.169 |
| ideal | slow_cold | 6 | m20 | 7.5 | 0.445 / 0.445 | 0.447 / 0.447 | 1.20 / 1.20 | 1989 | 17.2 | 0.168 |
| ideal | slow_cold | 6 | m20 | 12.0 | 0.459 / 0.459 | 0.461 / 0.461 | 0.85 / 0.85 | 2461 | 16.5 | 0.168 |
| ideal | slow_cold | 6 | m20 | 19.0 | 0.473 / 0.473 | 0.475 / 0.475 | 0.60 / 0.60 | 2957 | 15.6 | 0.168 |
| ideal | fast_hot | 1 | m14 | 19.0 | 0.186 / 0.186 | 0.200 / 0.200 | 0.45 / 0.45 | 3718 | 24.3 | 0.333 |
| ideal | fast_hot | 1 | m14 | 30.0 | 0.206 / 0.206 | 0.219 / 0.219 | 0.35 / 0.35 | 4734 | 24.0 | 0.333 |
| ideal | fast_hot | 1 | m14 | 45.0 | 0.224 / 0.224 | 0.236 / 0.236 | 0.25 / 0.25 | 5776 | 23.5 | 0.332 |
| ideal | fast_hot | 1 | m14 | 70.0 | 0.245 / 0.245 | 0.255 / 0.255 | 0.20 / 0.20 | 7053 | 22.6 | 0.332 |
| ideal | fast_hot | 1 | m20 | 19.0 | 0.200 / 0.200 | 0.201 / 0.201 | 0.45 / 0.45 | 697 | 13.6 | 0.166 |
| ideal | fast_hot | 1 | m20 | 30.0 | 0.219 / 0.219 | 0.220 / 0.220 | 0.35 / 0.35 | 951 | 13.4 | 0.166 |
| ideal | fast_hot | 1 | m20 | 45.0 | 0.237 / 0.237 | 0.237 / 0.237 | 0.25 / 0.25 | 1225 | 12.9 | 0.166 |
| ideal | fast_hot | 1 | m20 | 70.0 | 0.256 / 0.256 | 0.256 / 0.256 | 0.20 / 0.20 | 1573 | 12.2 | 0.166 |
| ideal | fast_hot | 6 | m14 | 19.0 | 0.186 / 0.186 | 0.200 / 0.200 | 0.45 / 0.45 | 3718 | 24.3 | 0.333 |
| ideal | fast_hot | 6 | m14 | 30.0 | 0.206 / 0.206 | 0.219 / 0.219 | 0.35 / 0.35 | 4734 | 24.0 | 0.332 |
| ideal | fast_hot | 6 | m14 | 45.0 | 0.224 / 0.224 | 0.236 / 0.236 | 0.25 / 0.25 | 5775 | 23.4 | 0.332 |
| ideal | fast_hot | 6 | m14 | 70.0 | 0.245 / 0.245 | 0.255 / 0.255 | 0.20 / 0.20 | 7054 | 22.6 | 0.331 |
| ideal | fast_hot | 6 | m20 | 19.0 | 0.200 / 0.200 | 0.201 / 0.201 | 0.45 / 0.45 | 697 | 13.6 | 0.166 |
| ideal | fast_hot | 6 | m20 | 30.0 | 0.219 / 0.219 | 0.220 / 0.220 | 0.35 / 0.35 | 951 | 13.4 | 0.166 |
| ideal | fast_hot | 6 | m20 | 45.0 | 0.237 / 0.237 | 0.237 / 0.237 | 0.25 / 0.25 | 1225 | 12.9 | 0.166 |
| ideal | fast_hot | 6 | m20 | 70.0 | 0.256 / 0.256 | 0.256 / 0.256 | 0.20 / 0.20 | 1573 | 12.2 | 0.166 |
| real | typical | 1 | m14 | 12.0 | 0.237 / 0.231 | 0.254 / 0.246 | no (6 mV) / no (8 mV) | 1833 | 24.8 | 0.334 |
| real | typical | 1 | m14 | 19.0 | 0.237 / 0.231 | 0.254 / 0.246 | no (6 mV) / no (8 mV) | 1835 | 24.8 | 0.334 |
| real | typical | 1 | m14 | 30.0 | 0.237 / 0.231 | 0.254 / 0.246 | no (6 mV) / no (8 mV) | 1835 | 24.8 | 0.334 |
| real | typical | 1 | m20 | 12.0 | 0.251 / 0.242 | 0.254 / 0.245 | no (9 mV) / no (9 mV) | 234 | 13.5 | 0.167 |
| real | typical | 1 | m20 | 19.0 | 0.251 / 0.242 | 0.254 / 0.245 | no (9 mV) / no (9 mV) | 234 | 13.5 | 0.167 |
| real | typical | 1 | m20 | 30.0 | 0.251 / 0.242 | 0.254 / 0.245 | no (9 mV) / no (9 mV) | 234 | 13.5 | 0.167 |
| real | typical | 6 | m14 | 12.0 | 0.320 / 0.320 | 0.336 / 0.336 | 0.65 / 0.70 | 6044 | 25.1 | 0.333 |
| real | typical | 6 | m14 | 19.0 | 0.337 / 0.337 | 0.351 / 0.351 | 0.50 / 0.55 | 7232 | 24.6 | 0.332 |
| real | typical | 6 | m14 | 30.0 | 0.353 / 0.353 | 0.367 / 0.367 | 0.35 / 0.40 | 8512 | 23.9 | 0.332 |
| real | typical | 6 | m20 | 12.0 | 0.320 / 0.320 | 0.318 / 0.318 | 0.70 / 0.70 | 948 | 15.7 | 0.166 |
| real | typical | 6 | m20 | 19.0 | 0.327 / 0.327 | 0.323 / 0.323 | 0.55 / 0.55 | 1059 | 15.6 | 0.166 |
| real | typical | 6 | m20 | 30.0 | 0.333 / 0.333 | 0.326 / 0.326 | 0.45 / 0.50 | 1142 | 15.5 | 0.166 |
| real | slow_cold | 1 | m14 | 7.5 | 0.373 / 0.361 | 0.390 / 0.375 | no (12 mV) / no (15 mV) | 4128 | 26.5 | 0.335 |
| real | slow_cold | 1 | m14 | 12.0 | 0.373 / 0.361 | 0.390 / 0.375 | no (12 mV) / no (15 mV) | 4128 | 26.5 | 0.335 |
| real | slow_cold | 1 | m14 | 19.0 | 0.373 / 0.361 | 0.390 / 0.375 | no (12 mV) / no (15 mV) | 4127 | 26.5 | 0.335 |
| real | slow_cold | 1 | m20 | 7.5 | 0.303 / 0.371 | 0.305 / 0.374 | no (68 mV) / no (69 mV) | 58 | 7.4 | 0.168 |
| real | slow_cold | 1 | m20 | 12.0 | 0.303 / 0.371 | 0.305 / 0.374 | no (68 mV) / no (69 mV) | 58 | 7.4 | 0.168 |
| real | slow_cold | 1 | m20 | 19.0 | 0.303 / 0.371 | 0.305 / 0.374 | no (68 mV) / no (69 mV) | 58 | 7.4 | 0.168 |
| real | slow_cold | 6 | m14 | 7.5 | 0.431 / 0.430 | 0.446 / 0.446 | 1.10 / 1.25 | 8459 | 25.7 | 0.334 |
| real | slow_cold | 6 | m14 | 12.0 | 0.445 / 0.445 | 0.460 / 0.460 | 0.80 / 0.90 | 9751 | 25.1 | 0.334 |
| real | slow_cold | 6 | m14 | 19.0 | 0.459 / 0.459 | 0.474 / 0.474 | 0.60 / 0.65 | 11074 | 24.4 | 0.333 |
| real | slow_cold | 6 | m20 | 7.5 | 0.390 / 0.379 | 0.391 / 0.378 | no (11 mV) / no (13 mV) | 644 | 17.2 | 0.168 |
| real | slow_cold | 6 | m20 | 12.0 | 0.390 / 0.379 | 0.391 / 0.378 | no (11 mV) / no (13 mV) | 645 | 17.2 | 0.168 |
| real | slow_cold | 6 | m20 | 19.0 | 0.390 / 0.380 | 0.391 / 0.378 | no (10 mV) / no (13 mV) | 647 | 17.2 | 0.168 |
| real | fast_hot | 1 | m14 | 30.0 | 0.156 / 0.156 | 0.147 / 0.147 | 0.40 / 0.60 | 1925 | 23.5 | 0.331 |
| real | fast_hot | 1 | m14 | 45.0 | 0.162 / 0.162 | 0.148 / 0.148 | 0.35 / 0.60 | 2042 | 23.5 | 0.331 |
| real | fast_hot | 1 | m14 | 70.0 | 0.168 / 0.168 | 0.149 / 0.149 | 0.30 / 0.55 | 2160 | 23.4 | 0.331 |
| real | fast_hot | 1 | m20 | 30.0 | 0.081 / 0.081 | 0.073 / 0.072 | 1.50 / 1.70 | 56 | 6.9 | 0.166 |
| real | fast_hot | 1 | m20 | 45.0 | 0.083 / 0.082 | 0.073 / 0.072 | 1.45 / 1.70 | 57 | 6.9 | 0.165 |
| real | fast_hot | 1 | m20 | 70.0 | 0.084 / 0.084 | 0.073 / 0.072 | 1.40 / 1.70 | 58 | 6.9 | 0.165 |
| real | fast_hot | 6 | m14 | 30.0 | 0.206 / 0.206 | 0.220 / 0.220 | 0.35 / 0.35 | 4479 | 23.6 | 0.330 |
| real | fast_hot | 6 | m14 | 45.0 | 0.224 / 0.224 | 0.237 / 0.237 | 0.25 / 0.25 | 5467 | 23.0 | 0.330 |
| real | fast_hot | 6 | m14 | 70.0 | 0.244 / 0.244 | 0.256 / 0.256 | 0.20 / 0.20 | 6679 | 22.2 | 0.329 |
| real | fast_hot | 6 | m20 | 30.0 | 0.217 / 0.217 | 0.218 / 0.218 | 0.35 / 0.35 | 870 | 12.9 | 0.165 |
| real | fast_hot | 6 | m20 | 45.0 | 0.234 / 0.234 | 0.234 / 0.234 | 0.25 / 0.25 | 1113 | 12.5 | 0.165 |
| real | fast_hot | 6 | m20 | 70.0 | 0.252 / 0.252 | 0.252 / 0.252 | 0.20 / 0.20 | 1407 | 11.9 | 0.165 |
| double | typical | 6 | m14 | 2.0 | 0.289 / 0.284 | 0.309 / 0.302 | no (5 mV) / no (7 mV) | 4429 | 25.9 | 0.335 |
| double | typical | 6 | m14 | 5.0 | 0.315 / 0.314 | 0.334 / 0.333 | 1.55 / 1.70 | 6094 | 25.5 | 0.335 |
| double | typical | 6 | m14 | 12.0 | 0.346 / 0.346 | 0.364 / 0.364 | 0.85 / 0.90 | 8498 | 24.4 | 0.334 |
| double | typical | 6 | m20 | 2.0 | 0.306 / 0.299 | 0.309 / 0.302 | no (7 mV) / no (7 mV) | 811 | 16.2 | 0.168 |
| double | typical | 6 | m20 | 5.0 | 0.332 / 0.330 | 0.334 / 0.333 | 1.70 / 1.70 | 1286 | 16.0 | 0.167 |
| double | typical | 6 | m20 | 12.0 | 0.362 / 0.362 | 0.365 / 0.365 | 0.95 / 0.95 | 2052 | 14.9 | 0.167 |
| double | slow_cold | 6 | m14 | 1.2 | 0.411 / 0.397 | 0.431 / 0.412 | no (13 mV) / no (19 mV) | 7292 | 26.4 | 0.337 |
| double | slow_cold | 6 | m14 | 3.0 | 0.428 / 0.422 | 0.449 / 0.440 | no (6 mV) / no (9 mV) | 8825 | 25.9 | 0.336 |
| double | slow_cold | 6 | m14 | 7.5 | 0.454 / 0.454 | 0.475 / 0.474 | 1.40 / 1.55 | 11327 | 24.7 | 0.335 |
| double | slow_cold | 6 | m20 | 1.2 | 0.427 / 0.408 | 0.431 / 0.411 | no (19 mV) / no (20 mV) | 1504 | 17.7 | 0.168 |
| double | slow_cold | 6 | m20 | 3.0 | 0.445 / 0.436 | 0.449 / 0.440 | no (8 mV) / no (9 mV) | 2023 | 17.2 | 0.168 |
| double | slow_cold | 6 | m20 | 7.5 | 0.471 / 0.471 | 0.475 / 0.474 | 1.55 / 1.60 | 2929 | 15.7 | 0.168 |
| double | fast_hot | 6 | m14 | 7.5 | 0.173 / 0.173 | 0.192 / 0.192 | 1.05 / 1.05 | 3226 | 24.5 | 0.333 |
| double | fast_hot | 6 | m14 | 19.0 | 0.215 / 0.215 | 0.232 / 0.232 | 0.60 / 0.60 | 5338 | 23.8 | 0.332 |
| double | fast_hot | 6 | m14 | 45.0 | 0.256 / 0.256 | 0.270 / 0.270 | 0.35 / 0.30 | 7958 | 22.1 | 0.331 |
| double | fast_hot | 6 | m20 | 7.5 | 0.191 / 0.191 | 0.193 / 0.193 | 1.10 / 1.10 | 613 | 13.8 | 0.166 |
| double | fast_hot | 6 | m20 | 19.0 | 0.231 / 0.231 | 0.232 / 0.232 | 0.60 / 0.60 | 1166 | 13.4 | 0.166 |
| double | fast_hot | 6 | m20 | 45.0 | 0.270 / 0.270 | 0.270 / 0.270 | 0.35 / 0.30 | 1918 | 11.9 | 0.166 |
| aux | fast_hot | 6 | m14 | 30.0 | 0.206 / 0.206 | 0.220 / 0.220 | 0.35 / 0.35 | 4479 | 23.6 | 0.330 |
| aux | fast_hot | 6 | m10 | 30.0 | 0.167 / 0.167 | 0.219 / 0.219 | 0.30 / 0.35 | 21153 | 22.4 | 0.517 |
| long_aux | fast_hot | 6 | m14 | 30.0 | 0.206 / 0.206 | 0.220 / 0.220 | 0.35 / 0.35 | 4430 | 23.3 | 0.329 |
| long_aux | fast_hot | 6 | m10 | 30.0 | 0.170 / 0.170 | 0.220 / 0.220 | 0.30 / 0.35 | 21234 | 22.4 | 0.516 |
| two_drop_aux | fast_hot | 6 | m14 | 30.0 | 0.206 / 0.206 | 0.220 / 0.220 | 0.35 / 0.35 | 4487 | 23.6 | 0.330 |
| two_drop_aux | fast_hot | 6 | m10 | 30.0 | 0.170 / 0.170 | 0.220 / 0.220 | 0.30 / 0.35 | 21481 | 22.4 | 0.517 |
| open | typical | 6 | m14 | 19.0 | 0.901 / 0.815 | 0.900 / 0.810 | no (87 mV) / no (89 mV) | -112598 | -39.9 | 0.110 |
| w4 | typical | 6 | m14 | 7.5 | 0.306 / 0.306 | 0.319 / 0.319 | 0.85 / 0.95 | 4199 | 25.5 | 0.343 |
| w4 | typical | 6 | m14 | 12.0 | 0.323 / 0.323 | 0.336 / 0.336 | 0.65 / 0.70 | 5082 | 25.2 | 0.343 |
| w4 | typical | 6 | m14 | 19.0 | 0.339 / 0.339 | 0.351 / 0.351 | 0.50 / 0.50 | 6042 | 24.8 | 0.343 |
| w4 | typical | 6 | m20 | 7.5 | 0.319 / 0.318 | 0.320 / 0.320 | 0.95 / 0.95 | 770 | 16.2 | 0.172 |
| w4 | typical | 6 | m20 | 12.0 | 0.335 / 0.335 | 0.336 / 0.336 | 0.70 / 0.70 | 1018 | 16.0 | 0.172 |
| w4 | typical | 6 | m20 | 19.0 | 0.351 / 0.351 | 0.352 / 0.352 | 0.50 / 0.50 | 1306 | 15.6 | 0.171 |
| w8 | typical | 6 | m14 | 12.0 | 0.320 / 0.320 | 0.335 / 0.335 | 0.70 / 0.70 | 7172 | 25.3 | 0.327 |
| w8 | typical | 6 | m14 | 19.0 | 0.337 / 0.337 | 0.351 / 0.351 | 0.50 / 0.50 | 8611 | 24.7 | 0.326 |
| w8 | typical | 6 | m14 | 30.0 | 0.354 / 0.354 | 0.367 / 0.367 | 0.35 / 0.40 | 10161 | 23.8 | 0.326 |
| w8 | typical | 6 | m20 | 12.0 | 0.334 / 0.334 | 0.336 / 0.336 | 0.75 / 0.70 | 1525 | 15.5 | 0.164 |
| w8 | typical | 6 | m20 | 19.0 | 0.350 / 0.350 | 0.351 / 0.351 | 0.55 / 0.55 | 1969 | 14.9 | 0.163 |
| w8 | typical | 6 | m20 | 30.0 | 0.366 / 0.366 | 0.367 / 0.367 | 0.40 / 0.40 | 2466 | 14.1 | 0.163 |

| Variant | Corner | Stage | Power | Ic nA | shunt fwd / rev fC | series fwd / rev fC | aux peak shunt / series nA | Cin fF | hold mean shunt / series V | sink nA | sink power nW |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ideal | typical | 1 | m14 | 7.5 | 2.36 / 0.159 | 2.30 / 0.127 | 0.00 / 0.04 | 16.7 | -0.251 / -0.136 | 7.5 | -2.9 |
| ideal | typical | 1 | m14 | 12.0 | 2.93 / 0.240 | 2.84 / 0.191 | 0.00 / 0.04 | 16.8 | -0.267 / -0.152 | 12.0 | -5.0 |
| ideal | typical | 1 | m14 | 19.0 | 3.57 / 0.358 | 3.46 / 0.285 | 0.00 / 0.04 | 17.0 | -0.283 / -0.168 | 19.0 | -8.6 |
| ideal | typical | 1 | m14 | 30.0 | 4.31 / 0.527 | 4.13 / 0.422 | 0.00 / 0.04 | 17.1 | -0.299 / -0.184 | 30.0 | -14.5 |
| ideal | typical | 1 | m20 | 7.5 | 0.54 / 0.114 | 0.51 / 0.091 | 0.00 / 0.00 | 16.7 | -0.297 / -0.245 | 7.5 | -4.1 |
| ideal | typical | 1 | m20 | 12.0 | 0.73 / 0.171 | 0.69 / 0.137 | 0.00 / 0.00 | 16.8 | -0.313 / -0.261 | 12.0 | -6.9 |
| ideal | typical | 1 | m20 | 19.0 | 0.98 / 0.254 | 0.92 / 0.205 | 0.00 / 0.00 | 16.9 | -0.328 / -0.277 | 19.0 | -11.5 |
| ideal | typical | 1 | m20 | 30.0 | 1.29 / 0.374 | 1.21 / 0.303 | 0.00 / 0.00 | 17.0 | -0.344 / -0.293 | 30.0 | -19.1 |
| ideal | typical | 6 | m14 | 7.5 | 2.36 / 0.160 | 2.32 / 0.127 | 0.00 / 0.04 | 16.8 | 0.666 / 0.781 | 7.5 | 10.8 |
| ideal | typical | 6 | m14 | 12.0 | 2.92 / 0.241 | 2.87 / 0.191 | 0.00 / 0.04 | 16.9 | 0.650 / 0.765 | 12.0 | 17.0 |
| ideal | typical | 6 | m14 | 19.0 | 3.56 / 0.359 | 3.48 / 0.286 | 0.00 / 0.04 | 17.0 | 0.634 / 0.749 | 19.0 | 26.3 |
| ideal | typical | 6 | m14 | 30.0 | 4.31 / 0.530 | 4.19 / 0.424 | 0.00 / 0.04 | 17.2 | 0.618 / 0.733 | 30.0 | 40.5 |
| ideal | typical | 6 | m20 | 7.5 | 0.54 / 0.114 | 0.51 / 0.091 | 0.00 / 0.00 | 16.7 | 0.078 / 0.130 | 7.5 | 1.6 |
| ideal | typical | 6 | m20 | 12.0 | 0.73 / 0.171 | 0.69 / 0.137 | 0.00 / 0.00 | 16.8 | 0.062 / 0.114 | 12.0 | 2.1 |
| ideal | typical | 6 | m20 | 19.0 | 0.98 / 0.254 | 0.92 / 0.205 | 0.00 / 0.00 | 16.9 | 0.047 / 0.098 | 19.0 | 2.8 |
| ideal | typical | 6 | m20 | 30.0 | 1.29 / 0.374 | 1.21 / 0.303 | 0.00 / 0.00 | 17.0 | 0.031 / 0.082 | 30.0 | 3.4 |
| ideal | slow_cold | 1 | m14 | 4.0 | 3.24 / 0.179 | 3.18 / 0.139 | 0.00 / 0.00 | 17.8 | -0.358 / -0.245 | 4.0 | -2.4 |
| ideal | slow_cold | 1 | m14 | 7.5 | 4.04 / 0.296 | 3.92 / 0.234 | 0.00 / 0.00 | 18.0 | -0.376 / -0.263 | 7.5 | -4.8 |
| ideal | slow_cold | 1 | m14 | 12.0 | 4.74 / 0.434 | 4.58 / 0.348 | 0.00 / 0.00 | 18.1 | -0.390 / -0.277 | 12.0 | -8.0 |
| ideal | slow_cold | 1 | m14 | 19.0 | 5.52 / 0.628 | 5.32 / 0.509 | 0.00 / 0.00 | 18.3 | -0.403 / -0.291 | 19.0 | -13.2 |
| ideal | slow_cold | 1 | m20 | 4.0 | 0.72 / 0.121 | 0.69 / 0.094 | 0.00 / 0.00 | 17.7 | -0.404 / -0.353 | 4.0 | -3.0 |
| ideal | slow_cold | 1 | m20 | 7.5 | 1.04 / 0.206 | 0.99 / 0.163 | 0.00 / 0.00 | 17.8 | -0.422 / -0.372 | 7.5 | -6.0 |
| ideal | slow_cold | 1 | m20 | 12.0 | 1.34 / 0.305 | 1.27 / 0.243 | 0.00 / 0.00 | 17.9 | -0.436 / -0.386 | 12.0 | -9.9 |
| ideal | slow_cold | 1 | m20 | 19.0 | 1.69 / 0.441 | 1.60 / 0.357 | 0.00 / 0.00 | 18.1 | -0.450 / -0.400 | 19.0 | -16.1 |
| ideal | slow_cold | 6 | m14 | 4.0 | 3.24 / 0.179 | 3.20 / 0.139 | 0.00 / 0.00 | 17.8 | 0.558 / 0.671 | 4.0 | 4.9 |
| ideal | slow_cold | 6 | m14 | 7.5 | 4.03 / 0.298 | 3.97 / 0.235 | 0.00 / 0.00 | 18.0 | 0.541 / 0.654 | 7.5 | 9.0 |
| ideal | slow_cold | 6 | m14 | 12.0 | 4.74 / 0.438 | 4.65 / 0.350 | 0.00 / 0.00 | 18.2 | 0.527 / 0.640 | 12.0 | 14.0 |
| ideal | slow_cold | 6 | m14 | 19.0 | 5.52 / 0.631 | 5.39 / 0.512 | 0.00 / 0.00 | 18.4 | 0.513 / 0.626 | 19.0 | 21.6 |
| ideal | slow_cold | 6 | m20 | 4.0 | 0.74 / 0.124 | 0.71 / 0.097 | 0.00 / 0.00 | 17.7 | -0.030 / 0.021 | 4.0 | -0.0 |
| ideal | slow_cold | 6 | m20 | 7.5 | 1.04 / 0.207 | 1.00 / 0.163 | 0.00 / 0.00 | 17.8 | -0.047 / 0.003 | 7.5 | -0.3 |
| ideal | slow_cold | 6 | m20 | 12.0 | 1.34 / 0.305 | 1.27 / 0.243 | 0.00 / 0.00 | 17.9 | -0.061 / -0.011 | 12.0 | -0.9 |
| ideal | slow_cold | 6 | m20 | 19.0 | 1.69 / 0.441 | 1.60 / 0.357 | 0.00 / 0.00 | 18.1 | -0.075 / -0.025 | 19.0 | -1.9 |
| ideal | fast_hot | 1 | m14 | 19.0 | 1.73 / 0.166 | 1.69 / 0.135 | 0.45 / 0.42 | 15.7 | -0.134 / -0.017 | 19.0 | -2.9 |
| ideal | fast_hot | 1 | m14 | 30.0 | 2.25 / 0.253 | 2.18 / 0.205 | 0.48 / 0.44 | 15.8 | -0.154 / -0.036 | 30.0 | -5.7 |
| ideal | fast_hot | 1 | m14 | 45.0 | 2.82 / 0.369 | 2.68 / 0.297 | 0.50 / 0.44 | 15.9 | -0.171 / -0.053 | 45.0 | -10.1 |
| ideal | fast_hot | 1 | m14 | 70.0 | 3.57 / 0.558 | 3.38 / 0.440 | 0.52 / 0.44 | 16.1 | -0.191 / -0.072 | 70.0 | -18.4 |
| ideal | fast_hot | 1 | m20 | 19.0 | 0.43 / 0.122 | 0.40 / 0.099 | 0.03 / 0.05 | 15.7 | -0.180 / -0.126 | 19.0 | -5.8 |
| ideal | fast_hot | 1 | m20 | 30.0 | 0.61 / 0.184 | 0.56 / 0.150 | 0.03 / 0.05 | 15.8 | -0.198 / -0.145 | 30.0 | -10.3 |
| ideal | fast_hot | 1 | m20 | 45.0 | 0.81 / 0.266 | 0.75 / 0.217 | 0.03 / 0.05 | 15.9 | -0.216 / -0.162 | 45.0 | -17.0 |
| ideal | fast_hot | 1 | m20 | 70.0 | 1.11 / 0.395 | 1.01 / 0.324 | 0.03 / 0.05 | 16.0 | -0.235 / -0.181 | 70.0 | -29.1 |
| ideal | fast_hot | 6 | m14 | 19.0 | 1.73 / 0.166 | 1.69 / 0.135 | 0.45 / 0.42 | 15.7 | 0.782 / 0.900 | 19.0 | 32.0 |
| ideal | fast_hot | 6 | m14 | 30.0 | 2.25 / 0.254 | 2.19 / 0.205 | 0.48 / 0.44 | 15.8 | 0.763 / 0.881 | 30.0 | 49.3 |
| ideal | fast_hot | 6 | m14 | 45.0 | 2.81 / 0.371 | 2.72 / 0.296 | 0.50 / 0.44 | 15.9 | 0.746 / 0.864 | 45.0 | 72.4 |
| ideal | fast_hot | 6 | m14 | 70.0 | 3.56 / 0.560 | 3.41 / 0.443 | 0.52 / 0.44 | 16.1 | 0.726 / 0.845 | 70.0 | 110.0 |
| ideal | fast_hot | 6 | m20 | 19.0 | 0.43 / 0.122 | 0.40 / 0.099 | 0.03 / 0.05 | 15.7 | 0.195 / 0.249 | 19.0 | 8.4 |
| ideal | fast_hot | 6 | m20 | 30.0 | 0.61 / 0.184 | 0.56 / 0.150 | 0.03 / 0.05 | 15.8 | 0.177 / 0.230 | 30.0 | 12.2 |
| ideal | fast_hot | 6 | m20 | 45.0 | 0.81 / 0.266 | 0.75 / 0.217 | 0.03 / 0.05 | 15.9 | 0.159 / 0.213 | 45.0 | 16.8 |
| ideal | fast_hot | 6 | m20 | 70.0 | 1.11 / 0.395 | 1.01 / 0.324 | 0.03 / 0.05 | 16.0 | 0.140 / 0.194 | 70.0 | 23.4 |
| real | typical | 1 | m14 | 12.0 | 0.79 / 0.030 | 0.79 / 0.023 | 0.00 / 0.04 | 17.2 | -0.188 / -0.072 | 6.3 | -2.8 |
| real | typical | 1 | m14 | 19.0 | 0.79 / 0.030 | 0.79 / 0.023 | 0.00 / 0.04 | 17.2 | -0.188 / -0.072 | 9.6 | -4.1 |
| real | typical | 1 | m14 | 30.0 | 0.80 / 0.030 | 0.79 / 0.023 | 0.00 / 0.04 | 17.2 | -0.188 / -0.072 | 14.4 | -6.0 |
| real | typical | 1 | m20 | 12.0 | 0.12 / 0.021 | 0.11 / 0.017 | 0.00 / 0.00 | 17.2 | -0.233 / -0.180 | 3.8 | -1.9 |
| real | typical | 1 | m20 | 19.0 | 0.12 / 0.021 | 0.11 / 0.017 | 0.00 / 0.00 | 17.2 | -0.233 / -0.180 | 5.7 | -2.7 |
| real | typical | 1 | m20 | 30.0 | 0.12 / 0.021 | 0.11 / 0.017 | 0.00 / 0.00 | 17.2 | -0.233 / -0.180 | 8.3 | -3.9 |
| real | typical | 6 | m14 | 12.0 | 2.77 / 0.245 | 2.72 / 0.193 | 0.00 / 0.04 | 17.5 | 0.649 / 0.764 | 12.2 | 17.3 |
| real | typical | 6 | m14 | 19.0 | 3.39 / 0.363 | 3.31 / 0.288 | 0.00 / 0.04 | 17.6 | 0.633 / 0.749 | 19.2 | 26.8 |
| real | typical | 6 | m14 | 30.0 | 4.11 / 0.535 | 3.99 / 0.425 | 0.00 / 0.04 | 17.8 | 0.617 / 0.733 | 30.2 | 41.1 |
| real | typical | 6 | m20 | 12.0 | 0.52 / 0.123 | 0.48 / 0.086 | 0.00 / 0.00 | 17.4 | 0.077 / 0.132 | 7.6 | 1.9 |
| real | typical | 6 | m20 | 19.0 | 0.60 / 0.148 | 0.54 / 0.097 | 0.00 / 0.00 | 17.4 | 0.070 / 0.127 | 9.2 | 2.4 |
| real | typical | 6 | m20 | 30.0 | 0.65 / 0.170 | 0.58 / 0.105 | 0.00 / 0.00 | 17.4 | 0.065 / 0.124 | 11.7 | 3.0 |
| real | slow_cold | 1 | m14 | 7.5 | 1.78 / 0.057 | 1.75 / 0.044 | 0.00 / 0.00 | 18.3 | -0.321 / -0.208 | 4.1 | -3.0 |
| real | slow_cold | 1 | m14 | 12.0 | 1.78 / 0.057 | 1.75 / 0.044 | 0.00 / 0.00 | 18.3 | -0.321 / -0.208 | 6.4 | -4.5 |
| real | slow_cold | 1 | m14 | 19.0 | 1.78 / 0.057 | 1.75 / 0.044 | 0.00 / 0.00 | 18.3 | -0.321 / -0.208 | 9.7 | -6.7 |
| real | slow_cold | 1 | m20 | 7.5 | 0.03 / 0.003 | 0.03 / 0.002 | 0.00 / 0.00 | 18.1 | -0.283 / -0.230 | 2.6 | -1.5 |
| real | slow_cold | 1 | m20 | 12.0 | 0.03 / 0.003 | 0.03 / 0.002 | 0.00 / 0.00 | 18.1 | -0.283 / -0.230 | 3.9 | -2.3 |
| real | slow_cold | 1 | m20 | 19.0 | 0.03 / 0.003 | 0.03 / 0.002 | 0.00 / 0.00 | 18.1 | -0.283 / -0.230 | 5.9 | -3.4 |
| real | slow_cold | 6 | m14 | 7.5 | 3.83 / 0.298 | 3.76 / 0.234 | 0.00 / 0.00 | 18.6 | 0.541 / 0.654 | 7.5 | 9.0 |
| real | slow_cold | 6 | m14 | 12.0 | 4.51 / 0.436 | 4.42 / 0.347 | 0.00 / 0.00 | 18.8 | 0.527 / 0.640 | 11.9 | 14.1 |
| real | slow_cold | 6 | m14 | 19.0 | 5.26 / 0.626 | 5.13 / 0.505 | 0.00 / 0.00 | 19.0 | 0.514 / 0.626 | 18.8 | 21.6 |
| real | slow_cold | 6 | m20 | 7.5 | 0.31 / 0.043 | 0.30 / 0.032 | 0.00 / 0.00 | 18.3 | 0.005 / 0.058 | 2.6 | 0.0 |
| real | slow_cold | 6 | m20 | 12.0 | 0.31 / 0.043 | 0.30 / 0.031 | 0.00 / 0.00 | 18.3 | 0.005 / 0.058 | 4.0 | 0.0 |
| real | slow_cold | 6 | m20 | 19.0 | 0.31 / 0.044 | 0.30 / 0.031 | 0.00 / 0.00 | 18.3 | 0.005 / 0.058 | 6.0 | 0.0 |
| real | fast_hot | 1 | m14 | 30.0 | 0.90 / 0.094 | 0.85 / 0.041 | 0.48 / 0.28 | 16.2 | -0.098 / 0.036 | 12.9 | -0.6 |
| real | fast_hot | 1 | m14 | 45.0 | 0.97 / 0.109 | 0.90 / 0.042 | 0.50 / 0.28 | 16.2 | -0.102 / 0.035 | 18.0 | -1.5 |
| real | fast_hot | 1 | m14 | 70.0 | 1.03 / 0.127 | 0.94 / 0.042 | 0.52 / 0.28 | 16.2 | -0.107 / 0.034 | 25.9 | -2.9 |
| real | fast_hot | 1 | m20 | 30.0 | 0.03 / 0.009 | 0.03 / 0.006 | 0.02 / 0.03 | 16.2 | -0.061 / 0.001 | 7.8 | -0.9 |
| real | fast_hot | 1 | m20 | 45.0 | 0.03 / 0.010 | 0.03 / 0.006 | 0.02 / 0.03 | 16.2 | -0.062 / 0.001 | 10.8 | -1.3 |
| real | fast_hot | 1 | m20 | 70.0 | 0.03 / 0.010 | 0.03 / 0.006 | 0.02 / 0.03 | 16.2 | -0.063 / 0.001 | 15.2 | -1.8 |
| real | fast_hot | 6 | m14 | 30.0 | 2.15 / 0.263 | 2.09 / 0.210 | 0.44 / 0.44 | 16.4 | 0.761 / 0.880 | 30.9 | 51.0 |
| real | fast_hot | 6 | m14 | 45.0 | 2.70 / 0.383 | 2.60 / 0.303 | 0.46 / 0.44 | 16.5 | 0.744 / 0.863 | 46.3 | 74.7 |
| real | fast_hot | 6 | m14 | 70.0 | 3.42 / 0.576 | 3.27 / 0.452 | 0.48 / 0.44 | 16.7 | 0.724 / 0.844 | 71.7 | 113.0 |
| real | fast_hot | 6 | m20 | 30.0 | 0.57 / 0.179 | 0.52 / 0.145 | 0.03 / 0.05 | 16.4 | 0.178 / 0.232 | 28.9 | 11.9 |
| real | fast_hot | 6 | m20 | 45.0 | 0.75 / 0.255 | 0.69 / 0.206 | 0.03 / 0.05 | 16.5 | 0.161 / 0.216 | 42.6 | 16.2 |
| real | fast_hot | 6 | m20 | 70.0 | 1.01 / 0.368 | 0.91 / 0.298 | 0.03 / 0.05 | 16.6 | 0.144 / 0.198 | 63.9 | 22.2 |
| double | typical | 6 | m14 | 2.0 | 1.95 / 0.108 | 1.94 / 0.098 | 0.00 / 0.04 | 16.7 | 0.679 / 0.791 | 2.0 | 2.9 |
| double | typical | 6 | m14 | 5.0 | 2.75 / 0.204 | 2.73 / 0.188 | 0.00 / 0.04 | 16.9 | 0.654 / 0.766 | 5.0 | 7.1 |
| double | typical | 6 | m14 | 12.0 | 3.98 / 0.433 | 3.95 / 0.400 | 0.00 / 0.04 | 17.2 | 0.624 / 0.736 | 12.0 | 16.3 |
| double | typical | 6 | m20 | 2.0 | 0.42 / 0.084 | 0.41 / 0.069 | 0.00 / 0.00 | 16.7 | 0.089 / 0.141 | 2.0 | 0.5 |
| double | typical | 6 | m20 | 5.0 | 0.70 / 0.160 | 0.67 / 0.133 | 0.00 / 0.00 | 16.8 | 0.065 / 0.115 | 5.0 | 0.9 |
| double | typical | 6 | m20 | 12.0 | 1.20 / 0.339 | 1.14 / 0.284 | 0.00 / 0.00 | 17.0 | 0.035 / 0.085 | 12.0 | 1.4 |
| double | slow_cold | 6 | m14 | 1.2 | 3.20 / 0.163 | 3.19 / 0.154 | 0.00 / 0.00 | 17.9 | 0.559 / 0.668 | 1.2 | 1.5 |
| double | slow_cold | 6 | m14 | 3.0 | 3.94 / 0.264 | 3.93 / 0.254 | 0.00 / 0.00 | 18.1 | 0.543 / 0.651 | 3.0 | 3.6 |
| double | slow_cold | 6 | m14 | 7.5 | 5.26 / 0.531 | 5.24 / 0.520 | 0.00 / 0.00 | 18.4 | 0.518 / 0.625 | 7.5 | 8.6 |
| double | slow_cold | 6 | m20 | 1.2 | 0.75 / 0.126 | 0.73 / 0.105 | 0.00 / 0.00 | 17.8 | -0.031 / 0.018 | 1.2 | -0.0 |
| double | slow_cold | 6 | m20 | 3.0 | 1.05 / 0.207 | 1.02 / 0.174 | 0.00 / 0.00 | 17.9 | -0.048 / 0.001 | 3.0 | -0.1 |
| double | slow_cold | 6 | m20 | 7.5 | 1.65 / 0.420 | 1.58 / 0.359 | 0.00 / 0.00 | 18.1 | -0.073 / -0.025 | 7.5 | -0.7 |
| double | fast_hot | 6 | m14 | 7.5 | 1.48 / 0.125 | 1.46 / 0.114 | 0.42 / 0.42 | 15.7 | 0.793 / 0.908 | 7.5 | 12.8 |
| double | fast_hot | 6 | m14 | 19.0 | 2.54 / 0.304 | 2.50 / 0.270 | 0.47 / 0.44 | 15.9 | 0.753 / 0.868 | 19.0 | 30.8 |
| double | fast_hot | 6 | m14 | 45.0 | 4.05 / 0.697 | 3.93 / 0.599 | 0.51 / 0.44 | 16.3 | 0.714 / 0.830 | 45.0 | 69.5 |
| double | fast_hot | 6 | m20 | 7.5 | 0.36 / 0.101 | 0.34 / 0.084 | 0.03 / 0.05 | 15.8 | 0.204 / 0.257 | 7.5 | 3.5 |
| double | fast_hot | 6 | m20 | 19.0 | 0.74 / 0.237 | 0.69 / 0.197 | 0.03 / 0.05 | 15.9 | 0.165 / 0.218 | 19.0 | 7.3 |
| double | fast_hot | 6 | m20 | 45.0 | 1.36 / 0.526 | 1.25 / 0.436 | 0.03 / 0.05 | 16.2 | 0.127 / 0.180 | 45.0 | 13.8 |
| aux | fast_hot | 6 | m14 | 30.0 | 2.15 / 0.263 | 2.09 / 0.210 | 0.44 / 0.44 | 16.4 | 0.761 / 0.880 | 30.9 | 51.0 |
| aux | fast_hot | 6 | m10 | 30.0 | 9.11 / 0.269 | 9.09 / 0.266 | 9.97 / 1.57 | 17.1 | 1.019 / 1.156 | 31.6 | 69.5 |
| long_aux | fast_hot | 6 | m14 | 30.0 | 2.14 / 0.264 | 2.07 / 0.210 | 0.06 / 0.09 | 16.6 | 0.761 / 0.880 | 30.9 | 51.0 |
| long_aux | fast_hot | 6 | m10 | 30.0 | 9.16 / 0.289 | 9.13 / 0.267 | 1.56 / 0.34 | 17.4 | 1.017 / 1.155 | 31.6 | 69.4 |
| two_drop_aux | fast_hot | 6 | m14 | 30.0 | 2.16 / 0.264 | 2.09 / 0.210 | 0.07 / 0.11 | 16.4 | 0.761 / 0.880 | 30.9 | 51.0 |
| two_drop_aux | fast_hot | 6 | m10 | 30.0 | 9.27 / 0.290 | 9.23 / 0.267 | 19.10 / 0.65 | 17.1 | 1.017 / 1.155 | 31.6 | 69.4 |
| open | typical | 6 | m14 | 19.0 | 17.71 / 64.613 | 17.03 / 63.933 | 0.00 / 0.00 | 84.9 | 0.120 / 0.219 | 16.8 | 6.0 |
| w4 | typical | 6 | m14 | 7.5 | 1.86 / 0.107 | 1.83 / 0.081 | 0.00 / 0.04 | 14.3 | 0.664 / 0.780 | 7.5 | 10.8 |
| w4 | typical | 6 | m14 | 12.0 | 2.29 / 0.161 | 2.25 / 0.123 | 0.00 / 0.04 | 14.3 | 0.648 / 0.764 | 12.0 | 17.0 |
| w4 | typical | 6 | m14 | 19.0 | 2.77 / 0.239 | 2.71 / 0.183 | 0.00 / 0.04 | 14.4 | 0.632 / 0.749 | 19.0 | 26.2 |
| w4 | typical | 6 | m20 | 7.5 | 0.40 / 0.076 | 0.38 / 0.059 | 0.00 / 0.00 | 14.2 | 0.078 / 0.130 | 7.5 | 1.6 |
| w4 | typical | 6 | m20 | 12.0 | 0.55 / 0.114 | 0.52 / 0.090 | 0.00 / 0.00 | 14.3 | 0.062 / 0.114 | 12.0 | 2.1 |
| w4 | typical | 6 | m20 | 19.0 | 0.73 / 0.169 | 0.69 / 0.134 | 0.00 / 0.00 | 14.3 | 0.046 / 0.098 | 19.0 | 2.7 |
| w8 | typical | 6 | m14 | 12.0 | 3.32 / 0.320 | 3.26 / 0.263 | 0.00 / 0.04 | 19.2 | 0.651 / 0.765 | 12.0 | 17.0 |
| w8 | typical | 6 | m14 | 19.0 | 4.08 / 0.477 | 3.99 / 0.393 | 0.00 / 0.04 | 19.4 | 0.635 / 0.749 | 19.0 | 26.3 |
| w8 | typical | 6 | m14 | 30.0 | 4.96 / 0.705 | 4.83 / 0.582 | 0.00 / 0.04 | 19.6 | 0.619 / 0.733 | 30.0 | 40.6 |
| w8 | typical | 6 | m20 | 12.0 | 0.87 / 0.228 | 0.83 / 0.185 | 0.00 / 0.00 | 19.1 | 0.063 / 0.114 | 12.0 | 2.1 |
| w8 | typical | 6 | m20 | 19.0 | 1.17 / 0.338 | 1.11 / 0.277 | 0.00 / 0.00 | 19.2 | 0.047 / 0.099 | 19.0 | 2.8 |
| w8 | typical | 6 | m20 | 30.0 | 1.55 / 0.498 | 1.45 / 0.411 | 0.00 / 0.00 | 19.4 | 0.031 / 0.083 | 30.0 | 3.4 |

| Variant | Corner | Stage | Power | best Vc V | Ic for best Vc, shunt / series nA |
|---|---|---|---|---|---|
| ideal | typical | 1 | m14 | 0.350 | 26.4 / 18.4 |
| ideal | typical | 1 | m20 | 0.350 | 18.8 / 18.1 |
| ideal | typical | 6 | m14 | 0.350 | 26.3 / 18.4 |
| ideal | typical | 6 | m20 | 0.350 | 18.8 / 18.1 |
| ideal | slow_cold | 1 | m14 | 0.450 | 13.4 / 8.5 |
| ideal | slow_cold | 1 | m20 | 0.450 | 8.9 / 8.4 |
| ideal | slow_cold | 6 | m14 | 0.450 | 13.3 / 8.5 |
| ideal | slow_cold | 6 | m20 | 0.450 | 8.9 / 8.4 |
| ideal | fast_hot | 1 | m14 | 0.225 | 45.7 / 34.5 |
| ideal | fast_hot | 1 | m20 | 0.225 | 34.3 / 34.0 |
| ideal | fast_hot | 6 | m14 | 0.225 | 45.7 / 34.5 |
| ideal | fast_hot | 6 | m20 | 0.225 | 34.3 / 34.0 |
| real | typical | 1 | m14 | 0.350 | outside 12 to 30 / outside 12 to 30 |
| real | typical | 1 | m20 | 0.350 | outside 12 to 30 / outside 12 to 30 |
| real | typical | 6 | m14 | 0.350 | 27.3 / 18.3 |
| real | typical | 6 | m20 | 0.350 | outside 12 to 30 / outside 12 to 30 |
| real | slow_cold | 1 | m14 | 0.450 | outside 7 to 19 / outside 7 to 19 |
| real | slow_cold | 1 | m20 | 0.450 | outside 7 to 19 / outside 7 to 19 |
| real | slow_cold | 6 | m14 | 0.450 | 14.2 / 8.5 |
| real | slow_cold | 6 | m20 | 0.450 | outside 7 to 19 / outside 7 to 19 |
| real | fast_hot | 1 | m14 | 0.225 | outside 30 to 70 / outside 30 to 70 |
| real | fast_hot | 1 | m20 | 0.225 | outside 30 to 70 / outside 30 to 70 |
| real | fast_hot | 6 | m14 | 0.225 | 45.9 / 33.6 |
| real | fast_hot | 6 | m20 | 0.225 | 36.3 / 35.5 |
| double | typical | 6 | m14 | 0.350 | outside 2 to 12 / 8.0 |
| double | typical | 6 | m20 | 0.350 | 8.5 / 7.9 |
| double | slow_cold | 6 | m14 | 0.450 | 6.6 / 3.5 |
| double | slow_cold | 6 | m20 | 0.450 | 4.0 / 3.6 |
| double | fast_hot | 6 | m14 | 0.225 | 23.5 / 16.2 |
| double | fast_hot | 6 | m20 | 0.225 | 16.5 / 16.0 |
| aux | fast_hot | 6 | m14 | 0.225 | one current / one current |
| aux | fast_hot | 6 | m10 | 0.225 | one current / one current |
| long_aux | fast_hot | 6 | m14 | 0.225 | one current / one current |
| long_aux | fast_hot | 6 | m10 | 0.225 | one current / one current |
| two_drop_aux | fast_hot | 6 | m14 | 0.225 | one current / one current |
| two_drop_aux | fast_hot | 6 | m10 | 0.225 | one current / one current |
| open | typical | 6 | m14 | 0.350 | one current / one current |
| w4 | typical | 6 | m14 | 0.350 | outside 7 to 19 / 18.2 |
| w4 | typical | 6 | m20 | 0.350 | 18.5 / 18.1 |
| w8 | typical | 6 | m14 | 0.350 | 27.2 / 18.7 |
| w8 | typical | 6 | m20 | 0.350 | 19.1 / 18.2 |
