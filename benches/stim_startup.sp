kite-spike stim_startup reference start-up from a supply ramp

* supply ramp, 0 V to vdd in 20 us through 10 ohm
vsup vs 0 pwl(0 0 20u {vdd})
rsup vs vdd 10

* reference, its own supply current metered
vcell vdd vddcell 0
xbias vb por vddcell 0 kite_stimbias

* probe unit on vb, drain held at 0 V
xprobe pd vb vdd vdd sg13_lv_pmos w=2u l=2u ng=1
vprobe pd 0 0

* gate load of the amplifiers' tail units
cload vb vdd 0.4p

* copy of xr in kite_stimbias at the reference's own drop, for the formula's R
xrcopy rc 0 0 rppd w=0.5u l=303u b=0
vrc rc 0 40m

* thermal voltage at the simulation temperature
but ut 0 v='1.380649e-23*(temper+273.15)/1.602177e-19'
rut ut 0 1meg

.options method=gear reltol=1e-4
.control
set num_threads=1
echo "stim_startup: ramping the supply, 300 us"
save v(vdd) v(por) v(ut) i(vprobe) i(vcell) i(vrc) v(vddcell) @n.xbias.xinj.nsg13_hv_nmos[ids]
tran 0.2u 300u 0 0.5u

* Take the final values over the last 20 us
let iref = i(vprobe)
let iinj = abs(@n.xbias.xinj.nsg13_hv_nmos[ids])
let pcell = v(vddcell)*i(vcell)
let rcopy = 40m/abs(i(vrc))
meas tran iref_end avg iref from=280u to=300u
meas tran inj_end avg iinj from=280u to=300u
meas tran p_end avg pcell from=280u to=300u
meas tran r_end avg rcopy from=280u to=300u
meas tran ut_end avg v(ut) from=280u to=300u
meas tran vdd_end avg v(vdd) from=280u to=300u
meas tran por_end find v(por) at=299u
let iref_ua = iref_end*1e6
let formula_ua = 1e6*ut_end*ln(4)/r_end
let iref_formula_ratio = iref_ua/formula_ua
let injector_na = inj_end*1e9
let power_uw = p_end*1e6
let r_kohm = r_end/1000

* Find the last exit from the 10 % band
* Preset both figures, because a failed meas keeps the old value.
let band = abs(iref - iref_end)/abs(iref_end) - 0.1
let settle_time = -1
meas tran settle_time when band=0 cross=last
let half = vdd_end/2
let por_fall = -1
meas tran por_fall when v(por)=half fall=last

* Judge the start-up
set valid = 1
if settle_time <= 0
  echo "stim_startup: iref never settles within 10 % of its final value"
  set valid = 0
end
if abs(iref_formula_ratio - 1) > 0.25
  echo "stim_startup: iref is off its formula by more than 25 %, so the reference did not start properly"
  set valid = 0
end
if injector_na > 10
  echo "stim_startup: the injector still carries more than 10 nA"
  set valid = 0
end
let settle_us = settle_time*1e6
let por_fall_us = por_fall*1e6
if por_end > half
  echo "stim_startup: por is still asserted at the end"
  let por_fall_us = -1
end
if por_fall_us > 0 & por_fall_us < settle_us
  echo "stim_startup: por falls before iref has settled"
end

print iref_ua formula_ua iref_formula_ratio r_kohm injector_na power_uw
if por_fall_us > 0
  echo "por_fall_us = $&por_fall_us"
else
  echo "por_fall_us = nan"
end
if $valid
  echo "settle_us = $&settle_us"
else
  echo "settle_us = nan"
end
.endc
.end
