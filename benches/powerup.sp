kite-spike power-up from a 1 ms supply ramp until the servo settles
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_lna.sp
.include $ROOT/benches/channel.inc

* supply ramp, 0 V to vdd in 1 ms through 10 ohm
vsup vs 0 pwl(0 0 1m {vdd})
rsup vs vdd 10

* electrode source at rest
vsrc src 0 dc 0

* time marks every 0.6 us for the first 3 ms, on a node of their own
* Each mark is a breakpoint, so the step stays under 0.6 us through the ramp and the release of por,
* and grows to the 5 us limit afterwards.
vmark mark 0 pulse(0 1 0 0.6u 0.6u 0.6u 2.4u 1250)
rmark mark 0 1k

* Keep the startup bench's gear, reltol=1e-4 and trtol=1, which run the release of por at every corner.
.options method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
save v(out) v(xlna.vcm) v(xlna.xfb.vshn) v(xlna.por) v(vdd)

* 3 s, more than six time constants of the slowest servo crossover (0.34 Hz)
tran 5u 3 0 5u
let vcm = v(xlna.vcm)
let vshn = v(xlna.xfb.vshn)
let por = v(xlna.por)
write powerup.raw v(out) vcm vshn por v(vdd)
.endc
.end
