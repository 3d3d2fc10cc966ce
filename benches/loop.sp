kite-spike loop gains by Tian's probe
* leaf cells, for a configuration that lists one cell alone
.include $ROOT/benches/cells.inc

* settled state of the channel, so that Newton starts near it
.include $ROOT/benches/nodeset_loop.inc

* channel, with kite_lna and kite_feedback flattened so that both loops can be opened
xota xp xn om vbp vdd 0 kite_ota
xblank inp inn ep en blank por vbp vdd 0 kite_blank
xcap ep en xp xn out vcm 0 kite_caparray
xprp xp vcm vpr vdd 0 kite_pseudores
xprn xn out vpr vdd 0 kite_pseudores
xdc xp xn vcm pg sg vbal vbp vbn por vdd 0 kite_inputdc
xservo out xp xn vcm vsh ps ss vbal vpr por vdd 0 kite_servo
xbias vbp vbn vpr por vdd 0 kite_bias
xvcm vcm vsh vbn por vdd 0 kite_vcm
cload out 0 20p

* the series gate at vdd, or kicked below vss with the hold resets fully on in the blank run
vkick xblank.sw 0 {vdd - kicked*(vdd + 0.5)}
rqforce xblank.vq vdd {1e16 - kicked*(1e16 - 1)}

* probes and runs, shared with the drawn channel's loop bench
.include $ROOT/benches/loop_runs.inc
.end
