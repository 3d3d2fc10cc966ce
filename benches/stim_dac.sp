kite-spike stimulator, phase current at each code from 0 to 31
.include $ROOT/spice/kite_stim.sp
.include $ROOT/benches/stim_fixture.inc
xstim stim ret c0 c1 c2 c3 c4 cath anod dis wake az vdd 0 kite_stim
.include $ROOT/benches/stim_code.inc

* One pulse a code into 1 kOhm and 0.5 uF, 32 pulses back to back with 20 us phases and a 5 us gap. The sequencer
* latches each pulse's code at the rise of blank, from a wrapper that counts the code up at each fall of cath
* (benches/stimdac_cosim.sv), so that every code reaches the pump through the sequencer and the level's
* buffers. With period 0 each pulse starts as the last one's guard ends, 150 us apart from 77 us.
.param code=0 en_on=1u en_off=1
.model sequencer d_cosim delay=0 simulation="ivlng" sim_args=["$ROOT/build/rtl/stimdac_cosim.vvp" "+width=20" "+gap=5" "+period=0"]
rload lp lc 1k
cload lc ret 0.5u

* time points every 0.5 us from 2 us before each edge to 1 us after it, as in benches/stim_edges.inc: the
* previous discharge's and tail's ends, blank, wake, az's rise and fall, cath, the gap, anod, wake's fall and dis
vedges edges 0 pwl(0 0 1u 1 1.5u 0 2u 1 2.5u 0 3u 1 3.5u 0 4u 1 41u 0 41.5u 1 42u 0 42.5u 1 43u 0 43.5u 1 44u 0
+ 51u 1 51.5u 0 52u 1 52.5u 0 53u 1 53.5u 0 54u 1 54.5u 0 55u 1 55.5u 0 56u 1 61u 0 61.5u 1 62u 0 62.5u 1 63u 0
+ 63.5u 1 64u 0 79u 1 79.5u 0 80u 1 80.5u 0 81u 1 81.5u 0 82u 1 82.5u 0 83u 1 83.5u 0 84u 1 101u 0 101.5u 1
+ 102u 0 102.5u 1 103u 0 103.5u 1 104u 0 106u 1 106.5u 0 107u 1 107.5u 0 108u 1 108.5u 0 109u 1 126u 0 126.5u 1
+ 127u 0 127.5u 1 128u 0 128.5u 1 129u 0 129.5u 1 130u 0 130.5u 1 131u 0 131.5u 1 132u 0 132.5u 1 133u 0
+ 133.5u 1 134u 0 150u 0) r=0 td=24u
redges edges 0 1k

* abstol at 100 pA, as in the pulse bench (design notes, F90)
.options method=gear reltol=1e-4 abstol=1e-10
.control
set num_threads=1
save i(vload) v(cath) v(anod) v(dis) v(wake) v(vdd)

* the last pulse's anodic phase ends at 4802 us; at a 1 us step limit the transient stopped with a time step too
* small at slow_hot as wake fell after the 13th pulse (design notes, F107)
tran 0.1u 4810u 0 0.5u
write stim_dac.raw i(vload) v(cath) v(anod) v(dis) v(wake) v(vdd)
.endc
.end
