* kite_stimnet Howland network of the stimulator's current pump
.subckt kite_stimnet drive stim vminus vplus pos neg vss
* Draw every resistor from one 1 kOhm unit, so that R2/R1 = (R4 + Rs)/R3 holds over the corners.
* R1 and R3 are 8 kOhm: at code 0 the pump amplifier's output stage runs at its quiescent current, and the
* network is its DC load, so that twice the resistance doubles its gain into the load and halves the current
* that the load's voltage in the gap drives through the pump's finite gain (design notes, F109).
* sense resistor
xrs1 drive stim vss rppd w=2u l=7.48u b=0 ; Rs, five units in parallel, 200 Ohm
xrs2 drive stim vss rppd w=2u l=7.48u b=0
xrs3 drive stim vss rppd w=2u l=7.48u b=0
xrs4 drive stim vss rppd w=2u l=7.48u b=0
xrs5 drive stim vss rppd w=2u l=7.48u b=0

* negative feedback
xr21 drive r2_1 vss rppd w=2u l=7.48u b=0 ; R2, 32 kOhm
xr22 r2_1 r2_2 vss rppd w=2u l=7.48u b=0
xr23 r2_2 r2_3 vss rppd w=2u l=7.48u b=0
xr24 r2_3 r2_4 vss rppd w=2u l=7.48u b=0
xr25 r2_4 r2_5 vss rppd w=2u l=7.48u b=0
xr26 r2_5 r2_6 vss rppd w=2u l=7.48u b=0
xr27 r2_6 r2_7 vss rppd w=2u l=7.48u b=0
xr28 r2_7 r2_8 vss rppd w=2u l=7.48u b=0
xr29 r2_8 r2_9 vss rppd w=2u l=7.48u b=0
xr210 r2_9 r2_10 vss rppd w=2u l=7.48u b=0
xr211 r2_10 r2_11 vss rppd w=2u l=7.48u b=0
xr212 r2_11 r2_12 vss rppd w=2u l=7.48u b=0
xr213 r2_12 r2_13 vss rppd w=2u l=7.48u b=0
xr214 r2_13 r2_14 vss rppd w=2u l=7.48u b=0
xr215 r2_14 r2_15 vss rppd w=2u l=7.48u b=0
xr216 r2_15 r2_16 vss rppd w=2u l=7.48u b=0
xr217 r2_16 r2_17 vss rppd w=2u l=7.48u b=0
xr218 r2_17 r2_18 vss rppd w=2u l=7.48u b=0
xr219 r2_18 r2_19 vss rppd w=2u l=7.48u b=0
xr220 r2_19 r2_20 vss rppd w=2u l=7.48u b=0
xr221 r2_20 r2_21 vss rppd w=2u l=7.48u b=0
xr222 r2_21 r2_22 vss rppd w=2u l=7.48u b=0
xr223 r2_22 r2_23 vss rppd w=2u l=7.48u b=0
xr224 r2_23 r2_24 vss rppd w=2u l=7.48u b=0
xr225 r2_24 r2_25 vss rppd w=2u l=7.48u b=0
xr226 r2_25 r2_26 vss rppd w=2u l=7.48u b=0
xr227 r2_26 r2_27 vss rppd w=2u l=7.48u b=0
xr228 r2_27 r2_28 vss rppd w=2u l=7.48u b=0
xr229 r2_28 r2_29 vss rppd w=2u l=7.48u b=0
xr230 r2_29 r2_30 vss rppd w=2u l=7.48u b=0
xr231 r2_30 r2_31 vss rppd w=2u l=7.48u b=0
xr232 r2_31 neg vss rppd w=2u l=7.48u b=0
xr11 vminus r1_1 vss rppd w=2u l=7.48u b=0 ; R1, 8 kOhm
xr12 r1_1 r1_2 vss rppd w=2u l=7.48u b=0
xr13 r1_2 r1_3 vss rppd w=2u l=7.48u b=0
xr14 r1_3 r1_4 vss rppd w=2u l=7.48u b=0
xr15 r1_4 r1_5 vss rppd w=2u l=7.48u b=0
xr16 r1_5 r1_6 vss rppd w=2u l=7.48u b=0
xr17 r1_6 r1_7 vss rppd w=2u l=7.48u b=0
xr18 r1_7 neg vss rppd w=2u l=7.48u b=0

* positive feedback
xr31 vplus r3_1 vss rppd w=2u l=7.48u b=0 ; R3, 8 kOhm
xr32 r3_1 r3_2 vss rppd w=2u l=7.48u b=0
xr33 r3_2 r3_3 vss rppd w=2u l=7.48u b=0
xr34 r3_3 r3_4 vss rppd w=2u l=7.48u b=0
xr35 r3_4 r3_5 vss rppd w=2u l=7.48u b=0
xr36 r3_5 r3_6 vss rppd w=2u l=7.48u b=0
xr37 r3_6 r3_7 vss rppd w=2u l=7.48u b=0
xr38 r3_7 pos vss rppd w=2u l=7.48u b=0
xr4a1 stim r4a_1 vss rppd w=2u l=7.48u b=0 ; R4, 31 units and four fifths, 31.8 kOhm
xr4a2 r4a_1 r4a_2 vss rppd w=2u l=7.48u b=0
xr4a3 r4a_2 r4a_3 vss rppd w=2u l=7.48u b=0
xr4a4 r4a_3 r4a_4 vss rppd w=2u l=7.48u b=0
xr4a5 r4a_4 r4a_5 vss rppd w=2u l=7.48u b=0
xr4a6 r4a_5 r4a_6 vss rppd w=2u l=7.48u b=0
xr4a7 r4a_6 r4a_7 vss rppd w=2u l=7.48u b=0
xr4a8 r4a_7 r4a_8 vss rppd w=2u l=7.48u b=0
xr4a9 r4a_8 r4a_9 vss rppd w=2u l=7.48u b=0
xr4a10 r4a_9 r4a_10 vss rppd w=2u l=7.48u b=0
xr4a11 r4a_10 r4a_11 vss rppd w=2u l=7.48u b=0
xr4a12 r4a_11 r4a_12 vss rppd w=2u l=7.48u b=0
xr4a13 r4a_12 r4a_13 vss rppd w=2u l=7.48u b=0
xr4a14 r4a_13 r4a_14 vss rppd w=2u l=7.48u b=0
xr4a15 r4a_14 r4a_15 vss rppd w=2u l=7.48u b=0
xr4a16 r4a_15 r4a_16 vss rppd w=2u l=7.48u b=0
xr4a17 r4a_16 r4a_17 vss rppd w=2u l=7.48u b=0
xr4a18 r4a_17 r4a_18 vss rppd w=2u l=7.48u b=0
xr4a19 r4a_18 r4a_19 vss rppd w=2u l=7.48u b=0
xr4a20 r4a_19 r4a_20 vss rppd w=2u l=7.48u b=0
xr4a21 r4a_20 r4a_21 vss rppd w=2u l=7.48u b=0
xr4a22 r4a_21 r4a_22 vss rppd w=2u l=7.48u b=0
xr4a23 r4a_22 r4a_23 vss rppd w=2u l=7.48u b=0
xr4a24 r4a_23 r4a_24 vss rppd w=2u l=7.48u b=0
xr4a25 r4a_24 r4a_25 vss rppd w=2u l=7.48u b=0
xr4a26 r4a_25 r4a_26 vss rppd w=2u l=7.48u b=0
xr4a27 r4a_26 r4a_27 vss rppd w=2u l=7.48u b=0
xr4a28 r4a_27 r4a_28 vss rppd w=2u l=7.48u b=0
xr4a29 r4a_28 r4a_29 vss rppd w=2u l=7.48u b=0
xr4a30 r4a_29 r4a_30 vss rppd w=2u l=7.48u b=0
xr4a31 r4a_30 r4m0 vss rppd w=2u l=7.48u b=0
xr4g01 r4m0 r4m1 vss rppd w=2u l=7.48u b=0
xr4g02 r4m0 r4m1 vss rppd w=2u l=7.48u b=0
xr4g03 r4m0 r4m1 vss rppd w=2u l=7.48u b=0
xr4g04 r4m0 r4m1 vss rppd w=2u l=7.48u b=0
xr4g05 r4m0 r4m1 vss rppd w=2u l=7.48u b=0
xr4g11 r4m1 r4m2 vss rppd w=2u l=7.48u b=0
xr4g12 r4m1 r4m2 vss rppd w=2u l=7.48u b=0
xr4g13 r4m1 r4m2 vss rppd w=2u l=7.48u b=0
xr4g14 r4m1 r4m2 vss rppd w=2u l=7.48u b=0
xr4g15 r4m1 r4m2 vss rppd w=2u l=7.48u b=0
xr4g21 r4m2 r4m3 vss rppd w=2u l=7.48u b=0
xr4g22 r4m2 r4m3 vss rppd w=2u l=7.48u b=0
xr4g23 r4m2 r4m3 vss rppd w=2u l=7.48u b=0
xr4g24 r4m2 r4m3 vss rppd w=2u l=7.48u b=0
xr4g25 r4m2 r4m3 vss rppd w=2u l=7.48u b=0
xr4g31 r4m3 pos vss rppd w=2u l=7.48u b=0
xr4g32 r4m3 pos vss rppd w=2u l=7.48u b=0
xr4g33 r4m3 pos vss rppd w=2u l=7.48u b=0
xr4g34 r4m3 pos vss rppd w=2u l=7.48u b=0
xr4g35 r4m3 pos vss rppd w=2u l=7.48u b=0

* load of the V+ buffer
* Above 50 Ohm of load the Howland network draws current out of vplus as vplus rises (-1.2 mS into
* 1.2 kOhm with the network at half its present resistance, and by that scaling about half as much
* now), which turns the V+ buffer's loop gain negative below the pump's bandwidth. These two
* units keep its load positive. At code 0 they carry nothing, and in a phase each buffer drives them
* in turn, so the phases stay alike.
xrsh1 vplus vminus vss rppd w=2u l=7.48u b=0 ; 500 Ohm
xrsh2 vplus vminus vss rppd w=2u l=7.48u b=0
.ends
