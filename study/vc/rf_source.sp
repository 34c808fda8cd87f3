Vsrc src 0 sin(0 {vs_pk} 2.4g)
Rsrc src ant 50
Xmatch ant rfin 0 tnetwork
Crfpad rfin 0 0.15p
Xdut rfin vstor 0 rectifier
Cstorpad vstor 0 0.5p
