stimulator records with known phase currents, edges and residual
* One pulse: cath from 100 us to 160 us and anod from 180 us to 240 us, with the current's 1 us ramps starting
* at each logic edge. The cathodic level is 250 uA with 1 us ramps, so it carries 250 uA times 60 us. The
* anodic level is 245 uA, its rise takes {arise} and its fall 1 us, so it carries 245 uA times
* (60.5 us - arise/2). The 10 to 90 % times are 0.8 us and 0.8 arise/1 us.
* wake falls at 243 us and dis rises at 245 us and falls at 265 us. drive dips to 0.2 V and rises to 1.05 V.
* stim - ret is 30 mV until dis falls and 12 mV from 1 us after it on.
* az is high from 70 us to 88 us, where drive - stim averages -322.5 mV over the last 0.5 us.
.param arise=2u alevel=245u
vvdd vdd 0 1.2
vcath cath 0 pwl(0 0 100u 0 100.01u 1.2 160u 1.2 160.01u 0)
vanod anod 0 pwl(0 0 180u 0 180.01u 1.2 240u 1.2 240.01u 0)
vwake wake 0 pwl(0 0 50u 0 50.01u 1.2 243u 1.2 243.01u 0)
vdis dis 0 pwl(0 0 245u 0 245.01u 1.2 265u 1.2 265.01u 0)
vaz az 0 pwl(0 0 70u 0 70.01u 1.2 88u 1.2 88.01u 0)
iload 0 a pwl(0 0 100u 0 101u -250u 160u -250u 161u 0 180u 0 {180u+arise} {alevel} 240u {alevel} 241u 0)
vload a 0 0
vdrive xstim.xpump.drive 0 pwl(0 0.6 120u 0.2 200u 1.05 300u 0.6)
vstim stim 0 pwl(0 0.63 265u 0.63 266u 0.612)
vret ret 0 0.6

.control
set num_threads=1
tran 0.1u 1.5m 0 0.1u
write stim_pulse.raw i(vload) v(cath) v(anod) v(dis) v(wake) v(vdd) v(xstim.xpump.drive) v(az) v(stim)
write stim_train.raw i(vload) v(cath) v(anod) v(dis) v(wake) v(vdd) v(stim) v(ret)
write stim_nodrive.raw i(vload) v(cath) v(anod) v(dis) v(wake) v(vdd) v(az) v(stim)
write stim_lacking.raw i(vload) v(cath) v(dis) v(wake) v(vdd)

* anodic rise faster than the cathodic one, the other order
alterparam arise=0.5u
reset
tran 0.1u 1.5m 0 0.1u
write stim_pulse_fast.raw i(vload) v(cath) v(anod) v(dis) v(wake) v(vdd) v(xstim.xpump.drive) v(az) v(stim)

* an anodic phase of the wrong sign
alterparam alevel=-245u
reset
tran 0.1u 1.5m 0 0.1u
write stim_wrong_sign.raw i(vload) v(cath) v(anod) v(dis) v(wake) v(vdd) v(az) v(stim)
.endc
.end
