* kite-spike leaf cells, from their schematics
* A configuration that lists one cell alone simulates the others from here. Where a cell is listed,
* the sign-off drops its subcircuit and supplies the cell's own netlist.
.include $ROOT/spice/kite_ota.sp
.include $ROOT/spice/kite_caparray.sp
.include $ROOT/spice/kite_pseudores.sp
.include $ROOT/spice/kite_inputdc.sp
.include $ROOT/spice/kite_servo.sp
.include $ROOT/spice/kite_bias.sp
.include $ROOT/spice/kite_vcm.sp
.include $ROOT/spice/kite_blank.sp
