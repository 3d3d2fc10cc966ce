* kite-spike bench fixture: electrodes, channel and ADC load
* The bench drives the recording electrode's tissue side (src), the reference electrode's (cms) and blank.

* recording electrode on inp, reference electrode on inn
re1 src e1 10k noisy=0
ce1 e1 inp 1n
rb1 inp 0 1T noisy=0
re2 cms e2 10k noisy=0
ce2 e2 inn 1n
rb2 inn 0 1T noisy=0

* channel
xlna inp inn out blank vdd 0 kite_lna

* ADC input
cload out 0 20p
