kite-spike loop gains by Tian's probe, on the channel drawn whole
* The channel's flat extracted netlist with its three loops opened at the leaf cells' ports
* (layout/loop_netlist.py, make extracted)
.include $ROOT/build/extracted/kite_lna_loop.spice

* settled state of the channel, so that Newton starts near it
.include $ROOT/benches/nodeset_loop_flat.inc

* channel
xlna inp inn out blank vdd 0 om ss sg ps pg por xp xn vcm kite_lna_loop
cload out 0 20p

* the series gate at vdd and the hold switches' gate at vss, or as in a blank in the blank run
vkick xlna.xfb_xblank_sw 0 {vdd - kicked*(vdd + 0.5)}
vhold xlna.xfb_xblank_r 0 {kicked*vdd}
.param blank_high=1
.csparam blank_high={blank_high}

* probes and runs, shared with the leaf cells' loop bench
.include $ROOT/benches/loop_runs.inc
.end
