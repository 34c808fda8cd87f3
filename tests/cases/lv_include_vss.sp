* lvpairs.tcl include case: one sg13_lv device of the stage has its source and body on vss
.subckt rectifier_stage dp dn rfin nsink vss
XM1 a g vss vss sg13_lv_nmos w=1u l=0.13u
.ends rectifier_stage
