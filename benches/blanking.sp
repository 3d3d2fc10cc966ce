kite-spike blanking without an artifact
* leaf cells, for a configuration that lists one cell alone
.include $ROOT/benches/cells.inc
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_lna.sp

* settled state of the channel, so that Newton starts near it
.include $ROOT/benches/nodeset.inc

* three pulses of blank at the sequencer's default width and gap, no artifact
.param phase=60u gap=20u
.include $ROOT/benches/pulses.inc

.options method=gear trtol=0.3
.control
set num_threads=1
save v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)
save v(xlna.xfb.xblank.sw) v(xlna.xfb.xblank.kick)
let stop = first + 3*period - 20u
let tmax = 10u

* reference, the tone alone
tran 5u $&stop 0 $&tmax
write blanking_ref.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)

* blanking alone, with the kicked series gate and its driver
alter @eblank[gain] = $&vblank
tran 5u $&stop 0 $&tmax
write blanking_blank.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank) v(xlna.xfb.xblank.sw) v(xlna.xfb.xblank.kick)
.endc
.end
