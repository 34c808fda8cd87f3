limiter_loop: shunt regulation loop gain broken at the limiter input, over storage capacitance

* A large inductor closes the loop at DC between the divider's tap_lim and the limiter's input, and the
* injection capacitor drives that input alone at AC, so T = -v(tap_lim)/v(lim_in). The limiter input is one
* PMOS gate, a few fF against the divider's picofarads, so the break barely changes the loading.
* The storage source is a Norton equivalent that makes the shunt carry ishunt, with the rectifier's output
* resistance estimated as 1/(1 uA/V + ishunt/4.5 V): 820 kohm at 1 uA, 15 kohm at 300 uA.
.param vreg=2.75
.param rsrc={1/(1u+ishunt/4.5)}

* STORAGE
Isrc 0 vstor dc {ishunt+vreg/rsrc+vreg/48meg+50n}
Rsrc vstor 0 {rsrc}
Cpad vstor 0 0.5p
Cext vstor 0 {cext+1f}

* CHIP
* PG and the test-mode lines come from bench sources at their operating levels.
Xiref vstor tmi tmb pbias nbias ready 0 iref
Xvref vstor pbias tmi vref 0 vref
Xdiv vstor tmb pg tap_pg tap_lim 0 divider
Xlim vstor pbias tmi tmb pg lim_in vref 0 limiter
Vpg pg 0 {vreg}
Vtmb tmb 0 {vreg}
Vtmi tmi 0 0
.nodeset v(vstor)={vreg} v(pbias)={vreg-0.6} v(nbias)=0.55

* LOOP BREAK
Lbreak tap_lim lim_in 1e9
Cinject lim_in inject 1
Vinject inject 0 dc 0 ac 1

.control
let ceiling = @cext[capacitance]-1f
* 0 F, then 1 pF up to the ceiling at three points per decade
let points = vector(24)
let points[0] = 0
let count = 1
let decade = 1e-12
while decade < 1.5*ceiling
  foreach mantissa 1 2.2 4.7
    let value = decade*$mantissa
    if value < 1.01*ceiling
      let points[count] = value
      let count = count+1
    end
  end
  let decade = decade*10
end
set wr_singlescale
set wr_vecnames
let index = 0
while index < count
  let value = points[index]
  alter cext = value+1f
  op
  let vstor_op = v(vstor)
  if vstor_op < 2.4
    echo "limiter_loop: storage at $&vstor_op V with $&value F, the loop is not regulating"
    quit 1
  end
  set level = $&vstor_op
  ac dec 20 1m 10g
  let loopgain = -v(tap_lim)/v(lim_in)
  let tmag = mag(loopgain)
  let tph = 180/pi*cph(loopgain)
  wrdata loop_$&index tmag tph
  echo "loop: $&index $&value $level loop_$&index"
  let index = index+1
end
echo "loop_points: $&count"
.endc
.end
