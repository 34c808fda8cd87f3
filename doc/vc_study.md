# Vc study

The study sets what the gate compensation must deliver. One stage is simulated with its compensation Vc held
by an ideal source across each hold capacitor, and the main width, Vc, corner and input power are swept. Each
point is reduced to the stage's share of a whole rectifier and to the efficiency of an ideal Q = 20 network in
front of twelve such stages. Every figure here comes from the schematic with the kit's models, from
`make vc_study` (study/vc/) at commit 80c1e73. The summary columns "within 1 point" and "reverse charge" were
printed from the same runs by `tclsh study/vc/sweep.tcl table` at commit 002211e.

## Bench

The stage (`vc_stage` in study/vc/forced_stage.sp) is `rectifier_stage` with its pump and clamp removed and a
source of Vc across each hold capacitor, so the gate follows its n terminal exactly with Vc below it. The
auxiliary hv devices stay. Cc, the hold capacitors and their plate loads scale with the main width, so a(k)
keeps about 89% of the RFIN swing at every width. The fingers are 4 um wide, except at 6 um (two of 3 um).

d(k-1) and d(k) are held by sources at the per-stage conditions below, with d(k-1) placed so the stage sits
in the middle of the chain. RFIN is driven by a staircase of nine amplitudes, 80 ns each (120 ns for the
first). Each level is read over its last 96 RF cycles: the current into d(k), the RF power taken, the
quadrature part of the RFIN current, the a(k) amplitude, and the forward and reverse channel charge of both
main devices (forward is the p terminal above n, as in the stage bench).

| Condition | Storage | Step | Load current | Available power | Product needed |
|---|---|---|---|---|---|
| -14 dBm | 2.19 V | 0.1825 V | 2.19 uA | 39.8 uW | 12% |
| -20 dBm | 0.90 V | 0.075 V | 0.90 uA | 10.0 uW | 8.1% |

The operating point is the amplitude at which the stage delivers the load current, interpolated in ln(I)
between the two levels that bracket it. There the stage's efficiency is the load current times the step over
the RF power. For twelve stages Rp is the stage's Va^2/2P divided by 12, and Cin is twelve stage capacitances
(Cc plate included) plus the 0.15 pF pad and the 20 fF RFIN feed. The network passes
1/(1 + (Qin + Qm)/20) with Qin = w Cin Rp, Rs = Rp/(1 + Qin^2) and Qm = sqrt(50/Rs - 1). The product of the
two is the PCE the chain would reach with a network matched at that point. A product above the needed value
means the chain reaches the storage level with power to spare.

Widths are 4, 6, 8, 12, 16, 24 and 32 um, and Vc runs from 0.050 to 0.500 V in 25 mV steps, at typical,
fast_hot and slow_cold. Each run is one ngspice deck per corner, power and width, with a loop over Vc. The 42
decks take about 20 minutes on two cores.

Note the following about the method:
- The decks integrate with `method=trap` at a 20 ps step. Gear at 20 ps read 9% more RF power than a 5 ps
  step on the same point, while trap at 20 ps agreed within 0.2% (doc/failures/rf_step_gear_damping.md).
- A point is flagged in the full table when the current of the two halves of a window differs by more than
  2%. Of 798 points 20 are flagged, all at 12 um or wider and at least 0.15 V away from that width's best Vc
  (mostly slow_cold at low Vc, where the stage needs RFIN above 0.5 V).
- A direct run of 8 um, Vc 0.350 V at the interpolated 0.259 V (typical, -14 dBm) gave 2.281 uA against the
  2.19 uA aimed at, 28.2% stage efficiency against 27.5% in the table and 19.8 fF per stage (0.408 pF for
  twelve) against 0.410 pF. Interpolation therefore costs about 4% in current and under a point of
  rectifier efficiency.
- With the series Vc source reversed in a copy of the stage (16 um, Vc 0.300 V, RFIN 0.261 V, typical), the
  current into d(k) fell from 2.296 uA to -0.75 nA and the RF power from 1.305 uW to 0.240 uW.
- The network is ideal and retuned at every point, and the compensation's own load on a(k) is absent. At
  16 um and typical the study's Cin is 0.578 pF against the first cut's measured 0.64 pF, and the gap is
  about the present pump, clamp and pump capacitors. The products are therefore ceilings for a chain whose
  compensation adds nothing to Cin.

## Results

Best Vc for each width, corner and power. "within 1 point" is the Vc range whose product lies within one
percentage point of the best, and the reverse charge is that of the shunt and series devices per RF cycle.

| Corner | Power | W um | Vc V | within 1 point V | Va RFIN V | reverse charge fC | Rp ohm | Cin pF | Qin | rectifier % | network % | product % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | m14 | 4 | 0.350 | 0.325 to 0.375 | 0.306 | 0.171 / 0.148 | 2845 | 0.322 | 13.8 | 29.2 | 56.6 | 16.5 |
| typical | m14 | 6 | 0.350 | 0.300 to 0.375 | 0.277 | 0.243 / 0.222 | 2233 | 0.361 | 12.2 | 28.0 | 59.3 | 16.6 |
| typical | m14 | 8 | 0.350 | 0.300 to 0.350 | 0.259 | 0.309 / 0.294 | 1923 | 0.410 | 11.9 | 27.5 | 59.7 | 16.4 |
| typical | m14 | 12 | 0.325 | 0.300 to 0.325 | 0.254 | 0.244 / 0.232 | 2014 | 0.494 | 15.0 | 29.9 | 53.8 | 16.1 |
| typical | m14 | 16 | 0.300 | 0.300 to 0.325 | 0.261 | 0.174 / 0.161 | 2226 | 0.578 | 19.4 | 31.4 | 47.5 | 14.9 |
| typical | m14 | 24 | 0.300 | 0.275 to 0.325 | 0.244 | 0.249 / 0.241 | 1828 | 0.747 | 20.6 | 29.5 | 45.6 | 13.5 |
| typical | m14 | 32 | 0.275 | 0.275 to 0.325 | 0.250 | 0.175 / 0.166 | 2117 | 0.913 | 29.2 | 32.5 | 37.4 | 12.2 |
| typical | m20 | 4 | 0.350 | 0.325 to 0.375 | 0.177 | 0.132 / 0.116 | 3377 | 0.322 | 16.4 | 17.6 | 52.4 | 9.2 |
| typical | m20 | 6 | 0.350 | 0.325 to 0.350 | 0.154 | 0.189 / 0.174 | 2483 | 0.363 | 13.6 | 16.9 | 56.8 | 9.6 |
| typical | m20 | 8 | 0.325 | 0.300 to 0.350 | 0.159 | 0.136 / 0.122 | 2892 | 0.410 | 17.9 | 18.6 | 50.0 | 9.3 |
| typical | m20 | 12 | 0.325 | 0.300 to 0.350 | 0.145 | 0.196 / 0.182 | 2179 | 0.497 | 16.3 | 16.9 | 51.8 | 8.7 |
| typical | m20 | 16 | 0.325 | 0.275 to 0.350 | 0.136 | 0.255 / 0.242 | 1776 | 0.583 | 15.6 | 15.6 | 52.6 | 8.2 |
| typical | m20 | 24 | 0.300 | 0.275 to 0.325 | 0.138 | 0.201 / 0.189 | 2010 | 0.752 | 22.8 | 17.1 | 43.2 | 7.4 |
| typical | m20 | 32 | 0.300 | 0.275 to 0.325 | 0.129 | 0.262 / 0.251 | 1662 | 0.922 | 23.1 | 16.1 | 42.6 | 6.8 |
| fast_hot | m14 | 4 | 0.250 | 0.225 to 0.275 | 0.313 | 0.242 / 0.214 | 2704 | 0.313 | 12.8 | 26.5 | 58.5 | 15.5 |
| fast_hot | m14 | 6 | 0.225 | 0.200 to 0.250 | 0.300 | 0.215 / 0.190 | 2544 | 0.351 | 13.5 | 27.2 | 57.1 | 15.5 |
| fast_hot | m14 | 8 | 0.225 | 0.175 to 0.250 | 0.283 | 0.273 / 0.249 | 2187 | 0.397 | 13.1 | 26.2 | 57.5 | 15.0 |
| fast_hot | m14 | 12 | 0.225 | 0.175 to 0.225 | 0.259 | 0.387 / 0.373 | 1747 | 0.479 | 12.6 | 25.0 | 57.9 | 14.5 |
| fast_hot | m14 | 16 | 0.200 | 0.175 to 0.225 | 0.262 | 0.303 / 0.288 | 1916 | 0.560 | 16.2 | 26.8 | 51.8 | 13.9 |
| fast_hot | m14 | 24 | 0.175 | 0.150 to 0.200 | 0.261 | 0.262 / 0.248 | 1986 | 0.720 | 21.6 | 27.9 | 44.6 | 12.4 |
| fast_hot | m14 | 32 | 0.175 | 0.150 to 0.200 | 0.248 | 0.337 / 0.330 | 1723 | 0.882 | 22.9 | 26.8 | 42.8 | 11.5 |
| fast_hot | m20 | 4 | 0.250 | 0.200 to 0.275 | 0.180 | 0.189 / 0.169 | 3014 | 0.314 | 14.3 | 15.0 | 55.8 | 8.4 |
| fast_hot | m20 | 6 | 0.225 | 0.200 to 0.250 | 0.173 | 0.169 / 0.151 | 2933 | 0.352 | 15.6 | 15.8 | 53.6 | 8.5 |
| fast_hot | m20 | 8 | 0.225 | 0.175 to 0.250 | 0.160 | 0.214 / 0.197 | 2418 | 0.399 | 14.5 | 15.3 | 55.0 | 8.4 |
| fast_hot | m20 | 12 | 0.200 | 0.175 to 0.225 | 0.159 | 0.186 / 0.171 | 2514 | 0.481 | 18.2 | 16.2 | 49.3 | 8.0 |
| fast_hot | m20 | 16 | 0.200 | 0.150 to 0.225 | 0.149 | 0.243 / 0.227 | 2031 | 0.563 | 17.2 | 14.8 | 50.3 | 7.4 |
| fast_hot | m20 | 24 | 0.175 | 0.150 to 0.225 | 0.150 | 0.211 / 0.196 | 2178 | 0.726 | 23.8 | 15.7 | 42.3 | 6.6 |
| fast_hot | m20 | 32 | 0.175 | 0.125 to 0.225 | 0.142 | 0.275 / 0.260 | 1766 | 0.890 | 23.7 | 14.1 | 42.1 | 5.9 |
| slow_cold | m14 | 4 | 0.450 | 0.425 to 0.475 | 0.294 | 0.158 / 0.136 | 2737 | 0.331 | 13.6 | 30.4 | 56.8 | 17.3 |
| slow_cold | m14 | 6 | 0.450 | 0.425 to 0.450 | 0.264 | 0.220 / 0.202 | 2191 | 0.372 | 12.3 | 30.2 | 59.1 | 17.9 |
| slow_cold | m14 | 8 | 0.450 | 0.425 to 0.450 | 0.247 | 0.281 / 0.270 | 1872 | 0.422 | 11.9 | 29.4 | 59.6 | 17.5 |
| slow_cold | m14 | 12 | 0.425 | 0.400 to 0.425 | 0.245 | 0.203 / 0.193 | 1999 | 0.509 | 15.4 | 31.9 | 53.2 | 17.0 |
| slow_cold | m14 | 16 | 0.400 | 0.400 to 0.425 | 0.251 | 0.129 / 0.120 | 2280 | 0.596 | 20.5 | 34.7 | 46.1 | 16.0 |
| slow_cold | m14 | 24 | 0.400 | 0.375 to 0.425 | 0.237 | 0.187 / 0.180 | 1891 | 0.772 | 22.0 | 32.3 | 44.0 | 14.2 |
| slow_cold | m14 | 32 | 0.400 | 0.375 to 0.425 | 0.228 | 0.242 / 0.240 | 1658 | 0.947 | 23.7 | 30.7 | 42.0 | 12.9 |
| slow_cold | m20 | 4 | 0.450 | 0.425 to 0.475 | 0.167 | 0.120 / 0.106 | 3282 | 0.331 | 16.4 | 19.1 | 52.4 | 10.0 |
| slow_cold | m20 | 6 | 0.450 | 0.425 to 0.450 | 0.148 | 0.171 / 0.157 | 2427 | 0.373 | 13.6 | 18.1 | 56.6 | 10.2 |
| slow_cold | m20 | 8 | 0.425 | 0.425 to 0.450 | 0.152 | 0.112 / 0.101 | 2920 | 0.422 | 18.6 | 20.5 | 49.0 | 10.0 |
| slow_cold | m20 | 12 | 0.425 | 0.400 to 0.450 | 0.138 | 0.162 / 0.150 | 2253 | 0.512 | 17.4 | 19.1 | 50.3 | 9.6 |
| slow_cold | m20 | 16 | 0.425 | 0.400 to 0.425 | 0.129 | 0.209 / 0.199 | 1872 | 0.601 | 17.0 | 18.3 | 50.6 | 9.2 |
| slow_cold | m20 | 24 | 0.400 | 0.375 to 0.425 | 0.133 | 0.150 / 0.140 | 2206 | 0.776 | 25.8 | 20.1 | 40.3 | 8.1 |
| slow_cold | m20 | 32 | 0.400 | 0.375 to 0.425 | 0.125 | 0.194 / 0.186 | 1864 | 0.953 | 26.8 | 19.4 | 39.2 | 7.6 |

The shunt device's reverse charge per cycle at 8 um and -14 dBm shows where the product turns. Beyond the
optimum the reverse charge grows faster than the network gains from the lower Rp. The net charge at the load
current is 0.913 fC per cycle.

| Vc V | typical: reverse fC / product % | fast_hot: reverse fC / product % | slow_cold: reverse fC / product % |
|---|---|---|---|
| 0.200 | 0.010 / 10.7 | 0.166 / 15.0 | 0.000 / 7.4 |
| 0.250 | 0.031 / 13.1 | 0.445 / 14.6 | 0.001 / 8.9 |
| 0.300 | 0.097 / 15.6 | 1.157 / 11.5 | 0.005 / 10.9 |
| 0.350 | 0.309 / 16.4 | 2.793 / 6.7 | 0.019 / 13.5 |
| 0.400 | 0.977 / 11.4 | 6.034 / 3.0 | 0.073 / 16.4 |
| 0.450 | 2.634 / 7.3 | 10.952 / 2.0 | 0.281 / 17.5 |

What the study shows:
- Every corner has its own Vc. At 6 to 8 um the best Vc is 0.225 V at fast_hot, 0.325 to 0.350 V at
  typical and 0.425 to 0.450 V at slow_cold, with a window of about +/-25 mV. No single Vc serves all three:
  0.300 V gives 15.6, 11.5 and 10.9% at typical, fast_hot and slow_cold (8 um, -14 dBm), and 0.350 V gives
  16.4, 6.7 and 13.5%.
- The best Vc is the same within 25 mV at -14 and at -20 dBm, so the compensation needs no power dependence
  in that range. It must follow the corner.
- At the optimum the reverse charge of each device is 0.10 to 0.39 fC per cycle at every corner, width and
  power (the net charge is 0.913 fC at -14 dBm and 0.375 fC at -20 dBm), while the Vc that gives it spreads
  over 0.225 V. The right level is a reverse leakage, not a voltage, and a replica of the main device can
  hold a leakage.
- Narrow devices win. The best products are at 6 um (16.6% typical, 15.5% fast_hot, 17.9% slow_cold at
  -14 dBm, and 9.6, 8.5 and 10.2% at -20 dBm), with 4 and 8 um within a point. Above 12 um Cin grows faster
  than Rp falls, and 32 um loses 4 to 5 points at -14 dBm. At 6 to 8 um Cin is 0.35 to 0.42 pF and Qin 11.9
  to 18.6.
- With the corner's own Vc the -14 dBm target (14% in the schematic) is met at every corner for 4 to 12 um,
  and 0.9 V at -20 dBm (8.1%) for 4 to 8 um, before the compensation's own load.
- The margin is small. At 8 um, typical, -14 dBm, 50 fF more Cin (about 4 fF a stage) raises Qin from 11.9
  to 13.4 and takes the network from 59.6 to 56.7%, about one point of product. The compensation's own
  load on a(k) and RFIN must be counted in those terms.
- At the optimum a(k) swings 0.22 to 0.26 V at -14 dBm and 0.13 to 0.15 V at -20 dBm (6 and 8 um). The
  compensation must reach 0.45 V at slow_cold from about 0.13 V of swing.

## The present pump

`tclsh study/vc/pump.tcl` (part of `make vc_study`, commit 80c1e73) runs the product's `rectifier_stage`, with
its own pump and clamp, for 4 us from gate presets of 0, 0.20 and 0.40 V at the per-stage conditions, with
RFIN set to leave about 0.12 V (-20 dBm) or 0.23 V (-14 dBm) at a(k). Drift is over the last microsecond,
rising positive.

| Corner | Power | a(k) V | Preset V | Vc shunt / series at 4 us V | Drift mV/us | Current into d(k) nA |
|---|---|---|---|---|---|---|
| slow_cold | -20 dBm | 0.118 | 0.00 | 0.002 / 0.001 | +0.40 / +0.31 | -0.2 |
| slow_cold | -20 dBm | 0.118 | 0.20 | 0.199 / 0.200 | -0.09 / +0.04 | 1.0 |
| slow_cold | -20 dBm | 0.118 | 0.40 | 0.391 / 0.391 | -2.02 / -2.21 | 301.8 |
| slow_cold | -14 dBm | 0.232 | 0.00 | 0.039 / 0.035 | +1.88 / +1.93 | -0.5 |
| slow_cold | -14 dBm | 0.232 | 0.40 | 0.389 / 0.391 | -2.07 / -2.22 | 1357.7 |
| typical | -20 dBm | 0.117 | 0.00 | 0.018 / 0.017 | +1.81 / +1.99 | -0.2 |
| typical | -20 dBm | 0.117 | 0.40 | 0.351 / 0.349 | -8.40 / -8.74 | 797.3 |
| fast_hot | -20 dBm | 0.116 | 0.00 | 0.048 / 0.050 | +4.87 / +4.61 | 10.0 |
| fast_hot | -20 dBm | 0.116 | 0.40 | 0.257 / 0.251 | -18.40 / -18.98 | 520.0 |

From 0.12 V of swing at slow_cold the present pump holds a preset of 0.20 V (drift under 0.1 mV/us) and
raises Vc from zero at 0.4 mV/us, about 0.08 nA on the 198 fF hold capacitor. Its level is at or below
0.20 V, 0.23 to 0.25 V short of the 0.425 to 0.450 V that corner needs, and it charges about a hundred times
more slowly than the 10 nA that a 1 us settling needs. At every corner a 0.40 V preset decays, and from zero
Vc rises at 0.4 to 11 mV/us, so over a run of a few microseconds the efficiency benches' gate presets set
the level more than the pump does (doc/failures/rectifier_vc_equilibrium.md).

## A compensation that follows the threshold

This is a sketch for the next design and has not been simulated.

The level should be set by a return device that is a replica of the main device rather than by the ceiling
of the pump. The pump then only needs to be a stiff source of charge, with its ceiling above every corner's
level.
- A diode-connected sg13_lv PMOS of the main device's length (0.13 um), source on n and gate and drain on the
  hold node, carries W_r I0 exp(Vc/nUt), which is the main device's own reverse leakage scaled by W_r/W. It
  replaces the l = 10 um clamp, whose threshold does not track the short main device.
- The pump pushes a charge per cycle set by its capacitor and the a(k) swing, so the hold node settles where
  the replica's current equals the pump's. The main device's reverse current is then W/W_r times the pump
  current at every corner, which is the quantity the study finds nearly constant at the optimum.
  From typical to slow_cold this raises Vc by n Ut ln of the I0 ratio, about 0.1 V for a ratio of 20, and
  lowers it by a similar amount to fast_hot, as the table asks.
- The level moves only by n Ut ln of the pump current, about 25 mV for a factor of two, so a pump whose
  current changes by two from -20 to -14 dBm stays inside the window. Without RF the replica discharges the
  hold node to zero (DR-1 unchanged).
- The pump must reach 0.5 V from 0.13 V of swing with its current still flat there, so it needs two or three
  doubler stages with compensated diodes (gates bootstrapped from the hold node, DR-19). Every 4 fF a stage
  that its capacitors add to a(k) costs about a point of product, and it must deliver about 10 nA per gate
  for a 1 us settling. Those two demands conflict, and the next step is to size that pump on the stage
  bench.
- W_r follows from the target: for a pump current Ip and a wanted reverse current of 0.2 to 0.3 fC per
  cycle (0.5 to 0.7 uA), W_r/W is Ip over that current, about 1/50 at Ip = 10 nA, so a 6 um main device needs
  a replica at the kit's minimum width. The replica sits at a source-drain voltage of Vc while the main
  device's reverse peaks reach about twice the a(k) amplitude, and the mismatch of so small a device moves
  Vc by its threshold spread. Both need checking against the +/-25 mV window.

## Running

    make vc_study

prints the full table of every width and Vc (Va at RFIN and at a(k), forward and reverse charges, Rp, Cin,
Qin, rectifier, network and product), the summary above and the pump table. Runs are written under
build/vc_study and build/vc_pump. `tclsh study/vc/sweep.tcl table` and `tclsh study/vc/pump.tcl table`
reprint the tables from those runs.
