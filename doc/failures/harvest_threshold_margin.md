# Harvest stopping short of the PG threshold

**What failed.** The first harvest run at typical ended with storage at 1.69 V and PG low. With the limiter fixed (below) it ended at 1.828 V, still within millivolts of the 1.826 V rising threshold, and PG stayed low.

**Cause.** Two things. The limiter's PG-low level clamp pulled its shunt gate down through a diode-connected NMOS, which mirrored the stack's leakage 800 times into the shunt: 0.58 uA at 1.7 V. And the rising threshold sat 26 mV above the specification's 1.80 V centre while the rectifier, at about 9% PCE, only reaches about 1.85 V on 1 Mohm with the PMU loading it.

**Fix.** The clamp's pull-down is now a long NMOS with its gate on storage (about 1 Mohm), so the limiter draws 5 nA at 1.7 V. The divider ratio was moved so that PG rises at 1.80 V at typical. The rectifier's efficiency is still the real limit and stays on the pending list.
