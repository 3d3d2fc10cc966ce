kite-spike stimulator, one full-scale pulse into 1 kOhm and 0.5 uF
.include $ROOT/benches/stim_cells.inc
.include $ROOT/benches/stim_fixture.inc
xstim stim ret c0 c1 c2 c3 c4 cath anod dis wake az vdd 0 kite_stim
.include $ROOT/benches/stim_edges.inc
.include $ROOT/benches/stim_code.inc
.param code=31 en_on=1u en_off=1 edges_first=77u period=7692u
.model sequencer d_cosim delay=0 simulation="ivlng" sim_args=["$ROOT/build/rtl/stimseq_cosim.vvp" "+width=60" "+gap=20" "+period=7692"]

* load
rload lp lc 1k
cload lc ret 0.5u

* abstol at 100 pA: at 1 pA the transient stopped with a time step too small at the rise of cath at slow_hot,
* with the wake keeper's gates behind 20 kOhm (design notes, F90)
.options method=gear reltol=1e-4 abstol=1e-10
* KLU solves the drawn core's matrix several times faster than Sparse 1.3, to the same figures (design notes, F130)
.options klu
.control
set num_threads=1
save i(vload) v(cath) v(anod) v(dis) v(wake) v(vdd) v(xstim.xpump.drive) v(az) v(stim)

* the first pulse's blank rises at 77 us, its cathodic phase starts at 107 us and dis rises at 252 us
tran 0.1u 256u 0 0.2u
write stim_pulse.raw i(vload) v(cath) v(anod) v(dis) v(wake) v(vdd) v(xstim.xpump.drive) v(az) v(stim)
.endc
.end
