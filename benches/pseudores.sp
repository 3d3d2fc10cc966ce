kite_pseudores lower edge across one C2 unit
.include $ROOT/spice/kite_bias.sp
.include $ROOT/spice/kite_vcm.sp

* Bias the stack as in the channel
vdd vdd 0 {vdd}
xbias vbp vbn vpr por vdd 0 kite_bias
xvcm vcm vsh vbn por vdd 0 kite_vcm

* Place one stack from x, for xn, to vcm, for out
xpr x vcm vpr vdd 0 kite_pseudores

* Drive x through one C2 unit, top plate on x
xc2 x src cap_cmim w=20u l=20u
vsrc src 0 dc 0 ac 1

* settled state of the channel's bias, vcm and PRn, so that Newton starts near it
.include $ROOT/benches/nodeset_pseudores.inc

.control
set num_threads=1
op

* Print the operating point
let por_v = v(por)
let vdd_v = v(vdd)
let vcm_v = v(vcm)
let x_v = v(x)
let vpr_v = v(vpr)
let x_vcm_mv = 1000*(v(x)-v(vcm))
let midpoint_v = v(xpr.xe1.m)
let gate_v = v(xpr.xe1.g)
print por_v vdd_v vcm_v x_v vpr_v x_vcm_mv midpoint_v gate_v

* Void the edge if por is still asserted, the mark of an operating point that fell back to a transient one.
set valid = 1
if por_v > vdd_v/2
  echo "pseudores: por is still asserted, the operating point did not converge"
  set valid = 0
end
if abs(x_vcm_mv) > 20
  echo "pseudores: x is more than 20 mV from vcm"
  set valid = 0
end

* Sweep from 1 mHz
save v(x) v(src)
ac dec 20 1m 10k
let gain_db = db(v(x)/v(src))
let gain_start_db = gain_db[0]
meas ac gain_1k_db find gain_db at=1k
let threshold_db = gain_1k_db - 3
print gain_1k_db gain_start_db

* Preset the edge, because a failed meas keeps the old value.
let edge_hz = -1
meas ac edge_hz when gain_db=threshold_db cross=last from=1m to=1k
if gain_start_db >= threshold_db
  echo "pseudores: no -3 dB point below 1 kHz down to 1 mHz"
  set valid = 0
end
if edge_hz <= 0
  set valid = 0
end

if $valid
  echo "f_low_hz = $&edge_hz"
else
  echo "f_low_hz = nan"
end
.endc
.end
