kite-spike ac response and operating point
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_wires.sp
.include $ROOT/benches/channel.inc

* supply
vdd vdd 0 {vdd}

* source
vsrc src 0 dc 0 ac 1

.control
op

* operating point figures
let xp_v = v(xp)
let xn_v = v(xn)
let vcm_v = v(vcm)
let out_v = v(out)
let vsh_v = v(vsh)
let vshn_v = v(xfb.vshn)
let por_v = v(por)
let drain1_v = v(xota.n1)
let drain2_v = v(xota.nd)
let drain_diff_mv = 1000*(v(xota.n1)-v(xota.nd))
let tail_margin_mv = 1000*(abs(@n.xota.xtail1.nsg13_lv_pmos[vds])-abs(@n.xota.xtail1.nsg13_lv_pmos[vdss]))
let prn_pa = 1e12*@n.xfb.xprn.xe1.xa.nsg13_lv_pmos[ids]
let gate1_pa = 1e12*@n.xota.xm1.nsg13_lv_pmos[ige]
let gate2_pa = 1e12*@n.xota.xm2.nsg13_lv_pmos[ige]
let iref_ua = 1e6*@n.xbias.xm1.nsg13_lv_nmos[ids]
let gm1_us = 1e6*@n.xota.xm1.nsg13_lv_pmos[gm]
let id1_ua = 1e6*abs(@n.xota.xm1.nsg13_lv_pmos[ids])
print xp_v xn_v vcm_v out_v vsh_v vshn_v por_v drain1_v drain2_v drain_diff_mv tail_margin_mv prn_pa gate1_pa gate2_pa iref_ua gm1_us id1_ua

* void the figures when por is still asserted, the mark of an operating point that fell back to a transient
if v(por) > v(vdd)/2
  echo "gain_db = nan"
  echo "f_high_hz = nan"
  echo "f_low_hz = nan"
end

* response from 1 mHz
save v(out) v(src)
ac dec 20 1m 1Meg
write ac.raw v(out) v(src)
.endc
.end
