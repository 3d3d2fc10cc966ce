* kite_bias current reference

.subckt kite_bias vbp vbn vpr por vdd vss

* Generate the reference current
* Cascode the pair with xcd and xcs, because its drain sensitivity would otherwise add about 40 % to VR.
xp1 vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ; vbp unit, 0.5 uA
xp2 cas vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ; matches xp1
xcd cas cas pair vss sg13_lv_nmos w=2u l=1u ng=1 ; puts cas one Vgs above pair
xm1 pair pair vss vss sg13_lv_nmos w=20u l=4u ng=2 ; W/L 5, weak inversion at 0.5 uA
xcs vbp cas mid vss sg13_lv_nmos w=2u l=1u ng=1 ; matches xcd, so mid sits at pair
xm2a mid pair res vss sg13_lv_nmos w=20u l=4u ng=2 ; K = 4 as four separate copies of xm1
xm2b mid pair res vss sg13_lv_nmos w=20u l=4u ng=2 ; copy of xm1
xm2c mid pair res vss sg13_lv_nmos w=20u l=4u ng=2 ; copy of xm1
xm2d mid pair res vss sg13_lv_nmos w=20u l=4u ng=2 ; copy of xm1
xr res vss vss rhigh w=1u l=55u b=0 ; 80 kOhm, VR comes out near 1.1 Ut ln 4

* Mirror to the NMOS bias
xp3 vbn vbp vdd vdd sg13_lv_pmos w=1.8u l=2u ng=1 ; 0.9 unit offsets the sink's higher drain voltage
xn3 vbn vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 ; vbn unit, 0.5 uA

* Start the reference
xsup kick vbn vbp vdd sg13_lv_pmos w=0.15u l=50u ng=1 ; weak, its source on vbp leaves it nearly off once running
xsen kick vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 ; vbn unit, outruns xsup by far
xinj vbp kick inj vss sg13_lv_nmos w=0.15u l=1u ng=1 ; narrow, the kick stays at a few uA
xinjs inj kick vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; stacked to cut the leakage after start-up

* Divide down for the pseudo-resistors and the reset timer
xdiv pdiv vbn tap vss sg13_lv_nmos w=2u l=80u ng=1 ; 50 nA, gains on the unit when cold and flattens the spread
xdivs tap vbn vss vss sg13_lv_nmos w=2u l=80u ng=1 ; second half of the stack
xpd pdiv pdiv vdd vdd sg13_lv_pmos w=50u l=5u ng=100 ; 100 fingers of 0.5 nA

* Set the pseudo-resistor target
* The loop below forces a 220-unit replica of one element half to carry the target, so every element saturates at 1/220 of it.
xtgt rep pdiv vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1 ; one finger, 0.5 nA
xbst boost pdiv vdd vdd sg13_lv_pmos w=50u l=5u ng=10 ; ten 5 um fingers, about 50 nA while por is asserted, a boost that needs no unit-finger match
xbsw boost por rep vss sg13_lv_nmos w=0.5u l=2u ng=1 ; long, its leakage stays far below 0.5 nA


* Close the replica loop
xrep vss repg rep rep sg13_lv_pmos w=33u l=8u ng=220 ; 220 element halves, finger for finger
xrepf repd rep repg vss sg13_lv_nmos w=0.15u l=4u ng=1 ; copy of the element follower
xrepd repd repd vdd vdd sg13_lv_pmos w=0.25u l=4u ng=1 ; a quarter of the stack's diode, one follower
xreps repg vpr vss vss sg13_lv_nmos w=0.3u l=60u ng=1 ; copy of the element sink
* Draw xrepc and xcap as four units each, because the layout generator takes at most 30 um a side.
xrepc1 rep vss cap_cmim w=25u l=25u ; 0.96 pF a unit, 3.8 pF in all, dominant pole of the loop
xrepc2 rep vss cap_cmim w=25u l=25u ; xrepc unit
xrepc3 rep vss cap_cmim w=25u l=25u ; xrepc unit
xrepc4 rep vss cap_cmim w=25u l=25u ; xrepc unit
* Shift vpr one Vgs below rep, so that the replica sits near the amplifier inputs like the real elements.
xlsh vdd rep vpr vss sg13_lv_nmos w=0.5u l=4u ng=1 ; level shift
xlss vpr vbn vss vss sg13_lv_nmos w=0.3u l=40u ng=1 ; about 15 nA

* Time the power-on reset
xchg ramp pdiv vdd vdd sg13_lv_pmos w=5u l=5u ng=10 ; ten fingers, 5 nA
xcap1 ramp vss cap_cmim w=26u l=26u ; 1 pF a unit, 4.1 pF in all, release about 0.7 ms after power-up, once out has followed xn
xcap2 ramp vss cap_cmim w=26u l=26u ; xcap unit
xcap3 ramp vss cap_cmim w=26u l=26u ; xcap unit
xcap4 ramp vss cap_cmim w=26u l=26u ; xcap unit
xtp trip ramp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ; trips about one Vsg below vdd
xtn trip vbn vss vss sg13_lv_nmos w=1u l=40u ng=1 ; 90 nA, flows only while por is asserted
xfb ramp trip vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; weak, latches ramp high after the trip
xi1p porb trip vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ; small, its input edge is fast
xi1n porb trip vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; small, its input edge is fast
xi2p por porb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; drives 50 fF in a few ns
xi2n por porb vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; drives 50 fF in a few ns

* Decouple the supply
* Keep this capacitor, because without it the release edge can stall a transient fed through a bare 10 ohm supply.
xdec vdd vss cap_cmim w=26u l=26u ; 1 pF

.ends kite_bias
