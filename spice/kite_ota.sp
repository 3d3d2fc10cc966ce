* kite_ota
.subckt kite_ota inp inn out vbp vdd vss

* tail current source
* Keep the units as separate instances, not m copies, because m copies share one mismatch draw.
xtail1  cs vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; bias unit, 0.5 uA
xtail2  cs vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; bias unit, 0.5 uA
xtail3  cs vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; bias unit, 0.5 uA
xtail4  cs vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; bias unit, 0.5 uA
xtail5  cs vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; bias unit, 0.5 uA
xtail6  cs vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; bias unit, 0.5 uA
xtail7  cs vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; bias unit, 0.5 uA
xtail8  cs vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; bias unit, 0.5 uA
xtail9  cs vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; bias unit, 0.5 uA
xtail10 cs vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; bias unit, 0.5 uA

* input pair
* The n-well sits on cs to avoid body effect and to keep the tail out of triode at 1.08 V.
xm1 n1 inp cs cs sg13_lv_pmos w=320u l=2u ng=32  ; weak inversion at 2.5 uA, 640 um2 trades flicker against gate shot noise
xm2 nd inn cs cs sg13_lv_pmos w=320u l=2u ng=32  ; matched to xm1

* mirror load
* Run the mirror and the second stage at one current density, so that both pair drains sit at one voltage.
* The density keeps the second stage's saturation voltage near 0.12 V, so the output swings 200 mV below vcm.
xm3 nd nd vss vss sg13_lv_nmos w=50u l=20u ng=5  ; five 10 um fingers, 1 uA a square, long for low flicker
xm4 n1 nd vss vss sg13_lv_nmos w=50u l=20u ng=5  ; matched to xm3

* second stage
xm5 out n1 vss vss sg13_lv_nmos w=30u l=20u ng=3  ; 3 of the 5 mirror fingers at 1.5 uA, n1 matches nd
xload1 out vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; bias unit, 0.5 uA
xload2 out vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; bias unit, 0.5 uA
xload3 out vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; bias unit, 0.5 uA

* Miller compensation
* Draw Cc as nine 24 um units, because the layout generator takes at most 30 um a side.
xcc1 n1 out cap_cmim w=24u l=24u  ; 0.88 pF a unit, 7.9 pF in all, 12 kHz loop crossover at beta 1/101
xcc2 n1 out cap_cmim w=24u l=24u  ; Cc unit
xcc3 n1 out cap_cmim w=24u l=24u  ; Cc unit
xcc4 n1 out cap_cmim w=24u l=24u  ; Cc unit
xcc5 n1 out cap_cmim w=24u l=24u  ; Cc unit
xcc6 n1 out cap_cmim w=24u l=24u  ; Cc unit
xcc7 n1 out cap_cmim w=24u l=24u  ; Cc unit
xcc8 n1 out cap_cmim w=24u l=24u  ; Cc unit
xcc9 n1 out cap_cmim w=24u l=24u  ; Cc unit

.ends kite_ota
