# cbias reference does not start at -14 dBm

**What failed.** With -14 dBm at RFIN (0.30 V peak through 1 kohm) and storage at the corner's level, the
sink current stays at 7e-6 nA at typical, 0.023 nA at slow_cold and 5e-4 nA at fast_hot for the whole
2.4 us run, so every minimum-current row and the settling row are missed (benches/cbias.sp, schematic). The
core itself is sound: in study/cbias/core_start.sp a 10 nA start current held for 2 us leaves it at 13.37,
8.36 and 25.90 nA per sink at typical, slow_cold and fast_hot, inside every row, while 1 nA leaves it at
zero (`signoff sim study/cbias/cbias_study.toml core_start --corner typical,slow_cold,fast_hot`).

**Cause.** The beta multiplier has a stable zero state, so it needs a start current of several nA for about
2 us, taken from storage and switched by RF. The only RF signal that exists within a microsecond at
slow_cold is small. A Schottky peak detector on RFIN, loaded only by a gate, reaches 0.114, 0.133 and
0.151 V at 0.5, 1 and 2 us at slow_cold (0.162 to 0.196 V at typical, 0.212 V at fast_hot). A doubler with
its clamp on a coupling capacitor is slower at slow_cold (0.063 V at 0.5 us) and takes 170 to 181 nW of RF
against 38 to 40 nW for the peak detector (`signoff sim study/cbias/cbias_study.toml detector`). Such a
level turns on only an sg13_lv gate, and every sg13_lv path that could pull pbias down sits between storage
and ground while idle, which puts 2 to 3 V across a device rated 1.5 V. An sg13_hv start device needs about
0.5 V on its gate at slow_cold.

Tried on the way, in exploratory ngspice decks of the schematic that are not kept in the repository, so
these figures cannot be remade from it:

- A local rail pumped from RFIN by two to four Schottky doublers with 6 fF couplings reached only 0.05 V
  after 2 us and 0.21 V after 20 us at slow_cold, 0.49 V at typical, and took about 0.5 uW of RF. It
  cannot power an sg13_hv reference, which needs about 1.5 V.
- A coupling capacitor on RFIN with a Schottky clamp to storage and a Schottky from pbias pulled pbias only
  0.16 to 0.24 V below storage at -14 dBm, took 107 to 282 nW of RF, and drove 5.4 uA into the master at
  0 dBm.
- A Schottky or an hv NMOS from the detector into nbias acts as a source follower and lifts nbias only to
  the detector's level less a threshold, 0.01 to 0.2 V.
- A Schottky clamp on an RF node costs about 2.6 uS of substrate loss at 2.4 GHz in the kit's model, about
  50 nW at 0.2 V of swing, so any cathode on an RF node spends half the RF budget.

**Fix.** Open. The start needs a storage-referenced switch that an lv-level RF signal can operate without
an lv device seeing storage while idle, for example an hv cascode whose gate sits near 1.5 V from a bias that
draws well under 1 nA at 70 C. A bias of that size is itself the problem the reference solves, so the next
attempt should look at a small always-on bias of about 0.3 nA with its own start, shared by the detector.
