limiter_settle: the limiter_loop circuit closed, with its storage source ramped from zero

* The loop bench's operating point finds storage near 0.5 V at some crossings. This transient starts the
* same circuit as it starts in use, with PG low for tpg, where the level clamp should hold storage, and high
* for 2 ms after, so its end shows whether a regulating state exists there. VOUT is unloaded, as in the
* loop bench's Norton source.
.param vreg=2.75 tpg=1m
.param rsrc={1/(1u+ishunt/4.5)}

* STORAGE
Isrc 0 vstor pwl(0 0 100u {ishunt+vreg/rsrc+vreg/48meg+50n})
Rsrc vstor 0 {rsrc}
Cpad vstor 0 0.5p
Cext vstor 0 {cext+1f}
Creservoir vstor 0 {creservoir+1f} ; pgood's storage reservoir, which the loop bench leaves out

* CHIP
* Test mode comes from the testmode block, so tmb follows storage as in use. The loop bench forces it at
* the regulated level, which at low storage would overdrive the shunt's series switch.
Xtest tm vstor vout tmi tmb 0 testmode
Xiref vstor tmi tmb pbias nbias ready 0 iref
Xvref vstor pbias tmi vref 0 vref
Xdiv vstor tmb pg tap_pg tap_lim 0 divider
Vmeter vstor vstor_lim 0
Xlim vstor_lim pbias tmi tmb pg tap_lim vref 0 limiter
Vpg pg 0 pwl(0 0 {tpg} 0 {tpg+1u} {vreg})
Coutpad vout 0 0.5p
Vtm tmsrc 0 0
Rtm tmsrc tm 1k
Ctmpad tm 0 0.5p

.include $ROOT/benches/include/pmu_solver.inc
.tran 1u {tpg+2m} 0 2u
.save v(vstor) v(vref) v(xlim.gate) v(nbias) v(tmb) i(vmeter)

.control
run
let tend = time[length(time)-1]
let t1 = tend-2m
let t0 = t1-0.1m
let t2 = tend-0.1m
meas tran vstor_clamp avg v(vstor) from=$&t0 to=$&t1
meas tran ilim_clamp avg i(vmeter) from=$&t0 to=$&t1
meas tran gate_clamp avg v(xlim.gate) from=$&t0 to=$&t1
meas tran tmb_clamp avg v(tmb) from=$&t0 to=$&t1
meas tran vstor_end avg v(vstor) from=$&t2 to=$&tend
meas tran vref_end avg v(vref) from=$&t2 to=$&tend
meas tran gate_end avg v(xlim.gate) from=$&t2 to=$&tend
meas tran nbias_end avg v(nbias) from=$&t2 to=$&tend
let clamp_ilim_ua = ilim_clamp*1e6
echo "clamp_vstor_v = $&vstor_clamp"
echo "clamp_ilim_ua = $&clamp_ilim_ua"
echo "clamp_gate_v = $&gate_clamp"
echo "clamp_tmb_v = $&tmb_clamp"
echo "settle_vstor_v = $&vstor_end"
echo "settle_vref_v = $&vref_end"
echo "settle_gate_v = $&gate_end"
echo "settle_nbias_v = $&nbias_end"
.endc
.end
