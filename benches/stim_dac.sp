kite-spike stimulator, phase current at each code from 0 to 31, at DC
.include $ROOT/benches/stim_cells.inc
xstim stim ret code0 code1 code2 code3 code4 cath anod 0 en 0 vdd 0 kite_stim

* supply through 10 Ohm, with the pulse benches' 100 nF at the pin
vsup supply 0 {vdd}
rsup supply vdd 10
cbypass vdd 0 100n

* the stimulator woken at 79 us, as the pulse benches wake it, in its cathodic phase from 89 us, then
* in its anodic phase
* The code reaches 31 at 77 us, and each code is then held 10 us, 31 down to 0 in the cathodic phase
* and 0 up to 31 in the anodic one, with 10 ns edges at the level's pins; vcode carries the code as a level
* for the measure. The null does not run, so every code carries the amplifiers' offsets alike and the
* steps are read against the endpoint line. An isolated source puts time points around every edge, as in
* the pulse benches (benches/stim_edges.inc). A pulse a code took about 1000 s a corner, an operating
* point a code started Newton from the nodesets with gmin stepping each, and a transient of the pump alone,
* its bits ramped over 1 us, stopped with a time step too small.
ven en 0 pwl(0 0 79u 0 79.01u {vdd})
vcath cath 0 pwl(0 0 89u 0 89.01u {vdd} 409u {vdd} 409.01u 0)
vanod anod 0 pwl(0 0 409u 0 409.01u {vdd})
vc0 code0 0 pwl(0 0 77u 0 77.01u {vdd} 99u {vdd} 99.01u 0 109u 0 109.01u {vdd} 119u {vdd} 119.01u 0 129u 0
+ 129.01u {vdd} 139u {vdd} 139.01u 0 149u 0 149.01u {vdd} 159u {vdd} 159.01u 0 169u 0 169.01u {vdd} 179u {vdd}
+ 179.01u 0 189u 0 189.01u {vdd} 199u {vdd} 199.01u 0 209u 0 209.01u {vdd} 219u {vdd} 219.01u 0 229u 0
+ 229.01u {vdd} 239u {vdd} 239.01u 0 249u 0 249.01u {vdd} 259u {vdd} 259.01u 0 269u 0 269.01u {vdd} 279u {vdd}
+ 279.01u 0 289u 0 289.01u {vdd} 299u {vdd} 299.01u 0 309u 0 309.01u {vdd} 319u {vdd} 319.01u 0 329u 0
+ 329.01u {vdd} 339u {vdd} 339.01u 0 349u 0 349.01u {vdd} 359u {vdd} 359.01u 0 369u 0 369.01u {vdd} 379u {vdd}
+ 379.01u 0 389u 0 389.01u {vdd} 399u {vdd} 399.01u 0 419u 0 419.01u {vdd} 429u {vdd} 429.01u 0 439u 0
+ 439.01u {vdd} 449u {vdd} 449.01u 0 459u 0 459.01u {vdd} 469u {vdd} 469.01u 0 479u 0 479.01u {vdd} 489u {vdd}
+ 489.01u 0 499u 0 499.01u {vdd} 509u {vdd} 509.01u 0 519u 0 519.01u {vdd} 529u {vdd} 529.01u 0 539u 0
+ 539.01u {vdd} 549u {vdd} 549.01u 0 559u 0 559.01u {vdd} 569u {vdd} 569.01u 0 579u 0 579.01u {vdd} 589u {vdd}
+ 589.01u 0 599u 0 599.01u {vdd} 609u {vdd} 609.01u 0 619u 0 619.01u {vdd} 629u {vdd} 629.01u 0 639u 0
+ 639.01u {vdd} 649u {vdd} 649.01u 0 659u 0 659.01u {vdd} 669u {vdd} 669.01u 0 679u 0 679.01u {vdd} 689u {vdd}
+ 689.01u 0 699u 0 699.01u {vdd} 709u {vdd} 709.01u 0 719u 0 719.01u {vdd})
vc1 code1 0 pwl(0 0 77u 0 77.01u {vdd} 109u {vdd} 109.01u 0 129u 0 129.01u {vdd} 149u {vdd} 149.01u 0 169u 0
+ 169.01u {vdd} 189u {vdd} 189.01u 0 209u 0 209.01u {vdd} 229u {vdd} 229.01u 0 249u 0 249.01u {vdd} 269u {vdd}
+ 269.01u 0 289u 0 289.01u {vdd} 309u {vdd} 309.01u 0 329u 0 329.01u {vdd} 349u {vdd} 349.01u 0 369u 0
+ 369.01u {vdd} 389u {vdd} 389.01u 0 429u 0 429.01u {vdd} 449u {vdd} 449.01u 0 469u 0 469.01u {vdd} 489u {vdd}
+ 489.01u 0 509u 0 509.01u {vdd} 529u {vdd} 529.01u 0 549u 0 549.01u {vdd} 569u {vdd} 569.01u 0 589u 0
+ 589.01u {vdd} 609u {vdd} 609.01u 0 629u 0 629.01u {vdd} 649u {vdd} 649.01u 0 669u 0 669.01u {vdd} 689u {vdd}
+ 689.01u 0 709u 0 709.01u {vdd})
vc2 code2 0 pwl(0 0 77u 0 77.01u {vdd} 129u {vdd} 129.01u 0 169u 0 169.01u {vdd} 209u {vdd} 209.01u 0 249u 0
+ 249.01u {vdd} 289u {vdd} 289.01u 0 329u 0 329.01u {vdd} 369u {vdd} 369.01u 0 449u 0 449.01u {vdd} 489u {vdd}
+ 489.01u 0 529u 0 529.01u {vdd} 569u {vdd} 569.01u 0 609u 0 609.01u {vdd} 649u {vdd} 649.01u 0 689u 0
+ 689.01u {vdd})
vc3 code3 0 pwl(0 0 77u 0 77.01u {vdd} 169u {vdd} 169.01u 0 249u 0 249.01u {vdd} 329u {vdd} 329.01u 0 489u 0
+ 489.01u {vdd} 569u {vdd} 569.01u 0 649u 0 649.01u {vdd})
vc4 code4 0 pwl(0 0 77u 0 77.01u {vdd} 249u {vdd} 249.01u 0 569u 0 569.01u {vdd})
vcode code 0 pwl(0 0 77u 0 77.01u 31 99u 31 99.01u 30 109u 30 109.01u 29 119u 29 119.01u 28 129u 28 129.01u 27
+ 139u 27 139.01u 26 149u 26 149.01u 25 159u 25 159.01u 24 169u 24 169.01u 23 179u 23 179.01u 22 189u 22
+ 189.01u 21 199u 21 199.01u 20 209u 20 209.01u 19 219u 19 219.01u 18 229u 18 229.01u 17 239u 17 239.01u 16
+ 249u 16 249.01u 15 259u 15 259.01u 14 269u 14 269.01u 13 279u 13 279.01u 12 289u 12 289.01u 11 299u 11
+ 299.01u 10 309u 10 309.01u 9 319u 9 319.01u 8 329u 8 329.01u 7 339u 7 339.01u 6 349u 6 349.01u 5 359u 5
+ 359.01u 4 369u 4 369.01u 3 379u 3 379.01u 2 389u 2 389.01u 1 399u 1 399.01u 0 409u 0 409.01u 0 419u 0
+ 419.01u 1 429u 1 429.01u 2 439u 2 439.01u 3 449u 3 449.01u 4 459u 4 459.01u 5 469u 5 469.01u 6 479u 6
+ 479.01u 7 489u 7 489.01u 8 499u 8 499.01u 9 509u 9 509.01u 10 519u 10 519.01u 11 529u 11 529.01u 12 539u 12
+ 539.01u 13 549u 13 549.01u 14 559u 14 559.01u 15 569u 15 569.01u 16 579u 16 579.01u 17 589u 17 589.01u 18
+ 599u 18 599.01u 19 609u 19 609.01u 20 619u 20 619.01u 21 629u 21 629.01u 22 639u 22 639.01u 23 649u 23
+ 649.01u 24 659u 24 659.01u 25 669u 25 669.01u 26 679u 26 679.01u 27 689u 27 689.01u 28 699u 28 699.01u 29
+ 709u 29 709.01u 30 719u 30 719.01u 31)
vedges edges 0 pwl(75u 0 75.5u 1 76u 0 76.5u 1 77u 0 77.5u 1 78u 0 78.5u 0 79u 1 79.5u 0 80u 1 87u 0 87.5u 1
+ 88u 0 88.5u 1 89u 0 89.5u 1 90u 0 97u 1 97.5u 0 98u 1 98.5u 0 99u 1 99.5u 0 100u 1 107u 0 107.5u 1 108u 0
+ 108.5u 1 109u 0 109.5u 1 110u 0 117u 1 117.5u 0 118u 1 118.5u 0 119u 1 119.5u 0 120u 1 127u 0 127.5u 1 128u 0
+ 128.5u 1 129u 0 129.5u 1 130u 0 137u 1 137.5u 0 138u 1 138.5u 0 139u 1 139.5u 0 140u 1 147u 0 147.5u 1 148u 0
+ 148.5u 1 149u 0 149.5u 1 150u 0 157u 1 157.5u 0 158u 1 158.5u 0 159u 1 159.5u 0 160u 1 167u 0 167.5u 1 168u 0
+ 168.5u 1 169u 0 169.5u 1 170u 0 177u 1 177.5u 0 178u 1 178.5u 0 179u 1 179.5u 0 180u 1 187u 0 187.5u 1 188u 0
+ 188.5u 1 189u 0 189.5u 1 190u 0 197u 1 197.5u 0 198u 1 198.5u 0 199u 1 199.5u 0 200u 1 207u 0 207.5u 1 208u 0
+ 208.5u 1 209u 0 209.5u 1 210u 0 217u 1 217.5u 0 218u 1 218.5u 0 219u 1 219.5u 0 220u 1 227u 0 227.5u 1 228u 0
+ 228.5u 1 229u 0 229.5u 1 230u 0 237u 1 237.5u 0 238u 1 238.5u 0 239u 1 239.5u 0 240u 1 247u 0 247.5u 1 248u 0
+ 248.5u 1 249u 0 249.5u 1 250u 0 257u 1 257.5u 0 258u 1 258.5u 0 259u 1 259.5u 0 260u 1 267u 0 267.5u 1 268u 0
+ 268.5u 1 269u 0 269.5u 1 270u 0 277u 1 277.5u 0 278u 1 278.5u 0 279u 1 279.5u 0 280u 1 287u 0 287.5u 1 288u 0
+ 288.5u 1 289u 0 289.5u 1 290u 0 297u 1 297.5u 0 298u 1 298.5u 0 299u 1 299.5u 0 300u 1 307u 0 307.5u 1 308u 0
+ 308.5u 1 309u 0 309.5u 1 310u 0 317u 1 317.5u 0 318u 1 318.5u 0 319u 1 319.5u 0 320u 1 327u 0 327.5u 1 328u 0
+ 328.5u 1 329u 0 329.5u 1 330u 0 337u 1 337.5u 0 338u 1 338.5u 0 339u 1 339.5u 0 340u 1 347u 0 347.5u 1 348u 0
+ 348.5u 1 349u 0 349.5u 1 350u 0 357u 1 357.5u 0 358u 1 358.5u 0 359u 1 359.5u 0 360u 1 367u 0 367.5u 1 368u 0
+ 368.5u 1 369u 0 369.5u 1 370u 0 377u 1 377.5u 0 378u 1 378.5u 0 379u 1 379.5u 0 380u 1 387u 0 387.5u 1 388u 0
+ 388.5u 1 389u 0 389.5u 1 390u 0 397u 1 397.5u 0 398u 1 398.5u 0 399u 1 399.5u 0 400u 1 407u 0 407.5u 1 408u 0
+ 408.5u 1 409u 0 409.5u 1 410u 0 417u 1 417.5u 0 418u 1 418.5u 0 419u 1 419.5u 0 420u 1 427u 0 427.5u 1 428u 0
+ 428.5u 1 429u 0 429.5u 1 430u 0 437u 1 437.5u 0 438u 1 438.5u 0 439u 1 439.5u 0 440u 1 447u 0 447.5u 1 448u 0
+ 448.5u 1 449u 0 449.5u 1 450u 0 457u 1 457.5u 0 458u 1 458.5u 0 459u 1 459.5u 0 460u 1 467u 0 467.5u 1 468u 0
+ 468.5u 1 469u 0 469.5u 1 470u 0 477u 1 477.5u 0 478u 1 478.5u 0 479u 1 479.5u 0 480u 1 487u 0 487.5u 1 488u 0
+ 488.5u 1 489u 0 489.5u 1 490u 0 497u 1 497.5u 0 498u 1 498.5u 0 499u 1 499.5u 0 500u 1 507u 0 507.5u 1 508u 0
+ 508.5u 1 509u 0 509.5u 1 510u 0 517u 1 517.5u 0 518u 1 518.5u 0 519u 1 519.5u 0 520u 1 527u 0 527.5u 1 528u 0
+ 528.5u 1 529u 0 529.5u 1 530u 0 537u 1 537.5u 0 538u 1 538.5u 0 539u 1 539.5u 0 540u 1 547u 0 547.5u 1 548u 0
+ 548.5u 1 549u 0 549.5u 1 550u 0 557u 1 557.5u 0 558u 1 558.5u 0 559u 1 559.5u 0 560u 1 567u 0 567.5u 1 568u 0
+ 568.5u 1 569u 0 569.5u 1 570u 0 577u 1 577.5u 0 578u 1 578.5u 0 579u 1 579.5u 0 580u 1 587u 0 587.5u 1 588u 0
+ 588.5u 1 589u 0 589.5u 1 590u 0 597u 1 597.5u 0 598u 1 598.5u 0 599u 1 599.5u 0 600u 1 607u 0 607.5u 1 608u 0
+ 608.5u 1 609u 0 609.5u 1 610u 0 617u 1 617.5u 0 618u 1 618.5u 0 619u 1 619.5u 0 620u 1 627u 0 627.5u 1 628u 0
+ 628.5u 1 629u 0 629.5u 1 630u 0 637u 1 637.5u 0 638u 1 638.5u 0 639u 1 639.5u 0 640u 1 647u 0 647.5u 1 648u 0
+ 648.5u 1 649u 0 649.5u 1 650u 0 657u 1 657.5u 0 658u 1 658.5u 0 659u 1 659.5u 0 660u 1 667u 0 667.5u 1 668u 0
+ 668.5u 1 669u 0 669.5u 1 670u 0 677u 1 677.5u 0 678u 1 678.5u 0 679u 1 679.5u 0 680u 1 687u 0 687.5u 1 688u 0
+ 688.5u 1 689u 0 689.5u 1 690u 0 697u 1 697.5u 0 698u 1 698.5u 0 699u 1 699.5u 0 700u 1 707u 0 707.5u 1 708u 0
+ 708.5u 1 709u 0 709.5u 1 710u 0 717u 1 717.5u 0 718u 1 718.5u 0 719u 1 719.5u 0 720u 1)
redges edges 0 1k

* The phase is held into the load's resistance alone, since its 0.5 uF would carry no current at DC.
rload stim lp 1k
vload lp ret 0

* abstol at 100 pA, as in the pulse bench (design notes, F90), and trtol at 1, as ngspice sets it in the
* benches with the sequencer's XSPICE devices: at its default of 7 the run stopped with a time step too small
* 2 us after wake
.options method=gear reltol=1e-4 abstol=1e-10 trtol=1
.control
set num_threads=1
save i(vload) v(code) v(cath) v(anod) v(vdd)
tran 0.1u 729u 0 0.5u
write stim_dac.raw i(vload) v(code) v(cath) v(anod) v(vdd)
.endc
.end
