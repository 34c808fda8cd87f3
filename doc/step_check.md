# RF step check

The RF benches integrate with gear at a 20 ps step, about 21 points per RF cycle. We checked that step once
against 10 ps on pce_m14 at typical, and ran trapezoidal integration at 20 ps beside it, because the Vc study
found gear damping at the rectifier's input (doc/failures/rf_step_gear_damping.md).

`make step_check` reruns the deck that `signoff sim signoff/maple_wick.toml pce_m14 --corner typical` writes,
at the upper gate preset (0.32 V) only, for 5 us, and reads the last window of 1200 RF cycles. The figures
below come from the schematic, at the commit that adds study/step/step_check.tcl.

| Run | PCE | Storage | Power at RFIN | Network loss | Storage drift, last 2 us |
|---|---|---|---|---|---|
| gear, 20 ps | 9.707% | 1.9645 V | 16.61 uW | 22.64 uW | -3.1 mV/us |
| gear, 10 ps | 9.704% | 1.9655 V | 15.20 uW | 24.05 uW | -6.4 mV/us |
| trap, 20 ps | 10.029% | 1.9966 V | 16.17 uW | 22.86 uW | -4.0 mV/us |

- Halving the step moves PCE by 0.003 points, so the 20 ps step holds for PCE and storage.
- The power read at RFIN moves by 9% between 20 and 10 ps. The split between network loss and rectifier
  efficiency that the benches print is therefore good to about 10%, while their sum is not affected.
- Trapezoidal integration at the same step reads 0.32 points more PCE and 32 mV more storage. The Vc study
  saw gear at 20 ps read 9% more input power into one stage than a 5 ps step. Which of the two the full chain
  follows at a finer step has not been run here, so the benches keep gear and the question stays on the
  pending list.
- The drift is that of this preset over the last 2 us, which is why the bench's own drift rule gives no PCE at
  this corner.
