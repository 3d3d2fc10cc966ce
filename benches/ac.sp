kite-spike ac response and operating point
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_wires.sp
.include $ROOT/spice/kite_lna.sp
.include $ROOT/benches/channel.inc

* settled state of the channel, so that Newton starts near it
.include $ROOT/benches/nodeset.inc

* supply
vdd vdd 0 {vdd}

* source
vsrc src 0 dc 0 ac 1

.control
* response from 1 mHz
save v(out) v(src)
ac dec 20 1m 1Meg
write ac.raw v(out) v(src)

* operating point of the ac run, read from device terminals because the ac plot holds no DC node voltages
* The kit reports vds and vgs of a PMOS as source minus drain and source minus gate.
let xp_v = @n.xlna.xfb.xdc.xshp.nsg13_lv_pmos[vds]
let xn_v = @n.xlna.xfb.xdc.xshn.nsg13_lv_pmos[vds]
let vcm_v = @n.xlna.xvcm.xsk.nsg13_lv_nmos[vds]
let out_v = @n.xlna.xota.xm5.nsg13_lv_nmos[vds]
let vsh_v = @n.xlna.xvcm.xho.nsg13_lv_nmos[vds]
let vshn_v = xp_v - @n.xlna.xfb.xdc.xtrim.nsg13_lv_pmos[vgs]
let por_v = @n.xlna.xbias.xi2n.nsg13_lv_nmos[vds]
let drain1_v = @n.xlna.xota.xm4.nsg13_lv_nmos[vds]
let drain2_v = @n.xlna.xota.xm3.nsg13_lv_nmos[vds]
let drain_diff_mv = 1000*(drain1_v-drain2_v)
let out_xn_mv = 1000*(out_v-xn_v)
let tail_margin_mv = 1000*(abs(@n.xlna.xota.xtail1.nsg13_lv_pmos[vds])-abs(@n.xlna.xota.xtail1.nsg13_lv_pmos[vdss]))
let prn_pa = 1e12*@n.xlna.xfb.xprn.xe1.xa.nsg13_lv_pmos[ids]
let gate1_pa = 1e12*@n.xlna.xota.xm1.nsg13_lv_pmos[ige]
let gate2_pa = 1e12*@n.xlna.xota.xm2.nsg13_lv_pmos[ige]
let iref_ua = 1e6*@n.xlna.xbias.xm1.nsg13_lv_nmos[ids]
let gm1_us = 1e6*@n.xlna.xota.xm1.nsg13_lv_pmos[gm]
let id1_ua = 1e6*abs(@n.xlna.xota.xm1.nsg13_lv_pmos[ids])
print xp_v xn_v vcm_v out_v vsh_v vshn_v por_v drain1_v drain2_v drain_diff_mv out_xn_mv tail_margin_mv prn_pa gate1_pa gate2_pa iref_ua gm1_us id1_ua

* void the figures when por is still asserted, the mark of an operating point that fell back to a transient
if por_v > 0.5
  echo "gain_db = nan"
  echo "f_high_hz = nan"
  echo "f_low_hz = nan"
  echo "prn_pa = nan"
end
.endc
.end
