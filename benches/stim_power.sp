kite-spike stimulator supply power at code 0, one period of 130 Hz with the amplifiers woken for each pulse
.include $ROOT/benches/stim_cells.inc
.include $ROOT/benches/stim_fixture.inc
xstim stim ret c0 c1 c2 c3 c4 cath anod dis wake az vdd 0 kite_stim
.include $ROOT/benches/stim_edges.inc
.include $ROOT/benches/stim_code.inc
.param code=0 en_on=1u en_off=1 edges_first=77u period=7692u
.model sequencer d_cosim delay=0 simulation="ivlng" sim_args=["$ROOT/build/rtl/stimseq_cosim.vvp" "+width=60" "+gap=20" "+period=7692"]

* load
rload lp lc 1k
cload lc ret 0.5u

.options method=gear reltol=1e-4
* KLU solves the drawn core's matrix several times faster than Sparse 1.3, to the same figures (design notes, F130)
.options klu
.control
set num_threads=1
save v(wake) v(vdd) v(supply) i(vsup)

* from the first pulse's wake to the second's, 7.69 ms later
tran 1u 7.8m 0 20u
write stim_power.raw v(wake) v(vdd) v(supply) i(vsup)
.endc
.end
