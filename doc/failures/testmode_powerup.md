# tmi glitch at power-up

**What failed.** With TM open and storage ramping from 0 to 2.5 V in 10 us, the two-inverter buffer let tmi rise to about 1 V before it settled low. That would cut every block's bias for a moment.

**Cause.** Below a volt neither inverter resolves, and tmb, the first inverter's output, lagged the ramp.

**Fix.** A 100 fF capacitor from storage to tmb lifts tmb with the ramp, and a keeper PMOS gated by tmi latches tmb high once tmi is low. The peak of tmi is now under 60 mV at every corner.
