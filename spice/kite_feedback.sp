* kite_feedback
.subckt kite_feedback inp inn xp xn out vcm vsh vbp vbn vpr por blank vdd vss
xblank inp inn ep en blank por vbp vdd vss kite_blank
xcap ep en xp xn out vcm vss kite_caparray
xprp xp vcm vpr vdd vss kite_pseudores
xprn xn out vpr vdd vss kite_pseudores
xdc xp xn vcm vsg vshn vbal vbp vbn por vdd vss kite_inputdc
xservo out xp xn vcm vsh vsg vshn vbal vpr por vdd vss kite_servo
.ends kite_feedback
