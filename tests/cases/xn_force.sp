kite-spike ac with a residual current forced into xn
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_lna.sp
.include $ROOT/benches/channel.inc

.param iforce=20p

* settled state of the channel with the current forced, so that Newton starts near it
* Newton from the unforced state fails for both signs at slow_cold, so each sign has its own state.
.if (iforce > 0)
.include $ROOT/benches/nodeset_xn_plus.inc
.else
.include $ROOT/benches/nodeset_xn_minus.inc
.endif

* supply
vdd vdd 0 {vdd}

* source
vsrc src 0 dc 0 ac 1

* residual gate current into xn
iforce 0 xlna.xn dc {iforce}

.control
set num_threads=1
* operating point first, because the ac plot holds no DC node voltages
* The figures stand only when the operating point converges with por released, so one that falls back
* to a transient or fails outright voids them.
set settled = 0
op
let out_vcm_mv = 1000*(v(out)-v(xlna.vcm))
let por_v = v(xlna.por)
print out_vcm_mv por_v
if por_v < 0.5
  set settled = 1
end
if $settled = 0
  echo "f_low_hz = nan"
  echo "out_vcm_mv = nan"
end

save v(out) v(src)
ac dec 20 1m 1Meg
write ac.raw v(out) v(src)
.endc
.end
