kite-spike stimulator loops by Tian's probe
.include $ROOT/benches/stim_cells.inc
.include $ROOT/benches/stim_loop_pump.inc

* The bench's state: 0 for the cathodic phase, 1 for the null's while az is high, which the control block
* takes with alterparam and reset, so that the nodesets of that state apply to its operating points.
.param nulling=0

* settled states at slow_cold, tt and fast_hot, chosen by vdd and the state, so that Newton starts near them
.include $ROOT/benches/nodeset_stim_loop.inc

* supply, reference and DAC at full scale
vdd vdd 0 {vdd}
xbias vb por vdd 0 kite_stimbias
xdac vdd vdd vdd vdd vdd vmid vdac vdd 0 kite_stimdac

* pump awake in its cathodic phase
* The load is its resistance alone. Its 0.5 uF is a short at every crossover, and at DC it would
* leave the phase current no path.
vcath cath 0 {nulling ? 0 : vdd}
vanod anod 0 0
vdis dis 0 0
ven en 0 {vdd}
vaz az 0 {nulling ? vdd : 0}
xloop stim ret vmid vdac cath anod dis en az vb vdd 0 kite_stimpump_probe
rload stim load {nulling ? 13 : 1.2k}
vload load ret 0

* KLU solves the drawn core's matrix several times faster than Sparse 1.3, to the same figures (design notes,
* F130); ngspice's noise analysis runs on Sparse 1.3 alone, so the deck switches to it for the noise run only
.options klu
.control
set num_threads=1

* each amplifier's loop at each load, one run with the probe's voltage and one with its current
foreach load 0 250 1200
  if $load = 0
    alter rload resistance=1m
  else
    alter rload resistance=$load
  end
  op
  let phase_ua = 1e6*i(vload)
  echo "phase_{$load}_ua = $&phase_ua"
  foreach amp pump bufp bufn ret
    alter v.xloop.vp_$amp acmag=1
    ac dec 20 100 1g
    write stim_loop_{$amp}_{$load}_v.raw v(xloop.a_$amp) i(v.xloop.vp_$amp)
    alter v.xloop.vp_$amp acmag=0
    alter i.xloop.ip_$amp acmag=1
    ac dec 20 100 1g
    write stim_loop_{$amp}_{$load}_i.raw v(xloop.a_$amp) i(v.xloop.vp_$amp)
    alter i.xloop.ip_$amp acmag=0
  end
end

* the null's loop while az is high, before the cathodic phase, with the load shorted at the wake keeper's
* resistance at tt and at slow_cold
alterparam nulling=1
reset
foreach load 13 100
  alter rload resistance=$load
  op
  let null_ua = 1e6*i(vload)
  echo "null_{$load}_ua = $&null_ua"
  alter v.xloop.vp_null acmag=1
  ac dec 20 100 1g
  write stim_loop_null_{$load}_v.raw v(xloop.a_null) i(v.xloop.vp_null)
  alter v.xloop.vp_null acmag=0
  alter i.xloop.ip_null acmag=1
  ac dec 20 100 1g
  write stim_loop_null_{$load}_i.raw v(xloop.a_null) i(v.xloop.vp_null)
  alter i.xloop.ip_null acmag=0
end

* the null's sampled noise, an estimate: the hold capacitor's closed-loop noise against ret while az is high, times the
* null port's gain from hold to the load current with the hold open
option sparse
noise v(xloop.xnull.holdc, ret) v.xloop.vp_null dec 20 10 100meg
let hold_uv = 1e6*onoise_total
echo "null_hold_noise_uv = $&hold_uv"
set hold_noise = $&hold_uv
option klu
alter vaz dc=0
op
alter v.xloop.vp_null acmag=1
ac lin 1 100 100
let null_gain = 1e3*abs(i(vload))
echo "null_gain_ua_per_mv = $&null_gain"
let noise_ua = 1e-3*null_gain*$hold_noise
echo "null_noise_ua = $&noise_ua"
.endc
.end
