* kite_lna
.subckt kite_lna inp inn out blank vdd vss
xota xp xn out vbp vdd vss kite_ota
xfb inp inn xp xn out vcm vsh vbp vbn vpr por blank vdd vss kite_feedback
xbias vbp vbn vpr por vdd vss kite_bias
xvcm vcm vsh vbn por vdd vss kite_vcm
.ends kite_lna
