kite-spike power-up from a supply ramp
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_wires.sp
.include $ROOT/spice/kite_lna.sp
.include $ROOT/benches/channel.inc

* supply ramp, 0 V to vdd in 20 us through 10 ohm
vsup vs 0 pwl(0 0 20u {vdd})
rsup vs vdd 10

* electrode source at rest
vsrc src 0 dc 0

* Keep trtol=1 with a 0.4 us step limit, because trtol=0.3 and other limits stall at the electrode node in some corners (design notes, F5, F30, F33, F46 and F55).
.options method=gear reltol=1e-4 trtol=1
.control
save v(out) v(xlna.vcm) v(vdd) i(vsup) v(xlna.xbias.res) @n.xlna.xbias.xm1.nsg13_lv_nmos[ids] @n.xlna.xbias.xinj.nsg13_lv_nmos[ids]
tran 0.4u 1m 0 0.4u

* reference branch, injector, resistor drop and supply power
let iref = @n.xlna.xbias.xm1.nsg13_lv_nmos[ids]
let iinj = @n.xlna.xbias.xinj.nsg13_lv_nmos[ids]
let vr = v(xlna.xbias.res)
let pvdd = -v(vdd)*i(vsup)
let vcm = v(xlna.vcm)
write startup.raw iref iinj vr pvdd v(out) vcm
.endc
.end
