* kite-spike loop runs by Tian's probe, shared by benches/loop.sp and benches/loop_flat.sp
* The including deck defines the channel with the nodes om, out, ss, sg, ps, pg, por, xp, xn and vcm, a
* source vkick on the blanking cell's series gate sw at {vdd - kicked*(vdd + 0.5)}, and a resistor rqforce of
* {1e16 - kicked*(1e16 - 1)} from the hold resets' gate vq to vdd.

.param vmain=0 imain=0 vservo=0 iservo=0 vcentre=0 icentre=0 rforce=1e15 vblank=0 kicked=0

* supply
vdd vdd 0 {vdd}

* electrodes, source at ground, and blank
vblank blank 0 {vblank*vdd}
re1 0 e1 10k noisy=0
ce1 e1 inp 1n
rb1 inp 0 1T noisy=0
re2 0 e2 10k noisy=0
ce2 e2 inn 1n
rb2 inn 0 1T noisy=0

* main loop probe, between the OTA output and out
vpm om out dc 0 ac {vmain}
ipm 0 om dc 0 ac {imain}

* trim loop probe, between the servo and the trim
vps ss sg dc 0 ac {vservo}
ips 0 ss dc 0 ac {iservo}

* centring loop probe, between the servo and the shunt gates
vpc ps pg dc 0 ac {vcentre}
ipc 0 ps dc 0 ac {icentre}

* reset mode, por pulled to vdd over the reset generator
rpor por vdd {rforce}

.control
set num_threads=1

* Check the operating point first, because a failed one falls back to a transient one
* that leaves por asserted. The AC runs below solve the same DC circuit again.
op
let vdd_v = v(vdd)
let por_v = v(por)
let xp_vcm_mv = 1000*(v(xp)-v(vcm))
let out_vcm_mv = 1000*(v(out)-v(vcm))
print por_v xp_vcm_mv out_vcm_mv
set normal = 1
if por_v > vdd_v/2
  echo "loop: por is still asserted, the operating point did not converge"
  set normal = 0
end
if abs(xp_vcm_mv) > 100
  echo "loop: xp is more than 100 mV from vcm"
  set normal = 0
end

* main loop
alterparam vmain=1
reset
ac dec 20 1m 10Meg
alterparam vmain=0
alterparam imain=1
reset
ac dec 20 1m 10Meg
let tloop = -1/(1-1/(2*(ac1.i(vpm)*ac2.v(om)-ac1.v(om)*ac2.i(vpm))+ac1.v(om)+ac2.i(vpm)))
if $normal
  write loop_main.raw frequency tloop
else
  echo "loop: loop_main.raw not written"
end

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
if $normal
  write loop_servo.raw frequency tloop
else
  echo "loop: loop_servo.raw not written"
end

* centring loop
alterparam iservo=0
alterparam vcentre=1
reset
ac dec 20 1m 10Meg
alterparam vcentre=0
alterparam icentre=1
reset
ac dec 20 1m 10Meg
let tloop = -1/(1-1/(2*(ac5.i(vpc)*ac6.v(ps)-ac5.v(ps)*ac6.i(vpc))+ac5.v(ps)+ac6.i(vpc)))
if $normal
  write loop_centre.raw frequency tloop
else
  echo "loop: loop_centre.raw not written"
end

* main loop with por asserted, xp tied to vcm
* Newton from the nodesets of the normal state has not converged here at any corner, and gmin stepping finds the point,
* so each operating point of this mode gives Newton 100 iterations in place of the configuration's itl1 (its
* 5000 cost 12 s a point at tt, design notes, F71). A reset restores the configuration's options.
alterparam icentre=0
alterparam rforce=1
reset
option itl1=100
op
let vdd_v = v(vdd)
let por_v = v(por)
let xp_vcm_mv = 1000*(v(xp)-v(vcm))
let out_vcm_mv = 1000*(v(out)-v(vcm))
let xn_vcm_mv = 1000*(v(xn)-v(vcm))
print por_v xp_vcm_mv xn_vcm_mv out_vcm_mv
set asserted = 1
if por_v < vdd_v/2
  echo "loop: por is not asserted"
  set asserted = 0
end
if abs(xp_vcm_mv) > 100
  echo "loop: xp is more than 100 mV from vcm with por asserted"
  set asserted = 0
end
alterparam vmain=1
reset
option itl1=100
ac dec 20 1m 10Meg
alterparam vmain=0
alterparam imain=1
reset
option itl1=100
ac dec 20 1m 10Meg
let tloop = -1/(1-1/(2*(ac7.i(vpm)*ac8.v(om)-ac7.v(om)*ac8.i(vpm))+ac7.v(om)+ac8.i(vpm)))
if $asserted
  write loop_reset.raw frequency tloop
else
  echo "loop: loop_reset.raw not written"
end

* main loop with each plate on its hold capacitor, as while blank is high
* The series gate is kicked below vss only by the edges of blank, which an operating point does not hold, and
* with blank high at DC the cell's phases stand far from the nodesets, from which Newton failed at slow_cold.
* So blank stays low, vkick holds the series gate at -0.5 V, about its kicked level at slow_cold, and rqforce
* drives the hold resets fully on, as por does, which puts each plate on its hold capacitor through about
* 100 kOhm in place of the hold switch's 5 kOhm.
alterparam imain=0
alterparam rforce=1e15
alterparam kicked=1
reset
op
let vdd_v = v(vdd)
let por_v = v(por)
let blank_v = v(blank)
let xp_vcm_mv = 1000*(v(xp)-v(vcm))
print por_v blank_v xp_vcm_mv
set blanking = 1
if por_v > vdd_v/2
  echo "loop: por is asserted with the plates on their hold capacitors"
  set blanking = 0
end
alterparam vmain=1
reset
ac dec 20 1m 10Meg
alterparam vmain=0
alterparam imain=1
reset
ac dec 20 1m 10Meg
let tloop = -1/(1-1/(2*(ac9.i(vpm)*ac10.v(om)-ac9.v(om)*ac10.i(vpm))+ac9.v(om)+ac10.i(vpm)))
if $blanking
  write loop_blank.raw frequency tloop
else
  echo "loop: loop_blank.raw not written"
end
.endc
