known power-up waveforms
* out approaches vcm + offset as a single exponential, vshn settles as one,
* and por falls through vdd/2 at 1 ms.
.param vsupply=1.2 vcm=0.5 offset=0 step=-0.1 tau_out=0.2
.param vshn_final=0.3 vshn_step=0.1 tau_servo=0.3

vdd vdd 0 dc {vsupply}
rdd vdd 0 1k
vvcm vcmn 0 dc {vcm}
bout out 0 v = {vcm} + {offset} + {step}*exp(-time/{tau_out})
bvshn vshnn 0 v = {vshn_final} + {vshn_step}*exp(-time/{tau_servo})
vpor porn 0 pwl(0 {vsupply} 0.9m {vsupply} 1.1m 0)
rload out 0 1k
rvshn vshnn 0 1k

.control
set num_threads=1

* settled within 3 s
tran 1m 3 0 1m
let vcm = v(vcmn)
let vshn = v(vshnn)
let por = v(porn)
write powerup.raw v(out) vcm vshn por v(vdd)

* servo still moving at the end of a 0.5 s record
tran 1m 0.5 0 1m
let vcm = v(vcmn)
let vshn = v(vshnn)
let por = v(porn)
write powerup_short.raw v(out) vcm vshn por v(vdd)

* out settled 27 mV below vcm
alterparam offset=-27m
reset
tran 1m 3 0 1m
let vcm = v(vcmn)
let vshn = v(vshnn)
let por = v(porn)
write powerup_offset.raw v(out) vcm vshn por v(vdd)

* no vshn
write powerup_no_vshn.raw v(out) vcm por v(vdd)
.endc
.end
