kite-spike stimulation artifact with the pins' DC levels apart
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_lna.sp

* settled state of the channel, so that Newton starts near it
.include $ROOT/benches/nodeset.inc

* the artifact bench's ten pulses at 0.3 V common mode and 30 mV differential
.param phase=60u gap=20u
.include $ROOT/benches/pulses.inc
.param pulses=10 artifact_cm=0.3 apart=10m
.csparam pulses={pulses}
.csparam artifact_cm={artifact_cm}

* A DC source in series with the electrode's capacitor alone sits across it at the operating point and leaves
* both pins at 0 V, so the recording electrode carries 1 GOhm of faradaic path across its 1 nF, and its pin
* sits 10 mV from the reference pin.
rapart e1 inp 1G noisy=0

* At trtol 1 with a charge tolerance a hundredth of the default the kicks' steps run at every corner, where
* at trtol 0.3 a blank case stopped with a time step too small on e1 (design notes, F127).
.options method=gear trtol=1 chgtol=1e-16
.control
set num_threads=1
save v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)
save v(inp) v(inn) v(xlna.xfb.ep) v(xlna.xfb.en) v(xlna.xfb.xblank.bp) v(xlna.xfb.xblank.bn)
let stop = first + pulses*period - 20u
let tmax = 20u

* reference, the tone alone
tran 5u $&stop 0 $&tmax
write artifact_apart_ref.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank) v(inp) v(inn)

* blanking alone, for the step that each blank leaves and each hold node's distance from its plate
alter @eblank[gain] = $&vblank
tran 5u $&stop 0 $&tmax
write artifact_apart_blank.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank) v(inp) v(inn) v(xlna.xfb.ep) v(xlna.xfb.en) v(xlna.xfb.xblank.bp) v(xlna.xfb.xblank.bn)

* artifact with blanking
alter @ecm[gain] = $&artifact_cm
let artifact_dm = artifact_cm/10
alter @edm[gain] = $&artifact_dm
tran 5u $&stop 0 $&tmax
write artifact_apart_full.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank) v(inp) v(inn)
.endc
.end
