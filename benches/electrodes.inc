* kite-spike bench fixture: electrodes, channel and ADC load
* The bench drives the recording electrode's tissue side (src), the reference electrode's (cms) and blank.

* recording electrode on inp, reference electrode on inn, each pin held at vss through 1 TOhm
.include electrode_pair.inc
rb1 inp 0 1T noisy=0
rb2 inn 0 1T noisy=0

* channel
xlna inp inn out blank vdd 0 kite_lna

* ADC input
cload out 0 20p
