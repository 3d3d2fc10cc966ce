kite-spike 4 mVpp tone at 1 kHz
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_wires.sp
.include $ROOT/spice/kite_lna.sp
.include $ROOT/benches/channel.inc

* settled state of the channel, so that Newton starts near it
.include $ROOT/benches/nodeset.inc

* supply
vdd vdd 0 {vdd}

* tone, 2 mV peak unless a run sets tone_amp
.param tone_amp=2m
vsrc src 0 dc 0 sin(0 {tone_amp} 1k)

* copy of one second-stage finger, driven with the stage's gate and drain voltages
* It gives the stage's saturation voltage over the swing, because an extracted cell renumbers its devices.
xstage2 stage2_d stage2_g 0 0 sg13_lv_nmos w=10u l=20u ng=1
estage2_d stage2_d 0 out 0 1
estage2_g stage2_g 0 xlna.xota.n1 0 1

.options method=gear trtol=0.3
.control
save v(out) v(src) v(xlna.xfb.vshn) v(xlna.por) @n.xstage2.nsg13_lv_nmos[vdss]

* 750 ms of settling, more than 5/(2 pi f_low) at every corner, then the 10 ms window
tran 5u 760m 0 5u
write tran.raw v(out) v(src)

* trough margin and servo drift over the window
let sat_margin = v(out) - @n.xstage2.nsg13_lv_nmos[vdss]
meas tran trough_margin_v min sat_margin from=750m to=760m
meas tran vdsat_v max @n.xstage2.nsg13_lv_nmos[vdss] from=750m to=760m
meas tran vshn_start_v find v(xlna.xfb.vshn) at=750m
meas tran vshn_end_v find v(xlna.xfb.vshn) at=760m
meas tran por_start_v find v(xlna.por) at=0
let vdsat_mv = 1000*vdsat_v
let trough_margin_mv = 1000*trough_margin_v
let vshn_drift_uv = 1e6*(vshn_end_v - vshn_start_v)
print vdsat_mv trough_margin_mv vshn_drift_uv por_start_v

* void the figures when por is asserted at the start, the mark of an operating point that fell back to a transient
if por_start_v > 0.5
  echo "gain_db = nan"
  echo "thd_pct = nan"
end
.endc
.end
