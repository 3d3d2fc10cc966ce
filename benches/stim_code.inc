* kite-spike stimulator code as levels, from the parameter code (0 to 31)
vamp4 amp4 0 {vdd*floor(code/16)}
vamp3 amp3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vamp2 amp2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vamp1 amp1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vamp0 amp0 0 {vdd*(code - 2*floor(code/2))}
