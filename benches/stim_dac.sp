kite-spike stimulator, phase current at each code from 0 to 31, at DC
.include $ROOT/benches/stim_cells.inc
xstim stim ret code0 code1 code2 code3 code4 cath anod 0 en 0 vdd 0 kite_stim

* supply through 10 Ohm, with the pulse benches' 100 nF at the pin
vsup supply 0 {vdd}
rsup supply vdd 10
cbypass vdd 0 100n

* the stimulator woken at 79 us, as the pulse benches wake it, then held in its cathodic phase at each code
* The code counts down from 31 to 0 from start, each code held for hold. Bit b of the code falls and rises every 2^b holds, with 10 ns edges at the level's
* pins. The null does not run, so every code carries the amplifiers' offsets alike and the steps are read
* against the endpoint line. A pulse a code took about 1000 s a corner, an operating point a code started
* Newton from the nodesets with gmin stepping each, and a DC sweep of the code found no first point.
.param start=89u hold=10u edge=10n
ven en 0 pwl(0 0 79u 0 {79u+edge} {vdd})
vcath cath 0 pwl(0 0 {start} 0 {start+edge} {vdd})
vanod anod 0 0
vc0 code0 0 pulse({vdd} 0 {start+hold} {edge} {edge} {hold-edge} {2*hold})
vc1 code1 0 pulse({vdd} 0 {start+2*hold} {edge} {edge} {2*hold-edge} {4*hold})
vc2 code2 0 pulse({vdd} 0 {start+4*hold} {edge} {edge} {4*hold-edge} {8*hold})
vc3 code3 0 pulse({vdd} 0 {start+8*hold} {edge} {edge} {8*hold-edge} {16*hold})
vc4 code4 0 pulse({vdd} 0 {start+16*hold} {edge} {edge} {16*hold-edge} {32*hold})

* The phase is held into the load's resistance alone, since its 0.5 uF would carry no current at DC.
rload stim lp 1k
vload lp ret 0

* abstol at 100 pA, as in the pulse bench (design notes, F90), and trtol at 1, as ngspice sets it in the
* benches with the sequencer's XSPICE devices: at its default of 7 the run stopped with a time step too small
* 2 us after wake
.options method=gear reltol=1e-4 abstol=1e-10 trtol=1
* KLU solves the drawn core's matrix several times faster than Sparse 1.3, to the same figures (design notes, F130)
.options klu
.control
set num_threads=1
save i(vload) v(code0) v(code1) v(code2) v(code3) v(code4) v(cath) v(anod) v(vdd)
tran 0.1u 409u 0 0.5u
write stim_dac.raw i(vload) v(code0) v(code1) v(code2) v(code3) v(code4) v(cath) v(anod) v(vdd)
.endc
.end
