# RF step check

The RF benches integrate with gear, `reltol=1e-4` and a step of at most 20 ps, about 21 points per RF cycle.
ngspice's truncation-error control (trtol 7) cuts the step below that ceiling most of the time, to about 8 ps
on average in pce_m14. We checked these settings on pce_m14 at typical against finer and fixed steps and
against trapezoidal integration, because the Vc study found gear damping at the rectifier's input
(doc/failures/rf_step_gear_damping.md).

`make step_check` reruns the deck that `signoff sim signoff/maple_wick.toml pce_m14 --corner typical` writes,
at the upper gate preset (0.32 V) only, and reads the last window of 1200 RF cycles. `tclsh
study/step/step_check.tcl VARIANT ...` runs single variants, and `table` reprints them. A trtol of 30 leaves
the ceiling as the step nearly everywhere, so those runs are called fixed below. Every figure comes from the
schematic, with the pce_m14 deck of revision a5e7d9d, which is unchanged since.

## Five microseconds

These runs belong to the first check, made at the commit that added study/step/step_check.tcl. The gear
run at 20 ps was repeated on this revision and gave the same figures to the last digit.

| Run | PCE | Storage | Power at RFIN | Network loss | Storage drift, last 2 us |
|---|---|---|---|---|---|
| gear, 20 ps (the benches) | 9.707% | 1.9645 V | 16.61 uW | 22.64 uW | -3.1 mV/us |
| gear, 10 ps | 9.704% | 1.9655 V | 15.20 uW | 24.05 uW | -6.4 mV/us |
| trap, 20 ps | 10.029% | 1.9966 V | 16.17 uW | 22.86 uW | -4.0 mV/us |

## Two microseconds

| Run | PCE | Storage | Power at RFIN | Network loss | Steps |
|---|---|---|---|---|---|
| gear, 20 ps (the benches) | 9.901% | 1.9840 V | 16.25 uW | 23.05 uW | 254417 |
| gear, 20 ps, KLU | 9.901% | 1.9840 V | 16.25 uW | 23.05 uW | 254417 |
| gear, fixed 20 ps | 8.038% | 1.7888 V | 14.45 uW | 23.77 uW | 100647 |
| gear, fixed 10 ps | 9.964% | 1.9916 V | 15.80 uW | 23.42 uW | |
| gear, fixed 5 ps | 10.043% | 1.9995 V | 16.43 uW | 22.16 uW | |
| trap, 20 ps | 10.204% | 2.0140 V | 16.59 uW | 22.42 uW | 152197 |
| trap, fixed 20 ps | 10.224% | 2.0175 V | 15.94 uW | 23.33 uW | 100012 |
| trap, fixed 5 ps | 10.027% | 1.9979 V | 16.61 uW | 21.77 uW | |
| gear, 20 ps, reltol 1e-3 | 8.007% | 1.7853 V | 15.36 uW | 22.52 uW | 100011 |

Steps are ngspice's transient time points, printed only by the runs made after the step count was added to
the script. In development runs of the same deck over 1.5 us, gear at 20 ps took 355 s of CPU, trap at 20 ps
225 s and a fixed 20 ps step about 150 s, so the cost follows the step count.

What the runs show:
- Gear and trap at a fixed 5 ps agree within 0.016 points (10.043% and 10.027%), so we take about 10.03% as
  the answer of this run.
- The benches' gear at 20 ps reads 0.13 points low. Its error is on the safe side, because the damping
  takes power away.
- Gear at a fixed 20 ps reads 2.0 points low, and gear with reltol 1e-3 reads 1.9 points low for the same
  reason (its truncation-error bound grows with reltol). The truncation-error control, not the 20 ps
  ceiling, keeps the benches accurate, so trtol and reltol must not be relaxed to save time.
- Trap at 20 ps reads 0.18 to 0.20 points high, an error that would flatter a marginal PCE, and it needs
  60% of gear's steps. The benches keep gear.
- KLU gives the same figures and the same step count, and its CPU time was within 2% of the default
  solver's in the development runs, so it does not help.
- The power read at RFIN moves by up to 9% between settings while PCE moves far less. The split between
  network loss and rectifier efficiency that the benches print is good to about 10%.

The CPU time of the RF benches therefore cannot come from the integration settings. It has to come from
shorter runs, which needs a compensation that settles within about 2 us of a preset, and from fewer
transistors per stage.
