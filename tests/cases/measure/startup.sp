reference start-up waveforms
* The reference current rises as ifinal*(1-exp(-(t-delay)/tau)) and
* flows through rref, the injector decays to iinj_final, and out sits
* offset above vcm.
.param vsupply=1.2 ifinal=1e-6 delay=1e-5 tau=2e-5 rref=37640
.param iinj_start=1e-6 iinj_tau=5e-6 iinj_final=2e-9 rload=1e5
.param vcm=0.6 offset=2e-3

vdd vdd 0 dc {vsupply}
rload vdd 0 {rload}

* reference branch
bref vdd nref i = {ifinal}*(1-exp(-max(time-{delay},0)/{tau}))
vref nref nr dc 0
rref nr 0 {rref}

* start-up injector
binj vdd ninj i = {iinj_start}*exp(-time/{iinj_tau}) + {iinj_final}
vinj ninj 0 dc 0

* output pair
vvcm vcm 0 dc {vcm}
bout out 0 v = v(vcm) + {offset}

.control
set num_threads=1
tran 2e-7 5e-4 0 2e-7
let iref = i(vref)
let iinj = i(vinj)
let vr = v(nr)
let pvdd = -v(vdd)*i(vdd)
write startup.raw time iref iinj vr pvdd v(out) v(vcm)
.endc
.end
