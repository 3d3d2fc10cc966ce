kite-spike blanking from power-up with the pins' DC levels apart and the hold nodes at vss
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_lna.sp

* three pulses of blank at the sequencer's default width and gap, the first 3 ms after a 20 us supply ramp,
* with the recording pin 10 mV from the reference pin as in the artifact bench's pins-apart case
.param phase=60u gap=20u
.include $ROOT/benches/pulses.inc
.param first=3m vdd_start=0 ramp=20u apart=10m
.csparam first={first}
rapart e1 inp 1G noisy=0

* The operating point at zero supply leaves the pins at their DC levels, and the hold capacitors start
* discharged, as after a power-up, so that only the reset under por brings each to its plate.
.ic v(xlna.xfb.xblank.bp)=0 v(xlna.xfb.xblank.bn)=0

* time marks every 0.6 us for the first 1.5 ms, through the ramp and the release of por, on a node of their own
vmark mark 0 pulse(0 1 0 0.6u 0.6u 0.6u 2.4u 625)
rmark mark 0 1k

* the power-up deck's gear, reltol=1e-4 and trtol=1, which run the release of por at every corner
.options method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
save v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)
save v(inp) v(inn) v(xlna.xfb.ep) v(xlna.xfb.en) v(xlna.xfb.xblank.bp) v(xlna.xfb.xblank.bn)
let stop = first + 3*period - 20u
let tmax = 10u

* reference, the tone alone
tran 5u $&stop 0 $&tmax
write blank_powerup_ref.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank) v(inp) v(inn)

* blanking alone
alter @eblank[gain] = $&vblank
tran 5u $&stop 0 $&tmax
write blank_powerup_blank.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank) v(inp) v(inn) v(xlna.xfb.ep) v(xlna.xfb.en) v(xlna.xfb.xblank.bp) v(xlna.xfb.xblank.bn)
.endc
.end
