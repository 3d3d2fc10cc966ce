kite-spike capacitor array gain
* xp and xn sit at AC ground, and each bottom-plate net is driven in turn at 1 kHz

.param unit = 20u ; UNIT_UM of spice/gen_caparray.py

xdut inp inn xp xn out vcm 0 kite_caparray

* virtual grounds, their currents read
vxp xp 0 dc 0
vxn xn 0 dc 0

* drives, one at a time
vinp inp 0 dc 0 ac 0
vinn inn 0 dc 0 ac 0
vout out 0 dc 0 ac 0
vvcm vcm 0 dc 0 ac 0

* one schematic unit without mismatch, the reference for the wiring across C2n
xref ref 0 cap_cmim w={unit} l={unit} mm_ok=0
vref ref 0 dc 0 ac 1

.control
set num_threads=1
save i(vxp) i(vxn) i(vref) v(inp) v(inn) v(out) v(vcm)
set c1p = 0
set c1n = 0
set c2n = 0
set c2p = 0
set cref = 0

* drive inp; a run is taken only if its own drive is found on its node, never a stale plot
alter @vinp[acmag] = 1
ac lin 1 1k 1k
if abs(v(inp)) > 0.5
  let value = abs(imag(i(vxp)))/(2*pi*1k)
  set c1p = "$&value"
  let value = abs(imag(i(vref)))/(2*pi*1k)
  set cref = "$&value"
end
alter @vinp[acmag] = 0

* drive inn
alter @vinn[acmag] = 1
ac lin 1 1k 1k
if abs(v(inn)) > 0.5
  let value = abs(imag(i(vxn)))/(2*pi*1k)
  set c1n = "$&value"
end
alter @vinn[acmag] = 0

* drive out
alter @vout[acmag] = 1
ac lin 1 1k 1k
if abs(v(out)) > 0.5
  let value = abs(imag(i(vxn)))/(2*pi*1k)
  set c2n = "$&value"
end
alter @vout[acmag] = 0

* drive vcm
alter @vvcm[acmag] = 1
ac lin 1 1k 1k
if abs(v(vcm)) > 0.5
  let value = abs(imag(i(vxp)))/(2*pi*1k)
  set c2p = "$&value"
end
alter @vvcm[acmag] = 0

* capacitances
let c1p_pf = 1e12*$c1p
let c2p_ff = 1e15*$c2p
let c1n_pf = 1e12*$c1n
let c2n_ff = 1e15*$c2n
let unit_ff = 1e15*$cref
print c1p_pf c2p_ff c1n_pf c2n_ff unit_ff

* gain of each half, and what the wiring adds across C2n
if $c1p > 1e-15 & $c2p > 1e-15 & $c1n > 1e-15 & $c2n > 1e-15 & $cref > 1e-15
  let gain_p = 20*log10($c1p/$c2p)
  let gain_n = 20*log10($c1n/$c2n)
  let c2_parasitic = 1e15*($c2n - $cref)
  echo "gain_db = $&gain_p"
  echo "gain_db = $&gain_n"
  echo "c2_parasitic_ff = $&c2_parasitic"
else
  echo "gain_db = nan"
  echo "gain_db = nan"
  echo "c2_parasitic_ff = nan"
end
.endc
.end
