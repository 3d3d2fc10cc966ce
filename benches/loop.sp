kite-spike loop gains by Tian's probe
.include $ROOT/spice/kite_wires.sp

.param vmain=0 imain=0 vservo=0 iservo=0 rforce=1e15

* settled state of the channel, so that Newton starts near it
.include $ROOT/benches/nodeset_loop.inc

* supply
vdd vdd 0 {vdd}

* electrodes, source at ground
re1 0 e1 10k noisy=0
ce1 e1 inp 1n
rb1 inp 0 1T noisy=0
re2 0 e2 10k noisy=0
ce2 e2 inn 1n
rb2 inn 0 1T noisy=0

* channel, kite_lna and kite_feedback flattened so that both loops can be opened
xota xp xn om vbp vdd 0 kite_ota
xcap inp inn xp xn out vcm 0 kite_caparray
xprp xp vcm vpr vdd 0 kite_pseudores
xprn xn out vpr vdd 0 kite_pseudores
xdc xp xn vcm vsh sg por vdd 0 kite_inputdc
xservo out xn vsh ss vpr por vdd 0 kite_servo
xbias vbp vbn vpr por vdd 0 kite_bias
xvcm vcm vsh vbn vdd 0 kite_vcm
xwires inp inn xp xn out vbp vpr por vcm vsh 0 kite_wires
cload out 0 20p

* main loop probe, between the OTA output and out
vpm om out dc 0 ac {vmain}
ipm 0 om dc 0 ac {imain}

* servo loop probe, between the servo and the xp shunt gate
vps ss sg dc 0 ac {vservo}
ips 0 ss dc 0 ac {iservo}

* reset mode, por pulled to vdd over the reset generator
rpor por vdd {rforce}

.control
* main loop
alterparam vmain=1
reset
ac dec 20 1m 10Meg
alterparam vmain=0
alterparam imain=1
reset
ac dec 20 1m 10Meg
let tloop = -1/(1-1/(2*(ac1.i(vpm)*ac2.v(om)-ac1.v(om)*ac2.i(vpm))+ac1.v(om)+ac2.i(vpm)))
write loop_main.raw frequency tloop

* servo loop
alterparam imain=0
alterparam vservo=1
reset
ac dec 20 1m 10Meg
alterparam vservo=0
alterparam iservo=1
reset
ac dec 20 1m 10Meg
let tloop = -1/(1-1/(2*(ac3.i(vps)*ac4.v(ss)-ac3.v(ss)*ac4.i(vps))+ac3.v(ss)+ac4.i(vps)))
write loop_servo.raw frequency tloop

* main loop with por asserted
alterparam iservo=0
alterparam rforce=1
alterparam vmain=1
reset
ac dec 20 1m 10Meg
let por_v = v(por)
alterparam vmain=0
alterparam imain=1
reset
ac dec 20 1m 10Meg
let tloop = -1/(1-1/(2*(ac5.i(vpm)*ac6.v(om)-ac5.v(om)*ac6.i(vpm))+ac5.v(om)+ac6.i(vpm)))
write loop_reset.raw frequency tloop
.endc
.end
