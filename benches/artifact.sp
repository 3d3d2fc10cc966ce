kite-spike stimulation artifact, with and without blanking
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_lna.sp

* settled state of the channel, so that Newton starts near it
.include $ROOT/benches/nodeset.inc

* ten pulses of the sequencer's default width and gap, 0.3 V common mode and 30 mV differential, unless a
* record sets them
.param phase=60u gap=20u
.include $ROOT/benches/pulses.inc
.param pulses=10 artifact_cm=0.3
.csparam pulses={pulses}
.csparam artifact_cm={artifact_cm}
.csparam vdd_supply={vdd}

.options method=gear trtol=0.3
.control
set num_threads=1
save v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)
* the kicked series gate, its driver and both pins' currents, for the full case
save v(xlna.xfb.xblank.sw) v(xlna.xfb.xblank.kick) v(inp) v(inn) i(vapart) i(ecm)
let stop = first + pulses*period - 20u
* The tone between pulses runs at a 20 us step limit, 50 points a period as in the THD bench; at 10 us the
* run cost a third more and read the same recovery within 1.1 us and tone error within 0.001 dB at tt (F91).
let tmax = 20u

* reference, the tone alone
tran 5u $&stop 0 $&tmax
write artifact_ref.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)

* artifact with blanking
alter @ecm[gain] = $&artifact_cm
let artifact_dm = artifact_cm/10
alter @edm[gain] = $&artifact_dm
alter @eblank[gain] = $&vblank
tran 5u $&stop 0 $&tmax
write artifact_full.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank) v(xlna.xfb.xblank.sw) v(xlna.xfb.xblank.kick) v(inp) v(inn) i(vapart) i(ecm)

* artifact with blank held low, at the nominal supply only: its recovery, a lower bound of one pulse period
* at every corner, shows why the blanking mode exists, and the other corners leave it out to save run time
if abs(vdd_supply - 1.2) < 1m
  alter @eblank[gain] = 0
  tran 5u $&stop 0 $&tmax
  write artifact_off.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)
else
  echo "artifact: no case with blank held low at this supply"
end
.endc
.end
