kite-spike input-referred noise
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
* noise from 200 Hz to 7 kHz, referred to the electrode source
noise v(out) vsrc dec 50 100 10k
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum

* parts of one pair device and the shunts, from the per-device contributions of a second sweep
* Refer the output parts to the input with the sweep's own gain, because ngspice names each
* device's input-referred total with a trailing space and mislabels its channel part.
noise v(out) vsrc dec 30 200 7.5k 1
setplot noise4
let gain = onoise_total/inoise_total
let pair_flicker_uv = 1e6*onoise_total_n.xlna.xota.xm1.nsg13_lv_pmos_flicker/gain
let pair_gate_uv = 1e6*sqrt(onoise_total_n.xlna.xota.xm1.nsg13_lv_pmos_igs^2 + onoise_total_n.xlna.xota.xm1.nsg13_lv_pmos_igd^2 + onoise_total_n.xlna.xota.xm1.nsg13_lv_pmos_igig^2)/gain
let pair_thermal_uv = 1e6*onoise_total_n.xlna.xota.xm1.nsg13_lv_pmos_idid/gain
let shunts_uv = 1e6*sqrt(onoise_total_n.xlna.xfb.xdc.xshp.nsg13_lv_pmos_idid^2 + onoise_total_n.xlna.xfb.xdc.xshp.nsg13_lv_pmos_flicker^2 + onoise_total_n.xlna.xfb.xdc.xshp.nsg13_lv_pmos_igs^2 + onoise_total_n.xlna.xfb.xdc.xshp.nsg13_lv_pmos_igd^2 + onoise_total_n.xlna.xfb.xdc.xshp.nsg13_lv_pmos_igig^2 + onoise_total_n.xlna.xfb.xdc.xshp.nsg13_lv_pmos_ibd^2 + onoise_total_n.xlna.xfb.xdc.xtrim.nsg13_lv_pmos_idid^2 + onoise_total_n.xlna.xfb.xdc.xtrim.nsg13_lv_pmos_flicker^2 + onoise_total_n.xlna.xfb.xdc.xtrim.nsg13_lv_pmos_igs^2 + onoise_total_n.xlna.xfb.xdc.xtrim.nsg13_lv_pmos_igd^2 + onoise_total_n.xlna.xfb.xdc.xtrim.nsg13_lv_pmos_igig^2 + onoise_total_n.xlna.xfb.xdc.xtrim.nsg13_lv_pmos_ibd^2 + onoise_total_n.xlna.xfb.xdc.xshn.nsg13_lv_pmos_idid^2 + onoise_total_n.xlna.xfb.xdc.xshn.nsg13_lv_pmos_flicker^2 + onoise_total_n.xlna.xfb.xdc.xshn.nsg13_lv_pmos_igs^2 + onoise_total_n.xlna.xfb.xdc.xshn.nsg13_lv_pmos_igd^2 + onoise_total_n.xlna.xfb.xdc.xshn.nsg13_lv_pmos_igig^2 + onoise_total_n.xlna.xfb.xdc.xshn.nsg13_lv_pmos_ibd^2)/gain
print pair_flicker_uv pair_gate_uv pair_thermal_uv shunts_uv

* void the figure when por is still asserted, the mark of an operating point that fell back to a transient
let por_v = @n.xlna.xbias.xi2n.nsg13_lv_nmos[vds]
print por_v
if por_v > 0.5
  echo "irn_uvrms = nan"
end
.endc
.end
