kite-spike input-referred noise
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_wires.sp
.include $ROOT/spice/kite_lna.sp
.include $ROOT/benches/channel.inc

* supply
vdd vdd 0 {vdd}

* source
vsrc src 0 dc 0 ac 1

.control
* noise from 200 Hz to 7 kHz, referred to the electrode source
noise v(out) vsrc dec 50 100 10k
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum

* parts of the pair, the mirror and the shunts from 200 Hz to 7 kHz
* The per-device noise of a dec sweep stops short of its end, so this second sweep runs to 7.5 kHz; its idid part is mislabelled, so the thermal part is taken as the rest.
noise v(out) vsrc dec 30 200 7.5k 1
setplot noise4
let pair1_uv = 1e6*inoise_total_n.xlna.xota.xm1.nsg13_lv_pmos
let pair_flicker_uv = 1e6*inoise_total_n.xlna.xota.xm1.nsg13_lv_pmos_flicker
let pair_gate_uv = 1e6*sqrt(inoise_total_n.xlna.xota.xm1.nsg13_lv_pmos_igs^2 + inoise_total_n.xlna.xota.xm1.nsg13_lv_pmos_igd^2 + inoise_total_n.xlna.xota.xm1.nsg13_lv_pmos_igig^2)
let pair_thermal_uv = sqrt(pair1_uv^2 - pair_flicker_uv^2 - pair_gate_uv^2)
let mirror_uv = 1e6*sqrt(inoise_total_n.xlna.xota.xm3.nsg13_lv_nmos^2 + inoise_total_n.xlna.xota.xm4.nsg13_lv_nmos^2)
let shunts_uv = 1e6*sqrt(inoise_total_n.xlna.xfb.xdc.xshp.nsg13_lv_pmos^2 + inoise_total_n.xlna.xfb.xdc.xtrim.nsg13_lv_pmos^2 + inoise_total_n.xlna.xfb.xdc.xshn.nsg13_lv_pmos^2)
print pair1_uv pair_flicker_uv pair_gate_uv pair_thermal_uv mirror_uv shunts_uv

* void the figure when por is still asserted, the mark of an operating point that fell back to a transient
let por_v = @n.xlna.xbias.xi2n.nsg13_lv_nmos[vds]
print por_v
if por_v > 0.5
  echo "irn_uvrms = nan"
end
.endc
.end
