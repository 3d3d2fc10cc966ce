* kite_stimamp stimulator amplifier
.subckt kite_stimamp inp inn out en chop vb vdd vss ccw=12u
* logic complements
xien1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xien2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xich1 chopb chop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xich2 chopb chop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* bias units from vb, cut while disabled
xu2 s2 vb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ; bias unit from kite_stimbias, 0.25 uA
xs2 vr enb s2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpdn vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdr vr enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* sink reference
xr vr vr vss vss sg13_lv_nmos w=2u l=4u ng=1 ; sink diode, long for matching with the sinks

* class-AB PMOS stack and PMOS cascode gate
xsp sp vr vss vss sg13_lv_nmos w=2u l=4u ng=1
xspc vbp na sp vss sg13_lv_nmos w=2u l=1u ng=1
xfpr vbp vbp vpq vdd sg13_lv_pmos w=12u l=0.5u ng=3
xpr vpq vpq vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1
xsc vcp vr vss vss sg13_lv_nmos w=2u l=4u ng=1
xcpd vcp vcp vdd vdd sg13_lv_pmos w=1u l=1.5u ng=1

* input chopper
xi1n ga chopb inn vss sg13_lv_nmos w=1u l=0.13u ng=1
xi1p ga chop inn vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi2n ga chop inp vss sg13_lv_nmos w=1u l=0.13u ng=1
xi2p ga chopb inp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi3n gb chopb inp vss sg13_lv_nmos w=1u l=0.13u ng=1
xi3p gb chop inp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi4n gb chop inn vss sg13_lv_nmos w=1u l=0.13u ng=1
xi4p gb chopb inn vdd sg13_lv_pmos w=1u l=0.13u ng=1

* input pair and tail
xt tail vr vss vss sg13_lv_nmos w=8u l=4u ng=4 ; tail, four sink units
xm1 f1 ga tail vss sg13_lv_nmos w=10u l=2u ng=1 ; NMOS pair in weak inversion, room for inputs from 0.45 V at 1.08 V
xm2 f2 gb tail vss sg13_lv_nmos w=10u l=2u ng=1 ; matched to xm1

* top mirror, a scaled copy of the output PMOS
xt1 f1 pa vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; folding source, half the output PMOS's density
xt2 f2 pa vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; matched to xt1

* fold chopper
xc1 f1 chop ca vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; fold chopper, minimum size for little charge
xc2 f1 chopb cb vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc3 f2 chop cb vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc4 f2 chopb ca vdd sg13_lv_pmos w=1u l=0.13u ng=1

* pmos cascodes
xca pa vcp ca vdd sg13_lv_pmos w=4u l=1u ng=1 ; cascode, keeps the folding nodes still
xcb gp vcp cb vdd sg13_lv_pmos w=4u l=1u ng=1

* replica and class-AB floating pairs
xfpa na vbp pa vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; replica of the class-AB pair
xfna pa vbn na vss sg13_lv_nmos w=2u l=0.5u ng=1
xfpb gn vbp gp vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; class-AB pair, sets the output's quiescent current
xfnb gp vbn gn vss sg13_lv_nmos w=2u l=0.5u ng=1 ; class-AB pair, NMOS half

* nmos cascodes
xna na na ba vss sg13_lv_nmos w=2u l=1u ng=1
xnb gn na bb vss sg13_lv_nmos w=2u l=1u ng=1

* bottom chopper and sinks
xd1 e1 chopb ba vss sg13_lv_nmos w=1u l=0.13u ng=1
xd2 e1 chop bb vss sg13_lv_nmos w=1u l=0.13u ng=1
xd3 e2 chopb bb vss sg13_lv_nmos w=1u l=0.13u ng=1
xd4 e2 chop ba vss sg13_lv_nmos w=1u l=0.13u ng=1
xb1 e1 vr vss vss sg13_lv_nmos w=2u l=4u ng=1
xb2 e2 vr vss vss sg13_lv_nmos w=2u l=4u ng=1

* dummy output stage on the replica branch sets the NMOS floating gate
xmpd vbn pa vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1
xmnd dn na vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1
xmndc vbn inp dn vss sg13_lv_nmos w=2u l=0.5u ng=1

* output stage and compensation
xmp out gp vdd vdd sg13_lv_pmos w=16u l=0.25u ng=4 ; output PMOS, sources the phase current
xmn out gn vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 ; output NMOS, sinks the phase current
xccp out gp cap_cmim w={ccw} l={ccw} ; Miller capacitor, its side set by each instance for that loop's margin
xccn out gn cap_cmim w={ccw} l={ccw}

* disable: output gates to the rails, mirror off
xgpu gp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; holds the output PMOS off while en is low, so the output floats
xgnd gn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds the output NMOS off while en is low
xpau pa en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnad na enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
