* kite-spike stimulation pulses, tone and blank, through the electrodes
* Pulses at 130 Hz, the first phase from 1 ms, 60 us a phase with a 20 us gap and 1 us edges.
* blank rises 10 us before the first phase and falls 40 us after the second, with 10 ns edges.
* Each waveform is one period that repeats, and a bench stops before the pulse after its last.
* The control block sets the gains of ecm, edm and eblank for each case.
.param period=7.6923m first=1m
.csparam period={period}
.csparam first={first}
.csparam vblank={vdd}

* biphasic artifact of unit height, and blank of unit height
vshape shape 0 pwl(0 0 1u 1 60u 1 61u 0 81u 0 82u -1 141u -1 142u 0 {period} 0) r=0 td={first}
vbshape bshape 0 pwl(0 0 10n 1 192u 1 192.01u 0 {period} 0) r=0 td={first-10u}

.include window.inc

* 100 mV of common mode on both electrodes and 10 mV more on the recording one,
* and the 200 uVpp tone at 1 kHz in series with the recording one
.include electrodes.inc
ecm cms 0 shape 0 0
vtone tone cms dc 0 sin(0 100u 1k)
edm src tone shape 0 0
eblank blank 0 bshape 0 0

* supply
vdd vdd 0 {vdd}
