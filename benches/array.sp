kite-spike capacitor array gain
* every node is held at AC ground and each is driven in turn at 1 kHz, the currents read in xp and xn

.param unit = 20u ; UNIT_UM of spice/gen_caparray.py

xdut inp inn xp xn out vcm 0 kite_caparray

* virtual grounds, their currents read, each also a drive of its own top plate
vxp xp 0 dc 0 ac 0
vxn xn 0 dc 0 ac 0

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
save i(vxp) i(vxn) i(vref) v(inp) v(inn) v(out) v(vcm) v(xp) v(xn)

* Drive each node in turn and keep the name of the run only if its own drive is found on its node,
* so that no figure comes from a stale plot. The figures are taken from those runs at the end, because
* a number carried in a variable keeps only six digits.
alter @vinp[acmag] = 1
ac lin 1 1k 1k
if abs(v(inp)) > 0.5
  set inp_run = $curplot
end
alter @vinp[acmag] = 0

alter @vinn[acmag] = 1
ac lin 1 1k 1k
if abs(v(inn)) > 0.5
  set inn_run = $curplot
end
alter @vinn[acmag] = 0

alter @vout[acmag] = 1
ac lin 1 1k 1k
if abs(v(out)) > 0.5
  set out_run = $curplot
end
alter @vout[acmag] = 0

alter @vvcm[acmag] = 1
ac lin 1 1k 1k
if abs(v(vcm)) > 0.5
  set vcm_run = $curplot
end
alter @vvcm[acmag] = 0

* drive each top plate against every other node, for its total capacitance
alter @vxp[acmag] = 1
ac lin 1 1k 1k
if abs(v(xp)) > 0.5
  set xp_run = $curplot
end
alter @vxp[acmag] = 0

alter @vxn[acmag] = 1
ac lin 1 1k 1k
if abs(v(xn)) > 0.5
  set xn_run = $curplot
end
alter @vxn[acmag] = 0

* capacitances in F from the currents of the held nodes
let c1p = 0
let c1n = 0
let c2p = 0
let c2n = 0
let cref = 0
let xp_total = 0
let xn_total = 0
if $?inp_run
  let c1p = abs(imag({$inp_run}.vxp#branch))/(2*pi*1k)
  let cref = abs(imag({$inp_run}.vref#branch))/(2*pi*1k)
end
if $?inn_run
  let c1n = abs(imag({$inn_run}.vxn#branch))/(2*pi*1k)
end
if $?out_run
  let c2n = abs(imag({$out_run}.vxn#branch))/(2*pi*1k)
end
if $?vcm_run
  let c2p = abs(imag({$vcm_run}.vxp#branch))/(2*pi*1k)
end
if $?xp_run
  let xp_total = abs(imag({$xp_run}.vxp#branch))/(2*pi*1k)
end
if $?xn_run
  let xn_total = abs(imag({$xn_run}.vxn#branch))/(2*pi*1k)
end
let c1p_pf = 1e12*c1p
let c2p_ff = 1e15*c2p
let c1n_pf = 1e12*c1n
let c2n_ff = 1e15*c2n
let unit_ff = 1e15*cref
print c1p_pf c2p_ff c1n_pf c2n_ff unit_ff

* gain of each half, and what the wiring adds across C2n
if c1p > 1e-15 & c2p > 1e-15 & c1n > 1e-15 & c2n > 1e-15 & cref > 1e-15
  let gain_p = 20*log10(c1p/c2p)
  let gain_n = 20*log10(c1n/c2n)
  let c2_parasitic = 1e15*(c2n - cref)
  echo "gain_db = $&gain_p"
  echo "gain_db = $&gain_n"
  echo "c2_parasitic_ff = $&c2_parasitic"
else
  echo "gain_db = nan"
  echo "gain_db = nan"
  echo "c2_parasitic_ff = nan"
end

* difference between the input capacitors, wiring included
if c1p > 1e-15 & c1n > 1e-15
  let c1_diff = 1e15*(c1p - c1n)
  echo "c1_diff_ff = $&c1_diff"
else
  echo "c1_diff_ff = nan"
end

* parasitic of each top plate: its total less its own C1 and C2, so vss, the substrate and the
* other half's nets count
if xp_total > 1e-15 & xn_total > 1e-15 & c1p > 1e-15 & c2p > 1e-15 & c1n > 1e-15 & c2n > 1e-15
  let xp_parasitic = 1e15*(xp_total - c1p - c2p)
  let xn_parasitic = 1e15*(xn_total - c1n - c2n)
  let x_parasitic_diff = xp_parasitic - xn_parasitic
  echo "xp_parasitic_ff = $&xp_parasitic"
  echo "xn_parasitic_ff = $&xn_parasitic"
  echo "x_parasitic_diff_ff = $&x_parasitic_diff"
else
  echo "xp_parasitic_ff = nan"
  echo "xn_parasitic_ff = nan"
  echo "x_parasitic_diff_ff = nan"
end
.endc
.end
