kite-spike power-up from a supply ramp
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_wires.sp
.include $ROOT/benches/channel.inc

* supply ramp, 0 V to vdd in 20 us through 10 ohm
vsup vs 0 pwl(0 0 20u {vdd})
rsup vs vdd 10

* electrode source at rest
vsrc src 0 dc 0

.options method=gear reltol=1e-4 trtol=0.3
.control
save v(out) v(vcm) v(vdd) i(vsup) v(xbias.res) @n.xbias.xm1.nsg13_lv_nmos[ids] @n.xbias.xinj.nsg13_lv_nmos[ids]
tran 0.5u 1m 0 1u

* reference branch, injector, resistor drop and supply power
let iref = @n.xbias.xm1.nsg13_lv_nmos[ids]
let iinj = @n.xbias.xinj.nsg13_lv_nmos[ids]
let vr = v(xbias.res)
let pvdd = -v(vdd)*i(vsup)
write startup.raw iref iinj vr pvdd v(out) v(vcm)
.endc
.end
