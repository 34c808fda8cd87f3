# Cold start at -20 dBm

A rectifier whose compensation comes from the RF swing could stay locked at zero when it starts from empty
storage at the weakest corner (design review DR-7). We ran the rectifier alone from every node at 0 V, at
-20 dBm through the T network into 1 Mohm and the storage pad, at slow_cold, for 6 us (`make cold_start`,
study/coldstart/cold_start.tcl, gear at a 20 ps step as in the RF benches). The figures come from the
schematic of the first-cut rectifier, at the commit that adds this note.

| Time | Storage |
|---|---|
| 1 us | -1.0 mV |
| 2 us | -1.3 mV |
| 3 us | -1.5 mV |
| 4 us | -1.5 mV |
| 5 us | -1.4 mV |
| 6 us | -1.3 mV |

The compensation of the first and the last shunt device reads -1.4 and -3.9 mV at the end of the run.

- Storage does not leave zero within 6 us, and no gate gathers any compensation. The Vc study measured the
  present pump charging a gate at 0.4 mV/us from Vc = 0 at slow_cold (doc/vc_study.md), so at least hundreds
  of microseconds would pass before the chain conducts forward, far beyond an RF run's budget.
- Storage sits about 1.3 mV below zero, about 1.3 nA flowing out of it into the load. The cause has not been
  traced. A well or junction path of the first stage is the first suspect.
- The run therefore shows a start that has not begun, not a lock-up proven. DR-7 stays open until the
  compensation of doc/comp_study.md has a working pump and the cold start runs long enough to show storage
  leaving zero, for example on a PMU-free chain with a slower load.
