* kite_servo
.subckt kite_servo out vcm vsh vshn vpr por vdd vss
* tail bias from the pseudo-resistor reference, about 0.9 nA
xbn  pb  vpr vss vss sg13_lv_nmos w=0.3u l=60u ng=1 ; copy of the element sink
xbp  pb  pb  vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
xtail t  pb  vdd vdd sg13_lv_pmos w=2u l=4u ng=4 ; four units of xbp, so each load runs at about four times its zero-Vgs leakage at fast_hot

* pmos pair, vcm on the non-inverting input
xin1 d1 vcm t t sg13_lv_pmos w=0.5u l=1u ng=1 ; small, its gate leakage flows through the stacks
xin2 d2 sum t t sg13_lv_pmos w=0.5u l=1u ng=1 ; matched to xin1
* Size the loads as the element sink, because a wider or shorter NMOS leaks more than the tail current at zero Vgs when hot.
xld1 d1 d1 vss vss sg13_lv_nmos w=0.3u l=60u ng=1 ; copy of the element sink
xld2 d2 d1 vss vss sg13_lv_nmos w=0.3u l=60u ng=1 ; matched to xld1

* integrating resistor, twelve low-leakage pseudo-resistor elements from out to the summing node
* Keep the integrator inverting with vcm on its reference input, because an output that follows out in band becomes a feedback conductance through the shunt.
xr1 out r1 vpr vdd vss kite_servo_element
xr2 r1 r2 vpr vdd vss kite_servo_element
xr3 r2 r3 vpr vdd vss kite_servo_element
xr4 r3 r4 vpr vdd vss kite_servo_element
xr5 r4 r5 vpr vdd vss kite_servo_element
xr6 r5 r6 vpr vdd vss kite_servo_element
xr7 r6 r7 vpr vdd vss kite_servo_element
xr8 r7 r8 vpr vdd vss kite_servo_element
xr9 r8 r9 vpr vdd vss kite_servo_element
xr10 r9 r10 vpr vdd vss kite_servo_element
xr11 r10 r11 vpr vdd vss kite_servo_element
xr12 r11 sum vpr vdd vss kite_servo_element

* integrating capacitor
xcint vshn sum cap_cmim w=120u l=120u ; 21.6 pF, crossover near 1.7 Hz at tt
* Load vshn to ground as well, so that the integrator bandwidth ends near 50 Hz and its own noise stays off the shunt gate in band.
xcflt vshn vss cap_cmim w=80u l=80u ; 9.6 pF

* hold at vsh while por is asserted
xinvp porb por vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
xinvn porb por vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xser d2 porb vshn vss sg13_lv_nmos w=0.5u l=1u ng=1 ; opens the integrator during reset
xhold vshn por vsh vss sg13_lv_nmos w=0.5u l=1u ng=1 ; presets vshn to vsh
.ends kite_servo

* pseudo-resistor element with small devices
* Shrink the element devices to a tenth of the kite_pseudores area, so that their gate leakage does not build a drop along the stack; the follower stays the same to keep the level shift.
.subckt kite_servo_element a b vpr vdd vss
xa a g m m sg13_lv_pmos w=0.3u l=1.2u ng=1 ; same W/L as the kite_pseudores element
xb b g m m sg13_lv_pmos w=0.3u l=1.2u ng=1 ; same W/L as the kite_pseudores element
xf vdd m g vss sg13_lv_nmos w=0.5u l=4u ng=1 ; copy of the element follower
xk g vpr vss vss sg13_lv_nmos w=0.3u l=60u ng=1 ; copy of the element sink
.ends kite_servo_element
