* lvpairs.tcl include case: a stage with 9 distinct sg13_lv node pairs and a vref with 6
.subckt rectifier_stage dp dn rfin nsink vss
XM1 a g dp dn sg13_lv_pmos w=6u l=0.13u
XM2 a g g dn sg13_lv_pmos w=0.15u l=0.13u ; replica, its pairs also belong to XM1
XM3 dn h rfin dn sg13_lv_nmos w=1u l=0.13u
XM4 g k nsink vss sg13_hv_nmos w=1u l=2u
.ends rectifier_stage

.subckt vref vstor pbias tmi vref vss
XML drain gate vref vss sg13_lv_nmos w=26u l=1.62u
XMH gate gate vss vss sg13_hv_nmos w=10u l=10u
.ends vref
