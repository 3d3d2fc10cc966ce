kite-spike loop gains by Tian's probe, on the channel drawn whole
* The channel's flat extracted netlist with its three loops opened at the leaf cells' ports
* (layout/loop_netlist.py, make extracted)
.include $ROOT/build/extracted/kite_lna_loop.spice

* settled state of the channel, so that Newton starts near it
.include $ROOT/benches/nodeset_loop_flat.inc

* channel
xlna inp inn out blank vdd 0 om ss sg ps pg por xp xn vcm kite_lna_loop
cload out 0 20p

* the series gate at vdd, or kicked below vss with the hold resets fully on in the blank run
vkick xlna.xfb_xblank_sw 0 {vdd - kicked*(vdd + 0.5)}
rqforce xlna.xfb_xblank_vq vdd {1e16 - kicked*(1e16 - 1)}

* probes and runs, shared with the leaf cells' loop bench
.include $ROOT/benches/loop_runs.inc
.end
