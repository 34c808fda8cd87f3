# The chain does not start from empty storage even with its sinks running

**What failed.** The start bench (benches/start.sp: every capacitor empty, -14 dBm through the T network,
the RFIN and storage pads and 1 Mohm) was run at slow_cold with cbias replaced by an ideal 4.5 nA copy into
the sink master, so that every sink carried its full current from the first cycle. Storage reached 12 mV
and stood at 6 mV after 4 us (`signoff sim signoff/maple_wick.toml start --corner slow_cold` in a copy of the
project at commit a6f62e4 with that stand-in, schematic). The ideal copy is a stand-in for the test only and
is not part of the product.

**Cause.** With every stage node at 0 V each gate is in the place of stage 1 (doc/failures/stage_blocked_low_hold.md):
its hold node must sit below VSS to reach any compensation, and the Schottky in front of each sink blocks
exactly that. A sink on VSS, however strong, cannot compensate a chain whose nodes are all near VSS, so a
reference that runs from the first cycle does not start the chain either.

**Fix.** Open. The start needs a path that pulls gates below their n terminals without the sinks, for example
a weak RF pump per gate that is switched off once nsink is live, or a negative rail for the sinks
(architecture, bottom stages at -20 dBm). Until one is built the start row stays pending.
