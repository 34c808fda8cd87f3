pce_m14: rectifier at -14 dBm, 2.4 GHz, through the T network into 1 Mohm

.param pav_dbm=-14 freq=2.4g
.param vs_pk={sqrt(8*50*1e-3*pwr(10,pav_dbm/10))}
.param vstor0=2.05 vc0=0.30 va0=0.29

* SOURCE AND MATCH
Vsrc src 0 sin(0 {vs_pk} {freq})
Rsrc src ant 50
Xmatch ant rfnet 0 tnetwork
Vrfin rfnet rfin 0
.include $ROOT/benches/include/tnetwork.sp

* CHIP AND PADS
Crfpad rfin 0 0.15p
Xdut rfin vstor 0 rectifier
Cstorpad vstor 0 0.5p
Rload vstor 0 1meg

* PRESET
.include $ROOT/benches/include/rectifier_preset.inc
.ic v(vstor)={vstor0}

.tran 20p 5u 0 20p
.save v(vstor) v(src) v(ant) v(rfin) i(vrfin) @rload[i]

.control
set vc_presets = ( 0.28 0.32 )
set loadnode = vstor
let cycles_per_window = 1200
.endc
.include $ROOT/benches/include/rectifier_windows.inc
.end
