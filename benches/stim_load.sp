kite-spike stimulator, full scale into 0 Ohm and 1.2 kOhm, and the pulse after an open load
.include $ROOT/benches/stim_cells.inc
.include $ROOT/benches/stim_fixture.inc
xstim stim ret c0 c1 c2 c3 c4 cath anod dis wake az vdd 0 kite_stim
.include $ROOT/benches/stim_edges.inc
.include $ROOT/benches/stim_code.inc
.param code=31 en_on=1u en_off=1 edges_first=77u period=400u
.model sequencer d_cosim delay=0 simulation="ivlng" sim_args=["$ROOT/build/rtl/stimseq_cosim.vvp" "+width=60" "+gap=20" "+period=400"]

* Four pulses 400 us apart in one transient, because the sequencer in d_cosim cannot be run again after a reset.
* The bench's switches change the load between pulses: a short for the first, 1.2 kOhm for the second, an open
* load for the third and 1 kOhm (1.2 kOhm beside 6 kOhm) for the fourth, each in series with 0.5 uF.
rlong lp lq 1.2k
sshort lp lq short 0 closing
r6k lp lr 6k
s1k lr lq one 0 closing
cload lq lc 0.5u
sconnect lc ret connect 0 closing
vshort short 0 pwl(0 1 300u 1 301u 0)
vone one 0 pwl(0 0 1100u 0 1101u 1)
vconnect connect 0 pwl(0 1 700u 1 701u 0 1100u 0 1101u 1)
.model closing sw vt=0.5 vh=0.1 ron=1m roff=1e15

* abstol at 100 pA, as in the pulse bench, where at 1 pA the transient stopped with a time step too small at a
* rise of cath; this bench has not been run at 1 pA with the present wake keeper (design notes, F90)
.options method=gear reltol=1e-4 abstol=1e-10
.control
set num_threads=1
save i(vload) v(cath) v(anod) v(dis) v(wake) v(vdd) v(xstim.xpump.drive) v(stim) v(ret)
tran 0.1u 1.48m 0 0.2u
write stim_load.raw i(vload) v(cath) v(anod) v(dis) v(wake) v(vdd) v(xstim.xpump.drive) v(stim) v(ret)
.endc
.end
