* kite-spike bench fixture, reference electrode's tissue at ground and blank held low
.include electrodes.inc
vcms cms 0 dc 0
vblank blank 0 dc 0
