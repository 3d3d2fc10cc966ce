* kite_feedback
.subckt kite_feedback inp inn xp xn out vcm vsh vpr por vdd vss
xcap inp inn xp xn out vcm vss kite_caparray
xprp xp vcm vpr vdd vss kite_pseudores
xprn xn out vpr vdd vss kite_pseudores
xdc xp xn vcm vsh vshn por vdd vss kite_inputdc
xservo out xn vsh vshn vpr por vdd vss kite_servo
.ends kite_feedback
