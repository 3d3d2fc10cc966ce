kite-spike sampled noise of the blanking cell's hold path, an estimate
.include $ROOT/spice/kite_blank.sp

* recording, blank low: the cell at its operating point, each pin on its electrode and each plate on C1 to
* the amplifier's virtual ground, for which a source at about vcm stands
vdd vdd 0 {vdd}
vblank blank 0 0
vpor por 0 0
ibias vbp 0 0.5u
xbias vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1
vsrc src 0 dc 0 ac 1
re1 src e1 10k noisy=0
ce1 e1 inp 1n
re2 src e2 10k noisy=0
ce2 e2 inn 1n
rb1 inp 0 1T noisy=0
rb2 inn 0 1T noisy=0
vxp xv 0 0.5
xc1p ep xv cap_cmim w=20u l=20u m=100
xc1n en xv cap_cmim w=20u l=20u m=100
xblank inp inn ep en blank por vbp vdd 0 kite_blank

* blank high, one side's hold path as the cell sets it: the plate off its pin, with the series switch's gate
* at the kicked level, and on its hold capacitor through the hold switch, whose gate is at vdd; the hold
* reset beside the closed hold switch is left out
vkicked gs 0 -0.5
xhold ep2 vdd bp2 0 sg13_hv_nmos w=2u l=1u ng=1
xseries inp2 gs ep2 0 sg13_hv_nmos w=4.4u l=1u ng=1
xch bp2 0 cap_cmim w=30u l=30u m=21
xc12 ep2 xv cap_cmim w=20u l=20u m=100
re3 src e3 10k noisy=0
ce3 e3 inp2 1n
rb3 inp2 0 1T noisy=0

.control
set num_threads=1

* each hold node's noise over every frequency that it has, in each phase
noise v(xblank.bp) vsrc dec 20 1m 10g
setplot noise1
write blank_sampled_recording.raw onoise_spectrum
noise v(bp2) vsrc dec 20 1m 10g
setplot noise3
write blank_sampled_held.raw onoise_spectrum
.endc
.end
