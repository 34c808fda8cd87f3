.subckt rectifier_stage dp dn rfin nsink vss
Xcc a rfin cap_cmim w=1u l=1u
XMs a gs dp dn sg13_lv_pmos w=1u l=0.13u
XNs ks nsink vss vss sg13_hv_nmos w=1u l=2u
XBs gs ks vss schottky_nbl1
XMr dn gr a dn sg13_lv_pmos w=1u l=0.13u
XNr kr nsink vss vss sg13_hv_nmos w=1u l=2u
XBr gr kr vss schottky_nbl1
.ends rectifier_stage

.subckt rectifier rfin vstor nsink vss
X1 vss d1 rfin nsink vss rectifier_stage
X2 d1 d2 rfin nsink vss rectifier_stage
X3 d2 d3 rfin nsink vss rectifier_stage
X4 d3 d4 rfin nsink vss rectifier_stage
X5 d4 d5 rfin nsink vss rectifier_stage
X6 d5 d6 rfin nsink vss rectifier_stage
X7 d6 d7 rfin nsink vss rectifier_stage
X8 d7 d8 rfin nsink vss rectifier_stage
X9 d8 d9 rfin nsink vss rectifier_stage
X10 d9 d10 rfin nsink vss rectifier_stage
X11 d10 d11 rfin nsink vss rectifier_stage
X12 d11 vstor rfin nsink vss rectifier_stage
.ends rectifier
