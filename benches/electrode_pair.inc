* kite-spike recording and reference electrodes, 10 kOhm and 1 nF each, from the tissue's side (src, cms)
* to the channel's pins (inp, inn); each bench that includes it holds the pins' DC paths and the channel
re1 src e1 10k noisy=0
ce1 e1 inp 1n
re2 cms e2 10k noisy=0
ce2 e2 inn 1n
