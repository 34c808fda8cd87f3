.subckt pmu vstor vout pg tm vss
Xtest tm vstor vout tmi tmb vss testmode
Xiref vstor tmi tmb pbias nbias ready vss iref
Xvref vstor pbias tmi vref vss vref
Xdiv vstor tmb pg tap_pg tap_lim vss divider
Xpg vstor pbias tmi tmb ready tap_pg vref pg vss pgood
Xlim vstor pbias tmi tmb pg tap_lim vref vss limiter
Xwpb pbias vss cparasitic c=15f       ; bias bus to four blocks
Xwvr vref vss cparasitic c=10f        ; reference to two comparators
Xwtm tmi vss cparasitic c=10f
Xwtb tmb vss cparasitic c=10f
.ends pmu
