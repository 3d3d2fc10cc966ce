* kite_inputdc
.subckt kite_inputdc xp xn vcm vsg vshn vbal vbp vbn por vdd vss
* gate-current shunts, four units of w=0.5u l=40u on each input, well on the input node
* Both shunts share the gate vsg, which the centring loop sets so that xp sits on vcm,
* so a change of vsg moves both inputs alike and cancels out of the transfer function.
xshp vss vsg xp xp sg13_lv_pmos w=2u l=40u ng=4 ; long, so that vsg stays inside the centring loop's range at fast_hot
xshn vss vsg xn xn sg13_lv_pmos w=2u l=40u ng=4 ; matched to xshp

* two-way trim, drain-driven so that it adds no conductance to either input
* The shifted servo output vtrim drives the gate of the xn source and the source of the xp source,
* so one sources as the other turns off. Current into xp acts as a sink on xn, because the centring
* loop then lowers vsg for both shunts.
xtrn xn vtrim vtop vtop sg13_lv_pmos w=0.15u l=60u ng=1 ; at about the density of xrepp, so about 1 pA at balance
xtrp xp vbot vtrim vtrim sg13_lv_pmos w=0.15u l=60u ng=1 ; matched to xtrn

* level shift of the servo output, so that the balance sits inside the servo's output range
xshift vss vshn vtrim vtrim sg13_lv_pmos w=4.5u l=2u ng=1 ; follower, vtrim = vshn + one Vsg
xshifts vtrim vbp vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ; a few tens of nA from the 0.5 uA vbp unit

* trim rails from vcm, so that vdd reaches neither trim device
* Run the follower at several hundred times the density of xrepp, so that the xp source keeps
* at least 0.1 V of drain-source voltage at balance.
xfol vss vcm vtop vtop sg13_lv_pmos w=1u l=4u ng=1 ; follower, puts vtop one Vsg above vcm
xsrc vtop vbp vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ; matched to xshifts
xrepp vmid vmid vtop vtop sg13_lv_pmos w=40u l=2u ng=4 ; replica of both trim devices at balance, both branches
xrepq vbot vbot vmid vmid sg13_lv_pmos w=20u l=2u ng=2 ; gate bias of xtrp, one replica Vsg below vmid
xrepf vbal vbal vmid vmid sg13_lv_pmos w=0.15u l=2u ng=1 ; replica of the shift, vbal sits near the balance of vshn
* Sink the branches from vbn, not vpr, because vpr is raised a hundredfold while por is asserted.
xsinkq1 vbot vbn sq vss sg13_lv_nmos w=0.15u l=100u ng=1 ; two in series, a few nA from the vbn unit
xsinkq2 sq vbn vss vss sg13_lv_nmos w=0.15u l=100u ng=1 ; second half of the stack
xsinkf1 vbal vbn sf vss sg13_lv_nmos w=0.15u l=100u ng=1 ; matched to xsinkq1
xsinkf2 sf vbn vss vss sg13_lv_nmos w=0.15u l=100u ng=1 ; matched to xsinkq2

* reset switches to vcm while por is asserted
* Reset xn as well, with a switch of about 3 MOhm, so that xn starts at vcm and the main loop stays closed through C2 above 1.3 kHz.
xrstp xp por vcm vss sg13_lv_nmos w=0.15u l=40u ng=1 ; about 3 MOhm, matched to xrstn
xrstn xn por vcm vss sg13_lv_nmos w=0.15u l=40u ng=1 ; about 3 MOhm, settles 41 pF in 0.12 ms
.ends kite_inputdc
