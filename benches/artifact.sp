kite-spike stimulation artifact, with and without blanking
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_wires.sp
.include $ROOT/spice/kite_lna.sp

* settled state of the channel, so that Newton starts near it
.include $ROOT/benches/nodeset.inc

* ten pulses, 100 mV common mode and 10 mV differential
.include $ROOT/benches/pulses.inc

.options method=gear trtol=0.3
.control
save v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)
let stop = first + 10*period - 20u
let tmax = 10u

* reference, the tone alone
tran 5u $&stop 0 $&tmax
write artifact_ref.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)

* artifact with blanking
alter @ecm[gain] = 0.1
alter @edm[gain] = 0.01
alter @eblank[gain] = $&vblank
tran 5u $&stop 0 $&tmax
write artifact_full.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)

* artifact with blank held low
alter @eblank[gain] = 0
tran 5u $&stop 0 $&tmax
write artifact_off.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)
.endc
.end
