* kite_servo
.subckt kite_servo out xp xn vcm vsh vsg vshn vbal vpr por vdd vss
* tail bias from the pseudo-resistor reference, about 0.9 nA
xbn  pb  vpr vss vss sg13_lv_nmos w=0.3u l=60u ng=1 ; copy of the element sink
xbp  pb  pb  vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1

* follower drain rail, as in kite_pseudores
xfd vfd vfd vdd vdd sg13_lv_pmos w=5u l=4u ng=5 ; five diode units for twenty followers

* por inverter
xinvp porb por vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
xinvn porb por vss vss sg13_lv_nmos w=0.5u l=1u ng=1

* trim loop, out against vcm
* Compare out with vcm rather than with xn, so that the loop does not see the input common mode.
xtrim out vcm sumn vshn vbal pb vpr vfd por porb vdd vss kite_servo_integrator
xcint vshn sumn kite_servo_cint ; 6.1 pF, crossover 0.5 Hz or more, so that the loop settles under the tone
* The trim current reaches out through C2 and PRn, whose pole at the lower edge meets the crossover with
* fast devices at 0 C. A capacitor across the integrating chain, which is PRn's four elements, puts a zero
* at about 2.5 times that pole at every corner.
xcff out sumn cap_cmim w=12.5u l=12.5u ; 0.4 of C2, because a larger one lifts the lower edge at tt over 5 Hz
* Load vshn to vcm as well, so that the integrator bandwidth ends near 50 Hz and its own noise stays off the trim in band.
* Refer it to vcm, not vss, because the trim rails follow vcm and any ripple between them moves the trim current.
xcflt vshn vcm kite_servo_cflt ; 9.6 pF

* centring loop, xp against vcm, on the gate of both shunts
* The chain from xp to the summing node loads xp, so an equal chain loads xn.
xcentre xp vcm sump vsg vsh pb vpr vfd por porb vdd vss kite_servo_integrator
* The xp node's pole near 0.5 Hz comes near the crossover with slow devices at 1.32 V, so the capacitor
* holds the crossover under half of it there.
xcintp vsg sump kite_servo_cintp ; 7.95 pF, crossover 0.14 Hz at slow_cold and 0.32 Hz at tt
xcfltp vsg vcm kite_servo_cfltp ; 2.4 pF, to vcm like xcflt
xd1 xn e1 vpr vfd vss kite_servo_element
xd2 e1 e2 vpr vfd vss kite_servo_element
xd3 e2 e3 vpr vfd vss kite_servo_element
xd4 e3 vcm vpr vfd vss kite_servo_element
.ends kite_servo

* inverting integrator of in - ref, its capacitor outside
.subckt kite_servo_integrator in ref sum output preset pb vpr vfd por porb vdd vss
xtail t pb vdd vdd sg13_lv_pmos w=2u l=4u ng=4 ; four units of xbp, so each load runs at about four times its zero-Vgs leakage at fast_hot

* pmos pair, the reference on the non-inverting input
* Keep the inputs narrow, because the difference of their gate currents flows through the chains
* and sets the offset of the loop at fast_hot.
xin1 d1 refin t t sg13_lv_pmos w=0.3u l=4u ng=1 ; long for less flicker, which reaches the trim at gain one
xin2 d2 sum t t sg13_lv_pmos w=0.3u l=4u ng=1 ; matched to xin1
* Size the loads as the element sink, because a wider or shorter NMOS leaks more than the tail current at zero Vgs when hot.
xld1 d1x d1x vss vss sg13_lv_nmos w=0.3u l=60u ng=1 ; copy of the element sink
xld2 d2 d1x vss vss sg13_lv_nmos w=0.3u l=60u ng=1 ; matched to xld1
* Lift the diode side by one Vsg, so that both input drains sit near the output and their gate currents match.
xlift d1x d1x d1 d1 sg13_lv_pmos w=0.5u l=4u ng=1 ; level shift, well on its source

* integrating resistor, four pseudo-resistor elements to the summing node
* Keep the chain short, because the leakage drop along it grows with the square of its length.
xr1 in r1 vpr vfd vss kite_servo_element
xr2 r1 r2 vpr vfd vss kite_servo_element
xr3 r2 r3 vpr vfd vss kite_servo_element
xr4 r3 sum vpr vfd vss kite_servo_element

* matched chain from the reference to the non-inverting input
* Feed the reference through a copy of the integrating resistor, so that the leakage drop along the two chains cancels.
xq1 ref q1 vpr vfd vss kite_servo_element
xq2 q1 q2 vpr vfd vss kite_servo_element
xq3 q2 q3 vpr vfd vss kite_servo_element
xq4 q3 refin vpr vfd vss kite_servo_element
* The reference is vcm, which carries no signal, so a large capacitor keeps the chain's noise out of the band.
* It returns to the reference itself, so that refin follows vcm above the chain's corner.
xcref refin ref kite_servo_cref ; 4 pF, a corner below 1 Hz

* Precharge both inputs of the amplifier to the reference while por is asserted, because the large
* capacitors would take a second to charge through the chains. Tie the summing node to the reference
* and not to in, because the held output's motion couples through the integrating capacitor.
* Both ends of each switch sit at one DC level afterwards.
xprer refin por ref vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; small, its leakage stays in the femtoamps
xpres sum por ref vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; matched to xprer

* hold at the preset while por is asserted
xser d2 porb output vss sg13_lv_nmos w=0.5u l=1u ng=1 ; opens the integrator during reset
xhold output por preset vss sg13_lv_nmos w=0.5u l=1u ng=1 ; presets the output
.ends kite_servo_integrator

* pseudo-resistor element with small devices
.subckt kite_servo_element a b vpr vfd vss
xa a g m m sg13_lv_pmos w=0.15u l=8u ng=1 ; the kite_pseudores element device
xb b g m m sg13_lv_pmos w=0.15u l=8u ng=1 ; the kite_pseudores element device
xf vfd m g vss sg13_lv_nmos w=0.15u l=4u ng=1 ; copy of the element follower
xk g vpr vss vss sg13_lv_nmos w=0.3u l=60u ng=1 ; copy of the element sink
.ends kite_servo_element

* integrating capacitor of the trim loop, five units of 28.6 um, 6158 fF against 6154 fF for one 64 um plate, because the layout generator draws at most 30 um
.subckt kite_servo_cint plus minus
xu0 plus minus cap_cmim w=28.6u l=28.6u
xu1 plus minus cap_cmim w=28.6u l=28.6u
xu2 plus minus cap_cmim w=28.6u l=28.6u
xu3 plus minus cap_cmim w=28.6u l=28.6u
xu4 plus minus cap_cmim w=28.6u l=28.6u
.ends kite_servo_cint

* output filter of the trim loop, eight units of 28.25 um, 9613 fF as one 80 um plate
.subckt kite_servo_cflt plus minus
xu0 plus minus cap_cmim w=28.25u l=28.25u
xu1 plus minus cap_cmim w=28.25u l=28.25u
xu2 plus minus cap_cmim w=28.25u l=28.25u
xu3 plus minus cap_cmim w=28.25u l=28.25u
xu4 plus minus cap_cmim w=28.25u l=28.25u
xu5 plus minus cap_cmim w=28.25u l=28.25u
xu6 plus minus cap_cmim w=28.25u l=28.25u
xu7 plus minus cap_cmim w=28.25u l=28.25u
.ends kite_servo_cflt

* integrating capacitor of the centring loop, seven units of 27.47 um, 7953 fF
.subckt kite_servo_cintp plus minus
xu0 plus minus cap_cmim w=27.47u l=27.47u
xu1 plus minus cap_cmim w=27.47u l=27.47u
xu2 plus minus cap_cmim w=27.47u l=27.47u
xu3 plus minus cap_cmim w=27.47u l=27.47u
xu4 plus minus cap_cmim w=27.47u l=27.47u
xu5 plus minus cap_cmim w=27.47u l=27.47u
xu6 plus minus cap_cmim w=27.47u l=27.47u
.ends kite_servo_cintp

* output filter of the centring loop, two units of 28.27 um, 2407 fF against 2406 fF for one 40 um plate
.subckt kite_servo_cfltp plus minus
xu0 plus minus cap_cmim w=28.27u l=28.27u
xu1 plus minus cap_cmim w=28.27u l=28.27u
.ends kite_servo_cfltp

* reference capacitor of each integrator, three units of 30 um, 4064 fF as one 52 um plate
.subckt kite_servo_cref plus minus
xu0 plus minus cap_cmim w=30u l=30u
xu1 plus minus cap_cmim w=30u l=30u
xu2 plus minus cap_cmim w=30u l=30u
.ends kite_servo_cref
