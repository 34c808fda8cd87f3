* A tight charge tolerance and truncation-error limit keep the solver through the PG edges, where mismatch
* samples otherwise stopped with a timestep too small (doc/failures/pgood_mismatch_timestep.md).
.options chgtol=1e-16 trtol=1
