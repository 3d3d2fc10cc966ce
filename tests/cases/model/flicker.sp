white and flicker noise of a diode
* A diode at 1 uA with no resistance or capacitance: its voltage noise is
* (2qI + kf I / f) rd^2 with rd = Ut / I, and a unity gain refers it to vsrc.
.param ibias=1e-6 kf=3.2e-16
.temp 27

ibias 0 a dc {ibias}
d1 a 0 dnoise
.model dnoise d is=1e-14 n=1 kf={kf} af=1
e1 out src a 0 1
vsrc src 0 dc 0 ac 1
rload out 0 1e12 noisy=0

.control
set num_threads=1
noise v(out) vsrc dec 50 100 10k
setplot noise1
write flicker.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
