kite-spike ac with a residual current forced into xn
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_wires.sp
.include $ROOT/benches/channel.inc

.param iforce=20p

* supply
vdd vdd 0 {vdd}

* source
vsrc src 0 dc 0 ac 1

* residual gate current into xn
iforce 0 xn dc {iforce}

.control
op
let out_vcm_mv = 1000*(v(out)-v(vcm))
let vshn_v = v(xfb.vshn)
print out_vcm_mv vshn_v
* void the figures when por is still asserted, the mark of an operating point that fell back to a transient
if v(por) > v(vdd)/2
  echo "f_low_hz = nan"
  echo "out_vcm_mv = nan"
end

save v(out) v(src)
ac dec 20 1m 1Meg
write ac.raw v(out) v(src)
.endc
.end
