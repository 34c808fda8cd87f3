.subckt cbias rfin vstor tm nsink vss
XMa nbias nbias vss vss sg13_hv_nmos w=1u l=2u
XMb pbias pbias vstor vstor sg13_hv_pmos w=1u l=2u
XR nbias pbias vss rhigh w=0.5u l=10u
XMc nsink nsink vss vss sg13_hv_nmos w=1u l=2u
.ends cbias
