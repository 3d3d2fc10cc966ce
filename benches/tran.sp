kite-spike 4 mVpp tone at 1 kHz
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_lna.sp
.include $ROOT/benches/channel.inc

* settled state of the channel, so that Newton starts near it
.include $ROOT/benches/nodeset.inc

* supply
vdd vdd 0 {vdd}

* tone, 2 mV peak unless a run sets tone_amp
.param tone_amp=2m
.csparam tone_amp={tone_amp}
vsrc src 0 dc 0 sin(0 {tone_amp} 1k)

* copy of one second-stage finger, driven with the stage's gate and drain voltages
* It gives the stage's saturation voltage over the swing, because an extracted cell renumbers its devices.
xstage2 stage2_d stage2_g 0 0 sg13_lv_nmos w=10u l=20u ng=1
estage2_d stage2_d 0 out 0 1
estage2_g stage2_g 0 xlna.xota.n1 0 1

* The trapezoidal rule at a 20 us limit settles vshn where Gear's method does at 15 us, for a quarter less cost,
* while Gear's method at 20 us leaves it still moving at the window (design notes, F71).
.options method=trap trtol=0.3
.control
set num_threads=1
save v(out) v(src) v(xlna.xfb.vshn) v(xlna.por) @n.xstage2.nsg13_lv_nmos[vdss]

* tone off first, 20 ms from the operating point, for the DC level and swing of out without it
* Preset each figure, because a failed meas keeps an old value.
alter @vsrc[sin] = [ 0 0 1k ]
tran 5u 20m 0 20u
let off_dc_v = -1
let off_min_v = -1
let off_max_v = -1
meas tran off_dc_v avg v(out) from=10m to=20m
meas tran off_min_v min v(out) from=10m to=20m
meas tran off_max_v max v(out) from=10m to=20m
set off_dc = "$&off_dc_v"
set off_min = "$&off_min_v"
set off_max = "$&off_max_v"

* the tone, 1 s of settling, so that both loops have settled under it at the slow corners, then the 10 ms window
* Keep one step limit, 20 us or 50 points a period, through the settling and the window. A finer step over the
* window alone changes the tone's rectified level there, and vshn then moves by 30 uV over the window (design
* notes, F65).
alter @vsrc[sin] = [ 0 $&tone_amp 1k ]
tran 5u 1010m 0 20u
write tran.raw v(out) v(src)

* trough margin, servo drift and the DC level of out over the window
let sat_margin = v(out) - @n.xstage2.nsg13_lv_nmos[vdss]
meas tran trough_margin_v min sat_margin from=1000m to=1010m
meas tran vdsat_v max @n.xstage2.nsg13_lv_nmos[vdss] from=1000m to=1010m
* Take vshn's mean over the first and the last tone period of the window, because the trim loop's zero
* capacitor puts the tone on vshn. End the last period 10 us early, because a meas at the run's last
* instant can fall outside it.
meas tran vshn_start_v avg v(xlna.xfb.vshn) from=1000m to=1001m
meas tran vshn_end_v avg v(xlna.xfb.vshn) from=1008.99m to=1009.99m
meas tran por_start_v find v(xlna.por) at=0
meas tran tone_dc_v avg v(out) from=1000m to=1010m
let vdsat_mv = 1000*vdsat_v
let trough_margin_mv = 1000*trough_margin_v
let vshn_drift_uv = 1e6*(vshn_end_v - vshn_start_v)
print vshn_end_v vdsat_mv trough_margin_mv vshn_drift_uv por_start_v

* out without the tone, and the shift of its DC level under the tone
if $off_dc > 0
  let tone_shift_mv = 1000*(tone_dc_v - $off_dc)
  echo "off_dc_v = $off_dc"
  echo "off_min_v = $off_min"
  echo "off_max_v = $off_max"
  echo "tone_shift_mv = $&tone_shift_mv"
else
  echo "off_dc_v = nan"
  echo "off_min_v = nan"
  echo "off_max_v = nan"
  echo "tone_shift_mv = nan"
end

* void the figures when por is asserted at the start, the mark of an operating point that fell back to a transient
if por_start_v > 0.5
  echo "gain_db = nan"
  echo "thd_pct = nan"
end
.endc
.end
