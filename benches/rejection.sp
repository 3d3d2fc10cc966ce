kite-spike common-mode and supply rejection
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_lna.sp

* settled state of the channel, so that Newton starts near it
.include $ROOT/benches/nodeset.inc
.include $ROOT/benches/por_probe.inc

* electrodes, each 10 kohm noiseless in series with 1 nF, with a 1 Tohm bleed at each pin
* vcms drives both electrodes and vdms sits in series with the recording one, so that one
* channel instance, and so one mismatch draw, serves the differential and common-mode runs.
.include $ROOT/benches/electrodes.inc
vcms cms 0 dc 0 ac 0
vdms src cms dc 0 ac 0
vblank blank 0 dc 0

* supply
vdd vdd 0 dc {vdd} ac 0

.control
set num_threads=1
save v(out) v(src) v(cms) v(vdd)

* differential, source through the recording electrode
alter @vdms[acmag] = 1
ac lin 100 10 1k
let gain = v(out)/(v(src) - v(cms))
let por_v = @n.xporprobe.nsg13_lv_nmos[vgs]

* common mode, one source on both electrodes
alter @vdms[acmag] = 0
alter @vcms[acmag] = 1
ac lin 100 10 1k
let gain = v(out)/v(cms)
let por_v = @n.xporprobe.nsg13_lv_nmos[vgs]

* supply ripple on vdd
alter @vcms[acmag] = 0
alter @vdd[acmag] = 1
ac lin 100 10 1k
let gain = v(out)/v(vdd)
let por_v = @n.xporprobe.nsg13_lv_nmos[vgs]

* gains in dB, points every 10 Hz from 10 Hz, so 50 Hz is the fifth and 1 kHz the last
let last = length(ac1.frequency) - 1
let dm_db = db(ac1.gain)
let cm_db = db(ac2.gain)
let ps_db = db(ac3.gain)
* CMRR against the differential gain at the same frequency, PSRR against the midband gain at 1 kHz
let cmrr = dm_db - cm_db
let psrr = dm_db[last] - ps_db
let cmrr_50_db = cmrr[4]
let cmrr_1k_db = cmrr[last]
let psrr_10_db = psrr[0]
let psrr_50_db = psrr[4]
let psrr_1k_db = psrr[last]
let gain_10_db = dm_db[0]
let gain_50_db = dm_db[4]
let gain_1k_db = dm_db[last]
let por_dm = ac1.por_v
let por_cm = ac2.por_v
let por_ps = ac3.por_v
print ac1.frequency[0] ac1.frequency[4] ac1.frequency[last]
print gain_10_db gain_50_db gain_1k_db por_dm por_cm por_ps

* void the figures when por is still asserted after any of the three operating points,
* the mark of one that fell back to a transient
if por_dm > 0.5 | por_cm > 0.5 | por_ps > 0.5
  echo "cmrr_50_db = nan"
  echo "cmrr_1k_db = nan"
  echo "psrr_10_db = nan"
  echo "psrr_50_db = nan"
  echo "psrr_1k_db = nan"
else
  echo "cmrr_50_db = $&cmrr_50_db"
  echo "cmrr_1k_db = $&cmrr_1k_db"
  echo "psrr_10_db = $&psrr_10_db"
  echo "psrr_50_db = $&psrr_50_db"
  echo "psrr_1k_db = $&psrr_1k_db"
end
.endc
.end
