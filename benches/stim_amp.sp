kite-spike stim_amp: the stimulator amplifier alone
* The bias unit below stands in for kite_stimbias, and vmid comes from two 1.5 MOhm resistors.

.param cmf=0.5 chp=0 rload=1k
.param vcm={cmf*vdd}

* supply
vdd vdd 0 {vdd}

* bias unit, the same device as kite_stimbias's output, fed 0.25 uA
ibias vb 0 0.25u
xub vb vb vdd vdd sg13_lv_pmos w=2u l=2u ng=1

* chopper and enable levels
vch chop 0 {chp*vdd}
ven en 0 {vdd}

* follower from a 0.75 MOhm source, loaded to the same level
* The inverting input takes the output through 1 GH and the AC source through 1 F, so the loop is closed
* at DC and open at AC. The gate ahead of the chopper loads nothing, so the open loop gain is exact.
vsrc src 0 {vcm}
rsrc src in 750k
vref ref 0 {vcm}
vda vdda vdd 0
xa in inn out en chop vb vdda 0 kite_stimamp
lfb out inn 1g
cin inn acs 1
vacs acs 0 dc 0 ac 1
rl out ref {rload}

* output swing, open loop with 50 mV of overdrive, 300 uA into each rail
vhp hp 0 {vdd/2+25m}
vhn hn 0 {vdd/2-25m}
xsh hp hn outh en vss_a vb vdd 0 kite_stimamp
ish outh 0 300u
xsl hn hp outl en vss_a vb vdd 0 kite_stimamp
isl 0 outl 300u
vssa vss_a 0 0

* wake from 10 us asleep, as a follower from vmid into 1 kOhm
rm1 vdd vmid 1.5meg
rm2 vmid 0 1.5meg
vmref mref 0 {vdd/2}
vwake wake 0 pwl(0 0 10u 0 10.01u {vdd})
vdw vddw vdd 0
xw vmid outw outw wake vss_a vb vddw 0 kite_stimamp
rlw outw mref 1k


.options method=gear reltol=1e-4
.control
set num_threads=1

* offset at vdd/2, chopper low and high
op
let off_low = 1e6*(v(out)-v(in))
let margin_hi = 1e3*(vdd-v(outh))
let margin_lo = 1e3*v(outl)
echo "offset_low_uv = $&off_low"
echo "swing_hi_mv = $&margin_hi"
echo "swing_lo_mv = $&margin_lo"
set offlow = $&off_low
alterparam chp=1
reset
op
let off_high = 1e6*(v(out)-v(in))
echo "offset_high_uv = $&off_high"
let off_sys = ($offlow + off_high)/2
let off_chopped = ($offlow - off_high)/2
echo "offset_sys_uv = $&off_sys"
echo "offset_chopped_uv = $&off_chopped"

* loop gain as a follower into 1 kOhm to vmid, and open
foreach r 1e3 1e12
  alterparam chp=0
  alterparam rload=$r
  reset
  ac dec 20 1 1g
  let tl = -v(out)
  let mg = mag(tl)
  let ph = 180/pi*ph(tl)
  let fq = real(frequency)
  let a0 = db(mg[0])
  let npts = length(mg)
  let pm = 1000
  let fc = -1
  let k = 1
  while k < npts
    let ma = mg[k-1]
    let mb = mg[k]
    if (ma-1)*(mb-1) <= 0
      let fr = ln(ma)/(ln(ma)-ln(mb))
      let pa = ph[k-1]
      let pb = ph[k]
      if pb-pa > 180
        let pb = pb-360
      end
      if pa-pb > 180
        let pb = pb+360
      end
      let pmx = 180+pa+fr*(pb-pa)
      if pmx > 180
        let pmx = pmx-360
      end
      if pmx < pm
        let pm = pmx
        let fc = exp(ln(fq[k-1])+fr*(ln(fq[k])-ln(fq[k-1])))
      end
    end
    let k = k+1
  end
  if pm > 999
    let pm = -1000
  end
  if $r < 1e6
    if fc > 0
      echo "pm_1k_deg = $&pm"
      echo "fc_1k_hz = $&fc"
    else
      echo "pm_1k_deg = nan"
      echo "fc_1k_hz = nan"
    end
    echo "gain_1k_db = $&a0"
  else
    if fc > 0
      echo "pm_open_deg = $&pm"
      echo "gbw_hz = $&fc"
    else
      echo "pm_open_deg = nan"
      echo "gbw_hz = nan"
    end
    echo "gain_db = $&a0"
  end
end

* open loop gain at the ends of the input range, 0.45 and 0.65 V at 1.08 V
alterparam rload=1e12
alterparam cmf=0.4167
reset
ac dec 1 1 10
let a0 = db(mag(v(out)[0]))
echo "gain_cmlo_db = $&a0"
alterparam cmf=0.6019
reset
ac dec 1 1 10
let a0 = db(mag(v(out)[0]))
echo "gain_cmhi_db = $&a0"

* supply current asleep and awake, and the wake's settling, from a transient
alterparam cmf=0.5
alterparam rload=1e3
reset
save i(vdw) v(outw) v(vmid)
tran 20n 40u
meas tran iasleep avg i(vdw) from=5u to=9.9u
meas tran iawake avg i(vdw) from=35u to=39.9u
let err = abs(v(outw)-v(vmid))-20u
let tset = -1
meas tran tset when err=0 cross=last
let idd_off = -1e9*iasleep
let idd_on = -1e6*iawake
echo "idd_off_na = $&idd_off"
echo "idd_on_ua = $&idd_on"
if tset > 10u
  let settle = (tset-10.01u)*1e6
  echo "settle_us = $&settle"
else
  echo "settle_us = nan"
end
.endc
.end
