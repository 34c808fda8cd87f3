* The rhigh pull-down on TM sits at zero bias in these benches; a tighter charge tolerance keeps the
* solver through the PG edges (doc/failures/pgood_mismatch_timestep.md).
.options chgtol=1e-16
