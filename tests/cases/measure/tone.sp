tone through a polynomial stage
* out = offset + gain*(x + a2*x^2 + a3*x^3) with x = amp*sin(2*pi*freq*t).
* The powers are written as products because ngspice takes x^3 of a
* negative x as |x|^3.
.param amp=0.2 freq=1e3 gain=10 a2=0.1 a3=0.5 offset=1

vsrc src 0 dc 0 sin(0 {amp} {freq})
bout out 0 v = {offset} + {gain}*(v(src) + {a2}*v(src)*v(src) + {a3}*v(src)*v(src)*v(src))

.control
set num_threads=1
tran 2e-6 12e-3 0 2e-6
write tran.raw time v(out) v(src)
write tran_out_only.raw time v(out)
.endc
.end
