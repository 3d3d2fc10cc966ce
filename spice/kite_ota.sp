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
* Mirror W/L holds the pair drains near 0.45 V, close to the input common mode, which nulls the
* gate-drain overlap current of the pair. A wider mirror buys output swing but adds that current.
xm3 nd nd vss vss sg13_lv_nmos w=7.5u l=45u ng=5  ; long L for low flicker, strong inversion for low gm
xm4 n1 nd vss vss sg13_lv_nmos w=7.5u l=45u ng=5  ; matched to xm3

* second stage
xm5 out n1 vss vss sg13_lv_nmos w=4.5u l=45u ng=3  ; 3 of the 5 mirror fingers at 1.5 uA, n1 matches nd
xload1 out vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; bias unit, 0.5 uA
xload2 out vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; bias unit, 0.5 uA
xload3 out vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; bias unit, 0.5 uA

* Miller compensation
xcc n1 out cap_cmim w=73u l=73u  ; 8 pF, 12 kHz loop crossover at beta 1/111 with 75 degrees margin

.ends kite_ota
