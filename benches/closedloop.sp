kite-spike channel and stimulator on one supply and one tissue
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_lna.sp
.include $ROOT/benches/stim_cells.inc

* settled state of the channel and of the stimulator asleep, so that Newton starts near it, moved to the
* circuits' ground below (make netlists writes it from nodeset.inc and nodeset_stim.inc)
.include $ROOT/build/nodeset_closedloop.inc

* The channel's reference is its own record of the tone over the tone period before each pulse's blank
* (model/stim.py). A copy of the channel beside it with the tone alone made Newton fail at slow_cold and
* slow_hot, where each copy alone converges in seconds, and the two copies' servos settled at points of the
* channel's flat operating point 3 mV apart, so that their outputs drifted apart by up to 0.4 mV/ms (F89).

* sequencer, stimulator and supply; the first pulse's blank rises at 1401 us and its cathodic phase starts at
* 1431 us, which leaves a tone period before the first rise of blank for the step that each pulse leaves
.include $ROOT/benches/stim_fixture.inc
xstim stim ret c0 c1 c2 c3 c4 cath anod dis wake az vdd vss kite_stim
.include $ROOT/benches/stim_code.inc
.include $ROOT/benches/stim_edges.inc
.param code=31 en_on=1.4m en_off=1 pulses=2 edges_first=1401u period=3000u
.param first=1431u
.csparam pulses={pulses}
.csparam first={first}
.csparam period={period}

* time points around the reset's tail, its discharge's fall at 27 us and blank's at 67 us, which the edges
* source covers only when the first pulse starts at 67 us
vreset tail 0 pwl(0 0 25u 1 25.5u 0 26u 1 26.5u 0 27u 1 27.5u 0 28u 1 65u 0 65.5u 1 66u 0 66.5u 1 67u 0 67.5u 1 68u 0)
rreset tail 0 1k

.model sequencer d_cosim delay=0 simulation="ivlng" sim_args=["$ROOT/build/rtl/stimseq_cosim.vvp" "+width=60" "+gap=20" "+period=3000"]
.include $ROOT/benches/window.inc

* tissue: each contact's double layer with its DC-blocking capacitor, 1 TOhm of leakage across each, the contacts'
* access resistance and the tissue between them, 1 kOhm in all, with the channel's electrodes tapped from it
* so that a full-scale phase puts about 100 mV of common mode and 10 mV of difference on them
cdl1 lp t1a 1u
rdl1 lp t1a 1T
ra1 t1a t1 300
rt1 t1 tapp 260
rt2 tapp tapn 40
rt3 tapn t2 350
ra2 t2 t2a 50
cdl2 t2a ret 1u
rdl2 t2a ret 1T

* The sequencer holds blank high at the operating point, where each plate and its hold capacitor form an
* island that only leakage ties to a level, and Newton failed at slow_cold and in samples at tt. The operating
* point holds them at vss, the pins' level, and the transient lets them go.
.ic v(xlna.xfb.ep)={vss_level} v(xlna.xfb.en)={vss_level} v(xlna.xfb.xblank.bp)={vss_level} v(xlna.xfb.xblank.bn)={vss_level}
* The cell's phases, and its series gate and pull-down gate near |Vtp|, are held there too, as blank high sets
* them, because sample 3 at tt still failed from the nodesets alone.
.ic v(xlna.xfb.xblank.s)={vss_level} v(xlna.xfb.xblank.x)={vss_level + vdd} v(xlna.xfb.xblank.r)={vss_level + vdd}
.ic v(xlna.xfb.xblank.q)={vss_level} v(xlna.xfb.xblank.sw)={vss_level + 0.65} v(xlna.xfb.xblank.pg)={vss_level + 0.65}

* the return outside the channel that holds the tissue at vss
rreturn tapn vss 8Meg

* the 200 uVpp tone at 1 kHz in series with the recording electrode, and the channel beside the stimulator
vtone src tapp dc 0 sin(0 100u 1k)
vcms cms tapn 0
.include $ROOT/benches/electrode_pair.inc
rb1 inp vss 1T noisy=0
rb2 inn vss 1T noisy=0
xlna inp inn out blank vdd vss kite_lna
cload out 0 20p

* The circuits' ground. Newton stops once each node moves less than reltol times its voltage from node 0,
* 0.5 mV at the channel's pseudo-resistor and trim nodes near 0.5 V, and their teraohms keep each step's
* residue: sample 1 at tt drifted at out by up to 1 mV/ms without a pulse, with a sign that changed with
* the step limit. With vss 0.45 V below node 0 those nodes sit within about 0.13 V of it at every
* corner, and the drift fell five- to tenfold (design notes, F108). A reltol of 1e-4 finds no operating
* point (F106). Every level that the deck writes is taken from vss.
vvss vss 0 {vss_level}
.param vss_level=-0.45

* abstol at 100 pA: at the default of 1 pA the transient stopped with a time step too small within the
* first microsecond, at the sequencer's first edges, on the current through the stimulator's load or its
* pump's resistors, whatever the reltol (design notes, F89). trtol at 1, as ngspice sets it beside XSPICE
* devices: at 0.3, with the stimulator's core drawn, the run stopped with a time step too small on vdd at the
* kick of the second pulse's blank at tt (F123).
.options method=gear trtol=1 abstol=1e-10
.control
set num_threads=1
save v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank) v(cath) v(vdd) v(ret) v(xstim.vmid) v(tapn)
save i(vload) v(anod) v(dis) v(vss)
let stop = first + pulses*period - 30u
* the tone between pulses at a 10 us step limit; at 20 us, as in the artifact bench, the transient stopped with
* a time step too small at the second pulse's rise of cath at tt (F91)
let tmax = 10u
tran 5u $&stop 0 $&tmax
* each level from vss; the servo's two outputs are read only as changes, and stay on node 0
let out = v(out) - v(vss)
let xlna.por = v(xlna.por) - v(vss)
let blank = v(blank) - v(vss)
let cath = v(cath) - v(vss)
let anod = v(anod) - v(vss)
let dis = v(dis) - v(vss)
let vdd = v(vdd) - v(vss)
let ret = v(ret) - v(vss)
let xstim.vmid = v(xstim.vmid) - v(vss)
let tapn = v(tapn) - v(vss)
write closedloop.raw v(out) v(xlna.xfb.vshn) v(xlna.xfb.vsg) v(xlna.por) v(blank) v(cath) v(vdd) v(ret) v(xstim.vmid) v(tapn) i(vload) v(anod) v(dis)
.endc
.end
