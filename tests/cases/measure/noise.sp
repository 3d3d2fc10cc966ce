shaped input-referred noise
* Only r2 is noisy. It sits behind a noiseless R-C low-pass and a unity
* buffer, so the input-referred density is sqrt(4kT*r2)*|1+s*r1*c1|.
.param r1=1e3 c1=1.59155e-7 r2=1e4

vsrc src 0 dc 0 ac 1
r1 src a {r1} noisy=0
c1 a 0 {c1}
e1 b 0 a 0 1
r2 b out {r2}
rload out 0 1e12 noisy=0

.control
set num_threads=1

* wide sweep
noise v(out) vsrc dec 20 1 1e5
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum
write noise_output_only.raw frequency onoise_spectrum
setplot noise2
write noise_total.raw

* sweep that starts above 200 Hz
noise v(out) vsrc dec 20 1e3 1e5
setplot noise3
write noise_narrow.raw frequency inoise_spectrum
.endc
.end
