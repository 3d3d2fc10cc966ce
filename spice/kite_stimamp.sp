* kite_stimamp stimulator amplifier
* ccw is the side of each Miller capacitor. The default keeps a unity follower stable into any load;
* the pump amplifier runs at a loop gain of 0.2 at most and takes a smaller one for its speed.
.subckt kite_stimamp inp inn out en chop vb vdd vss ccw=12u

* logic complements
xien1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xien2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xich1 chopb chop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xich2 chopb chop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* sink reference from vb
xu2 s2 vb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ; bias unit, 0.25 uA at tt
xs2 vr enb s2 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ; cuts the unit while en is low
xr vr vr vss vss sg13_lv_nmos w=2u l=4u ng=1 ; long, so that the sinks match

* slow copy for the tail and the bottom sinks
* The pass device and the tail's gate delay these sinks by about 1 us at wake, so that the top mirror
* runs before the pair pulls on it. Started together, they kick vmid and ret by 0.2 V.
xtd vt vdd vr vss sg13_lv_nmos w=0.15u l=30u ng=1

* PMOS floating gate and cascode gate
xsp vbp vr vss vss sg13_lv_nmos w=2u l=4u ng=1 ; one sink unit
xfpr vbp vbp vpq vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; four floating PMOS, so that one carries 30 % of its branch
xpr vpq vpq vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 ; output PMOS finger at the quiescent density
xsc vcp vr vss vss sg13_lv_nmos w=2u l=4u ng=1 ; one sink unit
xcpd vcp vcp vdd vdd sg13_lv_pmos w=1u l=1.5u ng=1 ; denser than the cascodes, leaves 90 mV on the top mirror

* input chopper
xi1n ga chopb inn vss sg13_lv_nmos w=1u l=0.13u ng=1 ; gates 0.45 to 0.75 V need both halves
xi1p ga chop inn vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi2n ga chop inp vss sg13_lv_nmos w=1u l=0.13u ng=1
xi2p ga chopb inp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi3n gb chopb inp vss sg13_lv_nmos w=1u l=0.13u ng=1
xi3p gb chop inp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi4n gb chop inn vss sg13_lv_nmos w=1u l=0.13u ng=1
xi4p gb chopb inn vdd sg13_lv_pmos w=1u l=0.13u ng=1

* input pair and tail
xt tail vt vss vss sg13_lv_nmos w=8u l=4u ng=4 ; four sink units, 1 uA
xm1 f1 ga tail vss sg13_lv_nmos w=10u l=2u ng=1 ; weak inversion, 0.25 V of Vgs leaves room from 0.45 V inputs at 1.08 V
xm2 f2 gb tail vss sg13_lv_nmos w=10u l=2u ng=1 ; matched to xm1

* top mirror
xt1 f1 pa vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; its Vsg sets the output PMOS's gate, for 2.3 uA quiescent at tt
xt2 f2 pa vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; matched to xt1

* PMOS cascodes
xca ua vcp f1 vdd sg13_lv_pmos w=4u l=1u ng=1
xcb ub vcp f2 vdd sg13_lv_pmos w=4u l=1u ng=1 ; matched to xca

* top chopper
* It sits at the cascodes' drains, so that the cascodes and the near-triode top mirror are chopped too.
xc1 ua chop pa vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc2 ua chopb gp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc3 ub chop gp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc4 ub chopb pa vdd sg13_lv_pmos w=1u l=0.13u ng=1

* replica and class-AB floating pairs
xfpa na vbp pa vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; replica, so that the replica branch sits where the output branch does
xfna pa vbn na vss sg13_lv_nmos w=2u l=0.5u ng=1
xfpb gn vbp gp vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; class-AB control, the minimum output current is half the quiescent
xfnb gp vbn gn vss sg13_lv_nmos w=2u l=0.5u ng=1

* NMOS cascodes
* Their gates sit on na, the replica of the output NMOS's gate, so that the headroom under gn
* splits between cascode and sink at every corner (0.2 V at fast_hot).
xna da na ba vss sg13_lv_nmos w=8u l=4u ng=1 ; long for its output resistance, which sets the sinking gain
xnb db na bb vss sg13_lv_nmos w=8u l=4u ng=1

* bottom chopper and sinks
xd1 da chopb na vss sg13_lv_nmos w=1u l=0.13u ng=1
xd2 da chop gn vss sg13_lv_nmos w=1u l=0.13u ng=1
xd3 db chopb gn vss sg13_lv_nmos w=1u l=0.13u ng=1
xd4 db chop na vss sg13_lv_nmos w=1u l=0.13u ng=1
xb1 ba vt vss vss sg13_lv_nmos w=2u l=4u ng=1 ; one sink unit each
xb2 bb vt vss vss sg13_lv_nmos w=2u l=4u ng=1

* dummy output stage
* A slice of the output stage on the replica branch's gates drives vbn until its two halves carry the same
* current, which puts gp and gn exactly where the replica branch is with no output current. That keeps
* the systematic offset under 4 uV at every corner. Its NMOS drain sits near the output through a cascode
* on inp, so that the output NMOS's drain-induced current is copied too.
xmpd vbn pa vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 ; an eighth of the output PMOS
xmnd dn na vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1 ; about an eighth of the output NMOS, trimmed for zero offset
xmndc vbn inp dn vss sg13_lv_nmos w=2u l=0.5u ng=1
xcbn vbn vss cap_cmim w=10u l=10u ; dominant pole of the vbn loop, which rings at wake without it

* output stage and compensation
xmp out gp vdd vdd sg13_lv_pmos w=16u l=0.25u ng=4 ; 300 uA within 0.1 V of vdd at slow_cold, small for its quiescent Vsg
xmn out gn vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 ; 300 uA within 40 mV of vss at slow_cold
xccp out gp cap_cmim w={ccw} l={ccw}
xccn out gn cap_cmim w={ccw} l={ccw}

* disable
xgpu gp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; output PMOS off, so that the output floats
xgnd gn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; output NMOS off
xpau pa en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; top mirror off
xpbu vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; floating PMOS off, they leak 17 nA otherwise
xnad na enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpdn vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; floating NMOS off
xpdr vr enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sinks off
.ends
