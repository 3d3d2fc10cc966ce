kite-spike stimulator, 20 full-scale pulses at 130 Hz and the voltage that they leave on the load
.include $ROOT/benches/stim_cells.inc
.include $ROOT/benches/stim_fixture.inc
xstim stim ret c0 c1 c2 c3 c4 cath anod dis wake az vdd 0 kite_stim
.include $ROOT/benches/stim_edges.inc
.include $ROOT/benches/stim_code.inc
.param code=31 en_on=1u en_off=146.3m edges_first=77u period=7692u
.model sequencer d_cosim delay=0 simulation="ivlng" sim_args=["$ROOT/build/rtl/stimseq_cosim.vvp" "+width=60" "+gap=20" "+period=7692"]

* en falls after the 20th pulse has started, which then completes
rload lp lc 1k
cload lc ret 0.5u

* abstol at 100 pA, as in the pulse bench (design notes, F90)
.options method=gear reltol=1e-4 abstol=1e-10
.control
set num_threads=1
save i(vload) v(cath) v(anod) v(dis) v(wake) v(vdd) v(stim) v(ret)
tran 1u 147.6m 0 20u
write stim_train.raw i(vload) v(cath) v(anod) v(dis) v(wake) v(vdd) v(stim) v(ret)
.endc
.end
