two-stage loops with Tian probes
* Each loop is an ideal two-stage transconductance amplifier with a
* resistive divider in feedback, and the probe sits between the output
* node (x) and the divider (y). T = gm1*Z1*gm2*(Z2||(rf+rg))*rg/(rf+rg).
.param r1=1e6 c1=1.59155e-10 gm2=1e-2 r2=1e5 c2=1.59155e-12 rf=9e4 rg=1e4
.param gm1_main=2e-5 gm1_reset=4e-5 gm1_servo=1e-5 gm1_centre=0.7e-5 gm1_blank=2.5e-5
.param vinj=1 iinj=0

.subckt twostage gm1=1e-5
g1 0 n1 0 inn {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}
g2 0 x n1 0 {gm2}
r2 x 0 {r2}
c2 x 0 {c2}
* The probe node x is the positive node of vprobe, and iprobe injects into x.
vprobe x y dc 0 ac {vinj}
iprobe 0 x dc 0 ac {iinj}
rf y inn {rf}
rg inn 0 {rg}
.ends

xmain twostage gm1={gm1_main}
xreset twostage gm1={gm1_reset}
xservo twostage gm1={gm1_servo}
xcentre twostage gm1={gm1_centre}
xblank twostage gm1={gm1_blank}

.control
set num_threads=1

* voltage injection
ac dec 20 1 1e9

* current injection
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 1 1e9

* Tian's loop gain, closed loop = A/(1+T)
let v1 = ac1.v(xmain.x)
let i1 = ac1.i(v.xmain.vprobe)
let v2 = ac2.v(xmain.x)
let i2 = ac2.i(v.xmain.vprobe)
write tian.raw frequency v1 i1 v2 i2

let tloop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
write loop_main.raw frequency tloop

let v1 = ac1.v(xreset.x)
let i1 = ac1.i(v.xreset.vprobe)
let v2 = ac2.v(xreset.x)
let i2 = ac2.i(v.xreset.vprobe)
let tloop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
write loop_reset.raw frequency tloop

let v1 = ac1.v(xservo.x)
let i1 = ac1.i(v.xservo.vprobe)
let v2 = ac2.v(xservo.x)
let i2 = ac2.i(v.xservo.vprobe)
let tloop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
write loop_servo.raw frequency tloop

let v1 = ac1.v(xcentre.x)
let i1 = ac1.i(v.xcentre.vprobe)
let v2 = ac2.v(xcentre.x)
let i2 = ac2.i(v.xcentre.vprobe)
let tloop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
write loop_centre.raw frequency tloop

let v1 = ac1.v(xblank.x)
let i1 = ac1.i(v.xblank.vprobe)
let v2 = ac2.v(xblank.x)
let i2 = ac2.i(v.xblank.vprobe)
let tloop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
write loop_blank.raw frequency tloop
.endc
.end
