artifact records with known recovery, injection and servo shift
* Ten pulses at 130 Hz with the cathodic phase from 1 ms, in the sequencer's order: blank rises 30 us before it
* and stays high 235 us, or 380 us at the longest pulse.
* The reference carries a 10 mV tone at 1 kHz, a gain of 100 on 100 uV.
* The blanking case adds a lasting step at each fall of blank: 1 uV at the input, and -3.5 uV at the second pulse.
* The full case adds 10 mV at each fall, decaying with 100 us, so out is back within 2 mV after 100 us * ln 5 = 160.9 us.
* The off case stays 5 mV away from the first fall on, so it never recovers.
* The full case's vsg ends 3 uV above the reference's.
* In the blanked cases the series gate falls to 0.5 V in the 1.5 us after each rise of blank, where its kick
* driver falls in 5 ns and takes it to -0.6 V, and it drifts to -0.58 V by the fall of blank. The tissue goes to
* 0.33 V and -0.33 V in the artifact's phases, and the recording pin draws 2 pA and -20 pA in them, the reference
* pin 1 pA and -7 pA, with the longest pulse's phases in its cases. The hold nodes sit 0.2 mV above and 0.1 mV below their plates, with the pins 10 mV apart
* in the pins-apart and power-up cases.
* The power-up cases start their pulses at 3 ms, with por asserted from 20 us to 0.8 ms.
.param first=1m period=7.6923m tau=100u blanked=235u
.param f0={first-30u+blanked} f1={f0+period} f2={f1+period} f3={f2+period} f4={f3+period}
.param f5={f4+period} f6={f5+period} f7={f6+period} f8={f7+period} f9={f8+period}

.param blanking=0 stepped=0 recovering=0 away=0 shifted=0 porhigh=0 apart=0 phase=60u gap=20u

* blank, por and the servo outputs
vbk bk 0 pulse(0 1.2 {first-30u} 10n 10n {blanked} {period})
bbk blank 0 v = {blanking}*v(bk)
vpor xlna.por 0 pwl(0 0 20u {porhigh} 0.8m {porhigh} 0.81m 0)
vshn xlna.xfb.vshn 0 0.5
bsg xlna.xfb.vsg 0 v = 0.45 + {shifted}*3u*u(time-f9)

* series gate and its kick driver
vkick xlna.xfb.xblank.kick 0 pulse(1.2 0 {first-30u+1.5u} 5n 5n {blanked-1.5u} {period})
vsw xlna.xfb.xblank.sw 0 pwl(0 1.2 1.5u 0.5 1.505u -0.6 {blanked} -0.58 {blanked+10n} 1.2 {period} 1.2) r=0 td={first-30u}

* artifact of 0.33 V at the tissue, the pins' currents, and the electrodes' sources
vshape shape 0 pwl(0 0 1u 1 {phase} 1 {phase+1u} 0 {phase+gap+1u} 0 {phase+gap+2u} -1 {2*phase+gap+1u} -1
+ {2*phase+gap+2u} 0 {period} 0) r=0 td={first}
ecm cms 0 shape 0 0.3
etone tissue cms shape 0 0.03
vapart src tissue {apart}
re1 src inp 10k
re2 cms inn 10k
rb1 inp 0 1T
rb2 inn 0 1T
bpinp inp 0 i = (v(shape) > 0.5)*2p - (v(shape) < -0.5)*20p
bpinn inn 0 i = (v(shape) > 0.5)*1p - (v(shape) < -0.5)*7p

* plates and hold nodes
vep xlna.xfb.ep 0 10m
ven xlna.xfb.en 0 0
vbp xlna.xfb.xblank.bp 0 10.2m
vbn xlna.xfb.xblank.bn 0 -0.1m

* out of each case, chosen by the weights above
bref ref 0 v = 0.6 + 10m*sin(2*pi*1k*time)
bstep step 0 v = 100u*(u(time-f0) - 3.5*u(time-f1) + u(time-f2) + u(time-f3) + u(time-f4) + u(time-f5) + u(time-f6) + u(time-f7) + u(time-f8) + u(time-f9))
bdecay decay 0 v = 10m*(u(time-f0)*exp(-max(time-f0,0)/tau) + u(time-f1)*exp(-max(time-f1,0)/tau) + u(time-f2)*exp(-max(time-f2,0)/tau) + u(time-f3)*exp(-max(time-f3,0)/tau) + u(time-f4)*exp(-max(time-f4,0)/tau) + u(time-f5)*exp(-max(time-f5,0)/tau) + u(time-f6)*exp(-max(time-f6,0)/tau) + u(time-f7)*exp(-max(time-f7,0)/tau) + u(time-f8)*exp(-max(time-f8,0)/tau) + u(time-f9)*exp(-max(time-f9,0)/tau))
bout out 0 v = v(ref) + {stepped}*v(step) + {recovering}*v(decay) + {away}*5m*u(time-f0)

.control
set num_threads=1

* reference
tran 2u 77m 0 2u
write artifact_ref.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)
write blanking_ref.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)
write artifact_long_ref.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)

* blanking alone
alterparam blanking=1
alterparam stepped=1
reset
tran 2u 77m 0 2u
write blanking_blank.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank) v(xlna.xfb.xblank.sw) v(xlna.xfb.xblank.kick)

* artifact with blanking
alterparam stepped=0
alterparam recovering=1
alterparam shifted=1
reset
tran 2u 77m 0 2u
write artifact_full.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank) v(xlna.xfb.xblank.sw) v(xlna.xfb.xblank.kick) v(inp) v(inn) i(vapart) i(ecm)

* artifact with blank low
alterparam blanking=0
alterparam recovering=0
alterparam shifted=0
alterparam away=1
reset
tran 2u 77m 0 2u
write artifact_off.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)

* the longest blank, blanking alone and the full case
alterparam blanked=380u
alterparam phase=127u
alterparam gap=31u
alterparam blanking=1
alterparam away=0
alterparam stepped=1
reset
tran 2u 77m 0 2u
write artifact_long_blank.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)
alterparam stepped=0
alterparam recovering=1
alterparam shifted=1
reset
tran 2u 77m 0 2u
write artifact_long_full.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank) v(xlna.xfb.xblank.sw) v(xlna.xfb.xblank.kick) v(inp) v(inn) i(vapart) i(ecm)

* the pins apart at the default blank: reference, blanking alone and the full case
alterparam blanked=235u
alterparam phase=60u
alterparam gap=20u
alterparam apart=10m
alterparam blanking=0
alterparam stepped=0
alterparam recovering=0
alterparam shifted=0
reset
tran 2u 77m 0 2u
write artifact_apart_ref.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)
alterparam blanking=1
alterparam stepped=1
reset
tran 2u 77m 0 2u
write artifact_apart_blank.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank) v(inp) v(inn) v(xlna.xfb.ep) v(xlna.xfb.en) v(xlna.xfb.xblank.bp) v(xlna.xfb.xblank.bn)
alterparam stepped=0
alterparam recovering=1
alterparam shifted=1
reset
tran 2u 77m 0 2u
write artifact_apart_full.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)

* three pulses from 3 ms after a power-up: reference and blanking alone
alterparam first=3m
alterparam porhigh=1.2
alterparam blanking=0
alterparam recovering=0
alterparam shifted=0
reset
tran 2u 27m 0 2u
write blank_powerup_ref.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank)
alterparam blanking=1
alterparam stepped=1
reset
tran 2u 27m 0 2u
write blank_powerup_blank.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank) v(inp) v(inn) v(xlna.xfb.ep) v(xlna.xfb.en) v(xlna.xfb.xblank.bp) v(xlna.xfb.xblank.bn)
.endc
.end
