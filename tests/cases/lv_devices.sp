* lvpairs.tcl case: sg13_lv devices with 6, 3 and 1 distinct node pairs, one sg13_hv device that is not read
.subckt lvcase top mid bot
XM1 top gate1 mid well sg13_lv_pmos w=1u l=0.13u
XM2 mid gate2 bot bot sg13_lv_nmos
+ w=1u l=0.13u
XM3 top top mid mid sg13_lv_pmos w=1u l=0.13u ; diode, its one pair also belongs to XM1
XM4 top gate1 bot bot sg13_hv_nmos w=1u l=0.45u
.ends lvcase

.subckt hvonly a b
XM1 a a b b sg13_hv_nmos w=1u l=0.45u
.ends hvonly
