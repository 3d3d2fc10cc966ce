* kite-spike stimulator fixture: supply, sequencer and the load's current probe
* The deck sets en_on and en_off, the sources of the code's bits amp4 to amp0 (benches/stim_code.inc),
* the sequencer's .model line with its timing, the stimulator xstim on its ground and the load between lp
* and ret.
* vss_level is the circuits' ground, vss, from the simulator's node 0. It is 0 in every bench but the
* closed-loop bench, whose circuits sit on a node vss of their own; the supply and the bridges' logic
* levels follow it, and the capacitors to node 0 see only a DC offset.
.param vss_level=0

* supply through 10 Ohm, with a 100 nF bypass capacitor at the pin
* The capacitor leaves the dip of a 60 us phase as it is (1 us with the 10 Ohm). Without it the transient
* stops with a time step too small at a phase edge at slow_cold (design notes, F79).
.param bypass=100n
vsup supply 0 {vss_level + vdd}
rsup supply vdd 10
cbypass vdd 0 {bypass}

* reset released at 5 us, en high from en_on to en_off
vrst rst 0 pwl(0 0 5u 0 5.01u {vdd})
ven en 0 pwl(0 0 {en_on} 0 {en_on+10n} {vdd} {en_off} {vdd} {en_off+10n} 0)

* sequencer in d_cosim with its own 1 MHz clock, its outputs through bridges into the level's buffers
abridge [rst en amp4 amp3 amp2 amp1 amp0] [d_rst d_en d_a4 d_a3 d_a2 d_a1 d_a0] logic_in
adut [d_rst d_en d_a4 d_a3 d_a2 d_a1 d_a0] [d_c4 d_c3 d_c2 d_c1 d_c0 d_blank d_wake d_az d_dis d_anod d_cath] null sequencer
aout [d_c4 d_c3 d_c2 d_c1 d_c0 d_blank d_wake d_az d_dis d_anod d_cath] [c4 c3 c2 c1 c0 blank wake az dis anod cath]
+ logic_out
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low={vss_level} out_high={vss_level + vdd} t_rise=10n t_fall=10n

* current into the load
vload stim lp 0

* the channel's blank input
cblank blank 0 20f
