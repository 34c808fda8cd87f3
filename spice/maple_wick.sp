.subckt maple_wick rfin vstor vout pg tm vss
Xrect rfin vstor nsink vss rectifier
Xbias rfin vstor tm nsink vss cbias
Xpmu vstor vout pg tm vss pmu
Xwst vstor vss cparasitic c=30f       ; storage bus from the rectifier to the PMU and pad
.ends maple_wick
