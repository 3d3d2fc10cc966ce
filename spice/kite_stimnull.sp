* kite_stimnull null servo of the code-0 current
.subckt kite_stimnull drive stim hold ret az en vb vdd vss

* logic complements
xien1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xien2 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xiaz1 azb az vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xiaz2 azb az vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* park timing
* The park switch closes only after azd has followed az down, so that it never meets a closed hold
* switch at the fall of az. park = NOR(az, azd), and the capacitor on azx delays azd by a few ns.
xid1 azx az vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum gates, whose leakage is most of the idle current at fast_hot
xid2 azx az vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xidc azx vss cap_cmim w=8u l=8u ; about 0.1 pF
xid3 azd azx vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xid4 azd azx vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpk1 park az vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpk2 park azd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpk3 pk1 az vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; series pair, four times the NMOS
xpk4 park azd pk1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpk5 parkb park vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpk6 parkb park vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* tail from vb
* Each switch sits at its mirror's drain, so that it drops nothing from the mirror's Vsg.
xt vt vb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ; four vb units, 1 uA at tt
xte tail enb vt vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; a few mV of the tail's 0.17 V at slow_cold, long for its leakage while en is low

* input pair
* Thin-oxide PMOS, which match better than NMOS. Their well sits at vdd: on the tail it put about 12 pF
* of well and gate there, which the tail current took up to 14 us to charge at wake, while at vdd it
* costs only about 20 mV of the tail's headroom, which leaves 0.17 V at slow_cold.
xp1 fa drive tail vdd sg13_lv_pmos w=360u l=10u ng=36 ; 52 uV sigma across the pair, weak inversion for gm/Id
xp2 fb stim tail vdd sg13_lv_pmos w=360u l=10u ng=36 ; matched to xp1

* folding sinks
* Each sink is four series sections, so that its area averages its threshold and its low gm keeps its
* share of the offset below the pair's. Their gates sit on a static line, so their capacitance costs
* no speed in the loop, only time at wake.
xsa1 fa vn sa1 vss sg13_lv_nmos w=16u l=50u ng=2 ; 3200 um2 a sink, W/L 2/25 for a low gm and 0.3 V of saturation
xsa2 sa1 vn sa2 vss sg13_lv_nmos w=16u l=50u ng=2
xsa3 sa2 vn sa3 vss sg13_lv_nmos w=16u l=50u ng=2
xsa4 sa3 vn vss vss sg13_lv_nmos w=16u l=50u ng=2
xsb1 fb vn sb1 vss sg13_lv_nmos w=16u l=50u ng=2 ; matched to xsa1 to xsa4
xsb2 sb1 vn sb2 vss sg13_lv_nmos w=16u l=50u ng=2
xsb3 sb2 vn sb3 vss sg13_lv_nmos w=16u l=50u ng=2
xsb4 sb3 vn vss vss sg13_lv_nmos w=16u l=50u ng=2

* folding clamps
* Until the sinks wake, the pair's current lifts the folding nodes. Left free they rose to the tail,
* where the pair in triode put its gate capacitance on them and took over 12 us to recover. Each clamp
* holds its node below about |Vtp| above vn and is off with no Vsg in operation.
xka fa vn vss vdd sg13_lv_pmos w=1u l=1u ng=1 ; small and long, it only sinks the pair's surplus
xkb fb vn vss vdd sg13_lv_pmos w=1u l=1u ng=1 ; matched to xka

* sink bias
* Two sections side by side as the diode carry eight times a sink's current, so that the 60 pF on vn
* settles within about 6 us of the rise of en. A diode equal to a sink took 20 to 26 us.
xf vf vb vdd vdd sg13_lv_pmos w=38u l=2u ng=19 ; nineteen vb units, eight sinks' worth
xfe vn enb vf vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; long for its leakage while en is low
xnd vn vn vss vss sg13_lv_nmos w=32u l=50u ng=4 ; two sink sections

* cascode bias
xc vc vb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ; one vb unit
xce vcn enb vc vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; long for its leakage while en is low
xcd1 vcn vcn cd vss sg13_lv_nmos w=8u l=8u ng=1 ; a weak-inversion diode on a long one, folding nodes at 0.32 to 0.37 V
xcd2 cd cd vss vss sg13_lv_nmos w=1u l=10u ng=1

* NMOS cascodes
xca ua vcn fa vss sg13_lv_nmos w=8u l=8u ng=1 ; weak inversion at 0.1 uA, long for its output resistance; 16 um moved the folding nodes down into the sinks' triode at fast_hot
xcb out vcn fb vss sg13_lv_nmos w=8u l=8u ng=1

* top mirror
* It carries only the folded 0.1 uA. The resistors lower its gm without the headroom that a higher Vsg
* would take from ua, so that a small pair keeps both its share of the offset and its pole near 1 MHz.
* The cascodes hold both drains at one level, which the diode's Vsd and out differed from by 0.2 V at
* fast_hot, a 19 uV offset.
xra vdd ma vss rppd w=0.5u l=1967u b=0 ; 1 MOhm, 0.1 V at the folded current
xrb vdd mb vss rppd w=0.5u l=1967u b=0
xma da ua ma vdd sg13_lv_pmos w=2u l=6u ng=1 ; 12 um2, small for the pole at ua
xmb db ua mb vdd sg13_lv_pmos w=2u l=6u ng=1 ; matched to xma
xmca ua vcp da vdd sg13_lv_pmos w=2u l=2u ng=1 ; weak inversion, leaves the mirror about 0.2 V of Vsd
xmcb out vcp db vdd sg13_lv_pmos w=2u l=2u ng=1

* top cascode bias
* A replica of the resistor and a narrow diode put vcp about 0.2 V of Vsd below the mirror's sources.
xrq vdd mq vss rppd w=0.5u l=1967u b=0
xq vcp vcp mq vdd sg13_lv_pmos w=0.5u l=20u ng=1 ; W/L 1/40, its Vsg exceeds the cascodes' by the mirror's Vsd
xqs vcp vn vss vss sg13_lv_nmos w=0.7u l=50u ng=1 ; about the folded current

* disable
xdn vn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sinks off
xdc vcn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; cascodes off
xdq vcp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; top cascodes off, the mirror leaks about 1 nA a side at fast_hot otherwise
* With every source off, the folding nodes, the mirror's diode and the tail float, and Newton finds no
* operating point asleep. These tie them while en is low, the tail to drive, where neither half of the
* pair conducts whatever the pump drives.
xdfa fa enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; folding nodes down
xdfb fb enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdua ua en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; mirror's diode up
xdtn tail enb drive vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; tail to the pair's own gate
xdtp tail en drive vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* hold switch with half-size dummies on the hold side
xhn out az hold vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small for its charge, tens of kOhm against a current-source output
xhp out azb hold vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the NMOS, so that their channel charges nearly cancel
xhdn hold azb hold vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; takes back half of xhn's channel charge
xhdp hold az hold vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; half of xhp

* park switch
* While az is low the output rests at ret, so that it does not rail and dump charge on hold when the
* hold switch closes, and the open switch has almost no voltage across it.
xpn out park ret vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; long, its leakage during az loads the output
xpp out parkb ret vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; twice the NMOS

* hold capacitor to ret, behind the loop's zero
* The servo's own pole and the pump's current loop left the null's loop 44 deg at 50 kHz at tt (loop bench).
* The resistor puts a zero near 90 kHz, and with the hold switch open no current flows in it, so the hold
* keeps the capacitor's voltage.
xrz hold holdc vss rppd w=0.5u l=464u b=0 ; 236 kOhm, under unity of loop gain above the zero
xch1 holdc ret cap_cmim w=29u l=29u ; 1.27 pF a unit, six for gm/C of 1.9e6 at tt, so that the loop still settles within az at the slow corners
xch2 holdc ret cap_cmim w=29u l=29u
xch3 holdc ret cap_cmim w=29u l=29u
xch4 holdc ret cap_cmim w=29u l=29u
xch5 holdc ret cap_cmim w=29u l=29u
xch6 holdc ret cap_cmim w=29u l=29u
.ends
