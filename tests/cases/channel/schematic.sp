* A small channel for the tests of layout/channel_netlist.py and model/names.py: the channel's levels and
* leaf cells by name, each with a few devices or none.
.subckt kite_lna inp inn out blank vdd vss
xota xp xn out vbp vdd vss kite_ota
xfb inp inn xp xn out vcm vsh vbp vbn vpr por blank vdd vss kite_feedback
xbias vbp vbn vpr por vdd vss kite_bias
xvcm vcm vsh vbn por vdd vss kite_vcm
.ends kite_lna
.subckt kite_feedback inp inn xp xn out vcm vsh vbp vbn vpr por blank vdd vss
xblank inp inn ep en blank vdd vss kite_blank
xcap ep en xp xn out vcm vss kite_caparray
xprp xp vcm vpr vdd vss kite_pseudores
xprn xn out vpr vdd vss kite_pseudores
xdc xp xn vcm vsg vshn vbal vbp vbn por vdd vss kite_inputdc
xservo out xp xn vcm vsh vsg vshn vbal vpr por vdd vss kite_servo
.ends kite_feedback
.subckt kite_ota inp inn out vbp vdd vss
xtail cs vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xm1 n1 inp cs cs sg13_lv_pmos w=20u l=2u ng=2
xload out vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xm5 out n1 vss vss sg13_lv_nmos w=10u l=20u ng=1
.ends kite_ota
.subckt kite_inputdc xp xn vcm vsg vshn vbal vbp vbn por vdd vss
xshp xp vsg vss xp sg13_lv_pmos w=0.5u l=40u ng=1
xtrn vtrim vshn vss vtrim sg13_lv_pmos w=4.5u l=2u ng=1
.ends kite_inputdc
.subckt kite_servo out xp xn vcm vsh vsg vshn vbal vpr por vdd vss
xhold vsg por vsh vss sg13_lv_nmos w=0.5u l=1u ng=1
xtrim out xp vshn vss kite_servo_stage
.ends kite_servo
.subckt kite_servo_stage in ref output vss
xq1 output in_1 vss vss sg13_lv_nmos w=0.5u l=1u ng=1
.ends kite_servo_stage
.subckt kite_caparray inp inn xp xn out vcm vss
.ends kite_caparray
.subckt kite_pseudores a b vpr vdd vss
.ends kite_pseudores
.subckt kite_bias vbp vbn vpr por vdd vss
.ends kite_bias
.subckt kite_vcm vcm vsh vbn por vdd vss
.ends kite_vcm
.subckt kite_blank inp inn ep en blank vdd vss
.ends kite_blank
