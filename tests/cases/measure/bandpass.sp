band-pass with known edges
* A C-R high-pass, an ideal gain stage and an R-C low-pass, with the
* sections isolated so that H = gain*s*rhp*chp/(1+s*rhp*chp)/(1+s*rlp*clp).
.param rhp=1e6 chp=7.957747e-6 gain=100 rlp=1e4 clp=1.591549e-9 vac=0.5

vsrc src 0 dc 0 ac {vac}
chp src a {chp}
rhp a 0 {rhp}
e1 b 0 a 0 {gain}
rlp b out {rlp}
clp out 0 {clp}

.control
set num_threads=1
ac dec 20 1e-3 1e6
write ac.raw frequency v(out) v(src)
write ac_out_only.raw frequency v(out)
.endc
.end
