* kite-spike stimulator cells, from their schematics, and its two levels
* A configuration that lists a cell simulates it from its own netlist, and the sign-off drops its
* subcircuit here.
.include $ROOT/spice/kite_stimbias.sp
.include $ROOT/spice/kite_stimdac.sp
.include $ROOT/spice/kite_stimamp.sp
.include $ROOT/spice/kite_stimnet.sp
.include $ROOT/spice/kite_stimnull.sp
.include $ROOT/spice/kite_stimpump.sp
.include $ROOT/spice/kite_stim.sp
