# cbias: the sink current reference

cbias sets the current of the 24 Schottky-blocked sinks of the rectifier through the line nsink. Every sink
is a copy of a master device inside cbias, so each sink carries the master's current Ic. The reference runs
from storage, only while RF is present on RFIN and only while TM is low. This first cut holds every no-RF
and test-mode limit, but its reference does not start at -14 dBm, so it gives no sink current yet.

## Circuit

The schematic is spice/cbias.sp: 16 devices besides the wire loads, 13 of them transistors or Schottky
diodes.

- **RF detector.** One Schottky unit with its anode on RFIN charges det_peak to the RF peak less its drop.
  The anode faces RF and the cathode sits on a 6 fF capacitor, because the kit's Schottky carries its
  substrate network on the cathode. A 1.4 Mohm rhigh and an hv diode clamp keep det below 0.8 V at 0 dBm,
  so the lv gate it drives is safe.
- **Reference.** A beta multiplier of hv devices with K = 4 and a 3.6 Mohm rhigh, in moderate to strong
  inversion, where the current falls with mobility and with R squared. It spreads 3.1 times from slow_cold
  to fast_hot, against 2.5 for a weak-inversion core.
- **RF enable.** An lv NMOS in the core's foot with its gate on det. Without RF it passes only its
  leakage. An lv bleeder on nbias, 1.5 times the enable's width over length, keeps the core from idling
  on that leakage at 70 C.
- **Output.** An hv PMOS copies the core current into the master (sg13_hv_nmos w=1u l=2u, diode-connected,
  identical to every sink). An lv tracker on nsink takes the output's leakage without RF.
- **Test mode.** TM high opens the hv PMOS between storage and the core and holds nsink at VSS.

## Figures

From `signoff sim signoff/maple_wick.toml cbias --corner typical,slow_cold,fast_hot --out build/cbias` and
the same for cbias_idle, at commit 85c8e13, schematic. Ic is per sink, the mean of 24 real sinks with their
drains at 0.3 V.

| Figure | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| Ic at -14 dBm, storage at the corner's level (nA) | 7.3e-6 | 5.4e-7 | 5.1e-4 | 4, 7.5, 19 to 2.5 times that |
| Ic at -14 dBm, storage 0, 1, 2 and 3 V, lowest and highest (nA) | 7.3e-6, 7.3e-6 | 5.3e-7, 5.4e-7 | 5.1e-4, 5.1e-4 | |
| Ic at -20 dBm (nA) | 7.3e-6 | 5.4e-7 | 5.1e-4 | |
| Settling after RF arrives (us) | not settled | not settled | not settled | 2 |
| Ic with TM high and -14 dBm (nA) | 7.3e-6 | 5.3e-7 | 5.1e-4 | 0.01 |
| RF power taken at -14 dBm (nW) | 42.1 | 42.2 | 42.9 | about 100 |
| Largest hv pair at 0 dBm (V) | 2.5 | 2.0 | 3.0 | 3.3 |
| Largest lv pair at 0 dBm (V) | 0.67 | 0.73 | 0.61 | 1.5 |
| Detector Schottky reverse at 0 dBm (V) | 4.46 | 4.42 | 4.48 | |
| Ic without RF, 2.5 V, 70 C (nA) | 1.9e-4 | 3.0e-4 | 5.1e-4 | 0.01 |
| Storage current without RF, 2.5 V, 70 C (nA) | 0.0079 | 0.017 | 0.0086 | 2 |
| Storage current with TM high, no RF, 2.5 V, 70 C (nA) | 0.0010 | 0.00045 | 0.0034 | 0.2 |

The largest hv pair at 0 dBm is the storage level itself, across the PMOS wells. The RF load on RFIN is
one Schottky anode, about 1.2 fF with 0.9 fF to the DC cathode.

The core, once started, holds 13.37, 8.36 and 25.90 nA at typical, slow_cold and fast_hot, that is 1.8,
2.1 and 1.4 times the minimums (`signoff sim study/cbias/cbias_study.toml core_start --corner
typical,slow_cold,fast_hot`, a 10 nA start current held for 2 us, schematic). A 1 nA start leaves it at zero.

## Start scheme

There is none that works yet, and doc/failures/cbias_start.md has the reasons and the attempts. The
reference has a stable zero state and needs about 10 nA for 2 us to leave it. At -14 dBm and slow_cold
the only RF signal available within a microsecond is a peak detector's 0.11 to 0.15 V, which turns on an
lv gate but no hv gate. Every lv path that could start the core from storage would see 2 to 3 V while idle.
The local rail of the plan, a few Schottky stages on RFIN, gave 0.05 V after 2 us at slow_cold and took
about 0.5 uW of RF in exploratory decks that are not kept, so it can neither power the reference nor start
it. Driving nsink from empty storage
is therefore not built either.

## Break test

We swapped two mirror inputs once by hand at commit 85c8e13: XMP3's gate moved from pbias to nbias, which
the bleeder holds at VSS, so the output copy turns fully on. cbias_idle at typical and 70 C then read
9764 nA from storage without RF (0.0079 nA intact, limit 2 nA) and 7712 nA per sink (0.00019 nA intact,
limit 0.01 nA), and both rows fail as they should. The test-mode figures did not move, since TM opens the
supply switch ahead of the swapped device. The -14 dBm figures cannot show a break yet, because the
reference does not start.

## Open items

- A start for the reference that an lv-level RF signal can switch, see doc/failures/cbias_start.md.
- The enable was narrowed to W/L 0.2 for the no-RF limit at 70 C. Once a start exists it passes about
  0.1 nA at slow_cold with det at 0.13 V, far short of the 17 nA the core needs, so the enable needs its
  own look then.
- The Schottky of the detector sees 4.4 to 4.5 V in reverse at 0 dBm. The kit gives it no rating.
