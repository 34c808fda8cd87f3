# maple-wick

maple-wick is a 2.4 GHz RF energy-harvesting front end on IHP SG13G2 for batteryless smart-building sensors. A 12-stage Dickson rectifier of sg13_lv PMOS with adaptive threshold compensation turns RF power from a 50 ohm antenna into charge on the storage pad. A small power-management section on the storage node reports power-good, clamps the storage node below 3.0 V and lets a tester isolate the rectifier. The front end has no clocked logic and no trim.

```
 antenna  50 ohm   T network (off chip)              chip
   Vs ---/\/\/---+--L1--+--L2--+----- RFIN --> rectifier --+-- VSTOR (pad, storage)
                        C1                    12 stages    |
                        |                                  +--> limiter (shunt NMOS to VSS)
                       VSS                                 |
           iref --pbias--> vref --vref--+                  +--> divider --tap_pg--> pgood --> PG
                                        +--> pgood         |            --tap_lim--> limiter
                                        +--> limiter       +--> testmode load switch --> VOUT (load)
           TM --> testmode --tmi/tmb--> iref, vref, divider, pgood, limiter, load switch
```

## Results

RESULTS_TABLE

## Use

Run the whole chip at -14 dBm at the typical corner and print PCE on VOUT, the storage level and PG over storage:

    make chip

Run the tests (the Tcl measurement tests, then `signoff run` on every configuration in signoff/):

    make test

`.ci/run` installs what is missing and calls `make test`. CI_TIME

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every simulation |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | device models |
| tclsh 8.6 | measurement scripts, generators and tests |
| GNU make | the commands above |
| `signoff` | the project's sign-off |

Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands in signoff/pending. Because the front end has no clocked logic, the specification's logic items (the Icarus reset test, the OpenROAD flow and the logic fault) do not apply.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the pmu and maple_wick levels that connect them |
| benches/ | ngspice decks, one per bench of the configuration; benches/include holds the T network and generated presets |
| scripts/ | Tcl measurements run after a deck (PCE with the drift rule, S11, lv stress, PG thresholds, phase margin) |
| tests/ | tests of the measurements; tests/cases holds their inputs |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table and one note per design failure |
