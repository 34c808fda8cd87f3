core_start: the reference core of cbias alone, its current 20 us after a start current is removed

* The core's devices as in spice/cbias.sp, foot on VSS, storage rising from 0 V in 0.5 us. A current into
* nbias for 2 us stands in for a start path; the core either keeps its operating point after it or falls
* back to zero.
.param kick=10n
Vs supply 0 pwl(0 0 0.5u {vdd})
XMP1 pbias pbias supply supply sg13_hv_pmos w=0.5u l=2u
XMP2 nbias pbias supply supply sg13_hv_pmos w=0.5u l=2u
XMN1 nbias nbias 0 0 sg13_hv_nmos w=0.3u l=6u
XMN2 pbias nbias rtop 0 sg13_hv_nmos w=1.2u l=6u ng=4
XR1 rtop 0 0 rhigh w=0.5u l=100u b=11
XCR1 rtop 0 cparasitic c=35f
Vm nsink master 0
XMP3 nsink pbias supply supply sg13_hv_pmos w=0.5u l=2u
XMM master nsink 0 0 sg13_hv_nmos w=1u l=2u
Ik 0 nbias pwl(0 0 1u 0 1.01u {kick} 3u {kick} 3.01u 0)

.tran 10n 23u
.save i(vm) v(nbias)

.control
set kicks = ( 1n 10n 100n )
set names = ( kick_1n kick_10n kick_100n )
foreach k 1 2 3
  alterparam kick=$kicks[$k]
  reset
  run
  let ic = i(vm)*1e9
  let ik = -1
  meas tran ik avg ic from=22u to=23u
  echo "$names[$k]_ic_na = $&ik"
end
.endc
.end
