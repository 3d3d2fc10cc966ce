kite-spike stimulation artifact at the longest blank
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_lna.sp

* settled state of the channel, so that Newton starts near it
.include $ROOT/benches/nodeset.inc

* ten pulses at the sequencer's longest width and gap, so that blank is high for 380 us, with 0.3 V common
* mode and 30 mV differential
.param phase=127u gap=31u
.include $ROOT/benches/pulses.inc
.param pulses=10 artifact_cm=0.3
.csparam pulses={pulses}
.csparam artifact_cm={artifact_cm}

* The fall of this blank lies 145 us past the end of the shared window, so this source carries the 5 us
* time points on to 215 us after it.
vwindow_long window_long 0 pwl(0 0 560u 0 565u 1 570u 0 575u 1 580u 0 585u 1 590u 0 595u 1 600u 0 605u 1
+ 610u 0 615u 1 620u 0 625u 1 630u 0 635u 1 640u 0 645u 1 650u 0 655u 1 660u 0 665u 1 670u 0 675u 1 680u 0
+ 685u 1 690u 0 695u 1 700u 0 705u 1 710u 0 {period} 0) r=0 td={first-lead-110u}
rwindow_long window_long 0 1k

* trtol at 1, as in the power-up deck: at 0.3 the run at slow_cold stopped with a time step too small at a
* kick of the seventh or tenth blank (design notes, F116). The charge tolerance, a hundredth of the default,
* keeps the kick of the tenth blank at fast_hot in hand (F127).
.options method=gear trtol=1 chgtol=1e-16
.control
set num_threads=1
save v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)
* the kicked series gate, its driver and both pins' currents, for the full case
save v(xlna.xfb.xblank.sw) v(xlna.xfb.xblank.kick) v(inp) v(inn) i(vapart) i(ecm)
let stop = first + pulses*period - 20u
let tmax = 20u

* reference, the tone alone
tran 5u $&stop 0 $&tmax
write artifact_long_ref.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)

* blanking alone, for the step that each blank leaves
alter @eblank[gain] = $&vblank
tran 5u $&stop 0 $&tmax
write artifact_long_blank.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)

* artifact with blanking
alter @ecm[gain] = $&artifact_cm
let artifact_dm = artifact_cm/10
alter @edm[gain] = $&artifact_dm
tran 5u $&stop 0 $&tmax
write artifact_long_full.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank) v(xlna.xfb.xblank.sw) v(xlna.xfb.xblank.kick) v(inp) v(inn) i(vapart) i(ecm)
.endc
.end
