kite-spike ac with a residual current forced into xn
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_wires.sp
.include $ROOT/spice/kite_lna.sp
.include $ROOT/benches/channel.inc

* settled state of the channel, so that Newton starts near it
.include $ROOT/benches/nodeset.inc

.param iforce=20p

* supply
vdd vdd 0 {vdd}

* source
vsrc src 0 dc 0 ac 1

* residual gate current into xn
iforce 0 xlna.xn dc {iforce}

.control
* operating point first, because the ac plot holds no DC node voltages
* Preset por_v, so that an operating point that fails outright voids the figures as well.
let por_v = 1
op
let out_vcm_mv = 1000*(v(out)-v(xlna.vcm))
let por_v = v(xlna.por)
print out_vcm_mv por_v

* void the figures when por is still asserted, the mark of an operating point that fell back to a transient
if por_v > 0.5
  echo "f_low_hz = nan"
  echo "out_vcm_mv = nan"
end

save v(out) v(src)
ac dec 20 1m 1Meg
write ac.raw v(out) v(src)
.endc
.end
