* kite_servo
.subckt kite_servo out ref vsh vshn vpr por vdd vss
* tail bias from the pseudo-resistor reference, about 0.9 nA
xbn  pb  vpr vss vss sg13_lv_nmos w=0.3u l=60u ng=1 ; copy of the element sink
xbp  pb  pb  vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
xtail t  pb  vdd vdd sg13_lv_pmos w=2u l=4u ng=4 ; four units of xbp, so each load runs at about four times its zero-Vgs leakage at fast_hot

* pmos pair, the reference on the non-inverting input
xin1 d1 refin t t sg13_lv_pmos w=0.5u l=1u ng=1 ; small, its gate current flows through the matched chain
xin2 d2 sum t t sg13_lv_pmos w=0.5u l=1u ng=1 ; matched to xin1
* Size the loads as the element sink, because a wider or shorter NMOS leaks more than the tail current at zero Vgs when hot.
xld1 d1x d1x vss vss sg13_lv_nmos w=0.3u l=60u ng=1 ; copy of the element sink
xld2 d2 d1x vss vss sg13_lv_nmos w=0.3u l=60u ng=1 ; matched to xld1
* Lift the diode side by one Vsg, so that both input drains sit near the output and their gate currents match.
xlift d1x d1x d1 d1 sg13_lv_pmos w=0.5u l=4u ng=1 ; level shift, well on its source

* integrating resistor, six pseudo-resistor elements from out to the summing node
* Keep the chain short, because the leakage drop along it grows with the square of its length and appears as an offset across PRn.
* Keep the integrator inverting with xn on its reference input. xn is quiet in band, and out - xn is the voltage across PRn, so the servo nulls PRn itself.
xr1 out r1 vpr vfd vss kite_servo_element
xr2 r1 r2 vpr vfd vss kite_servo_element
xr3 r2 r3 vpr vfd vss kite_servo_element
xr4 r3 r4 vpr vfd vss kite_servo_element
xr5 r4 r5 vpr vfd vss kite_servo_element
xr6 r5 sum vpr vfd vss kite_servo_element

* matched chain from the reference to the non-inverting input
* Feed the reference through a copy of the integrating resistor, so that the leakage drop along the two chains cancels and out settles on xn.
xq1 ref q1 vpr vfd vss kite_servo_element
xq2 q1 q2 vpr vfd vss kite_servo_element
xq3 q2 q3 vpr vfd vss kite_servo_element
xq4 q3 q4 vpr vfd vss kite_servo_element
xq5 q4 q5 vpr vfd vss kite_servo_element
xq6 q5 refin vpr vfd vss kite_servo_element
xcref refin vss cap_cmim w=8u l=8u ; 0.1 pF, keeps the copy's own noise out of band

* follower drain rail, as in kite_pseudores
xfd vfd vfd vdd vdd sg13_lv_pmos w=3u l=4u ng=3 ; three diode units for twelve followers

* integrating capacitor
xcint vshn sum cap_cmim w=110u l=110u ; 18.2 pF, crossover 0.34 to 0.80 Hz over the corners
* Load vshn to ground as well, so that the integrator bandwidth ends near 50 Hz and its own noise stays off the shunt gate in band.
xcflt vshn vss cap_cmim w=80u l=80u ; 9.6 pF

* hold at vsh while por is asserted
xinvp porb por vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
xinvn porb por vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xser d2 porb vshn vss sg13_lv_nmos w=0.5u l=1u ng=1 ; opens the integrator during reset
xhold vshn por vsh vss sg13_lv_nmos w=0.5u l=1u ng=1 ; presets vshn to vsh
.ends kite_servo

* pseudo-resistor element with small devices
.subckt kite_servo_element a b vpr vfd vss
xa a g m m sg13_lv_pmos w=0.15u l=8u ng=1 ; the kite_pseudores element device
xb b g m m sg13_lv_pmos w=0.15u l=8u ng=1 ; the kite_pseudores element device
xf vfd m g vss sg13_lv_nmos w=0.15u l=4u ng=1 ; copy of the element follower
xk g vpr vss vss sg13_lv_nmos w=0.3u l=60u ng=1 ; copy of the element sink
.ends kite_servo_element
