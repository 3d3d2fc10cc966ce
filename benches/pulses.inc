* kite-spike stimulation pulses, tone and blank, through the electrodes
* Pulses at 130 Hz, the cathodic phase from 1 ms, phase and gap from the including deck, 1 us edges.
* blank follows the sequencer's order: it rises 30 us before the cathodic phase, and after the anodic phase
* wake falls 3 us later, dis starts 2 us after that for 20 us, and blank falls 40 us after dis, with 10 ns edges.
* Each waveform is one period that repeats, and a bench stops before the pulse after its last.
* The control block sets the gains of ecm, edm and eblank for each case.
.param period=7.6923m first=1m lead=30u blanked={lead+2*phase+gap+65u}
.csparam period={period}
.csparam first={first}
.csparam vblank={vdd}

* biphasic artifact of unit height, and blank of unit height
vshape shape 0 pwl(0 0 1u 1 {phase} 1 {phase+1u} 0 {phase+gap+1u} 0 {phase+gap+2u} -1 {2*phase+gap+1u} -1
+ {2*phase+gap+2u} 0 {period} 0) r=0 td={first}
vbshape bshape 0 pwl(0 0 10n 1 {blanked} 1 {blanked+10n} 0 {period} 0) r=0 td={first-lead}

* time points every 5 us from 110 us before each rise of blank to 560 us after it, 215 us past the fall of the
* default blank, which hold the blanking bench's two windows, 100 us before the rise and from 100 us to 200 us
* after the fall
* The tone between pulses runs at the bench's step limit, 10 or 20 us, which tran applies to the whole run.
* ngspice puts a time point on every corner of a PWL source, so this one, alone on its node, limits the step
* around the pulses only.
vwindow window 0 pwl(0u 0 5u 1 10u 0 15u 1 20u 0 25u 1 30u 0 35u 1 40u 0 45u 1 50u 0 55u 1 60u 0 65u 1 70u 0
+ 75u 1 80u 0 85u 1 90u 0 95u 1 100u 0 105u 1 110u 0 115u 1 120u 0 125u 1 130u 0 135u 1 140u 0 145u 1 150u 0
+ 155u 1 160u 0 165u 1 170u 0 175u 1 180u 0 185u 1 190u 0 195u 1 200u 0 205u 1 210u 0 215u 1 220u 0 225u 1
+ 230u 0 235u 1 240u 0 245u 1 250u 0 255u 1 260u 0 265u 1 270u 0 275u 1 280u 0 285u 1 290u 0 295u 1 300u 0
+ 305u 1 310u 0 315u 1 320u 0 325u 1 330u 0 335u 1 340u 0 345u 1 350u 0 355u 1 360u 0 365u 1 370u 0 375u 1
+ 380u 0 385u 1 390u 0 395u 1 400u 0 405u 1 410u 0 415u 1 420u 0 425u 1 430u 0 435u 1 440u 0 445u 1 450u 0
+ 455u 1 460u 0 465u 1 470u 0 475u 1 480u 0 485u 1 490u 0 495u 1 500u 0 505u 1 510u 0 515u 1 520u 0 525u 1
+ 530u 0 535u 1 540u 0 545u 1 550u 0 555u 1 560u 0 {period} 0) r=0 td={first-lead-110u}
rwindow window 0 1k

* the artifact's common mode on both electrodes and a tenth of it more on the recording one, the 200 uVpp
* tone at 1 kHz in series with the recording one, and a DC source of apart volts between the tissue and the
* recording electrode, which a deck that sets apart pairs with a DC path across that electrode's 1 nF
.include electrodes.inc
.param apart=0
ecm cms 0 shape 0 0
vtone tone cms dc 0 sin(0 100u 1k)
edm tissue tone shape 0 0
vapart src tissue dc {apart}
eblank blank 0 bshape 0 0

* supply, constant unless a deck ramps it up from vdd_start over ramp
.param vdd_start={vdd} ramp=1u
vdd vdd 0 pwl(0 {vdd_start} {ramp} {vdd})
