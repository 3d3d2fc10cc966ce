* kite_blank input blanking
.subckt kite_blank inp inn ep en blank vdd vss

* series switches, pin to electrode-side plate, on while blank is low
* Thick oxide, because a thin-oxide gate at vdd passes nanoamps into the pin at fast_hot.
xsp inp s ep vss sg13_hv_nmos w=4.4u l=1u ng=1 ; 2.2 kOhm at fast_hot, so both switches add 0.77 uVrms in the band
xsn inn s en vss sg13_hv_nmos w=4.4u l=1u ng=1 ; matched to xsp

* hold switches, plate to its hold capacitor while blank is high, and the capacitor's reset to vss,
* the pins' DC level, while blank is low
* A plate on vss would take C1 times the pin's voltage at the rise of blank off the input, a 5.8 % step of
* the signal there. Through the hold capacitor it takes a third of that, and the loop's beta rises threefold.
xrp ep r bp vss sg13_hv_nmos w=2u l=1u ng=1 ; about 5 kOhm at fast_hot, 0.1 us with the hold capacitor and C1
xrn en r bn vss sg13_hv_nmos w=2u l=1u ng=1 ; matched to xrp
xqp bp s vss vss sg13_hv_nmos w=2u l=1u ng=1 ; resets the hold capacitor in 0.15 us
xqn bn s vss vss sg13_hv_nmos w=2u l=1u ng=1 ; matched to xqp
xcbp bp vss kite_blank_hold
xcbn bn vss kite_blank_hold

* dummies on the plates, so that each takes up its series switch's channel charge
* The delayed hold phase releases them after the hold switch has opened and before the series switch closes.
xdp ep rd ep vss sg13_hv_nmos w=4.4u l=1u ng=1 ; same gate area and drive as xsp
xdn en rd en vss sg13_hv_nmos w=4.4u l=1u ng=1 ; matched to xdp

* input buffer
xbip bb blank vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xbin bb blank vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* non-overlapping phases, series s = nor(blank, rdd) and hold r = nor(bb, sd)
xsa1 sx rdd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; series pair, twice the inverter's width
xsa2 s blank sx vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xsa3 s blank vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsa4 s rdd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xra1 rx sd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; as xsa1
xra2 r bb rx vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xra3 r bb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xra4 r sd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* delays, two long-channel inverters a stage, so that each gap is about a nanosecond
xds1p s1 s vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xds1n s1 s vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xds2p sd s1 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xds2n sd s1 vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xdr1p r1 r vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xdr1n r1 r vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xdr2p rd r1 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xdr2n rd r1 vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xdr3p rd1 rd vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xdr3n rd1 rd vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xdr4p rdd rd1 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xdr4n rdd rd1 vss vss sg13_lv_nmos w=0.3u l=1u ng=1
.ends kite_blank

* hold capacitor, half of C1, 21 units of 30 um, the largest that the layout generator draws
.subckt kite_blank_hold plus minus
xu0 plus minus cap_cmim w=30u l=30u
xu1 plus minus cap_cmim w=30u l=30u
xu2 plus minus cap_cmim w=30u l=30u
xu3 plus minus cap_cmim w=30u l=30u
xu4 plus minus cap_cmim w=30u l=30u
xu5 plus minus cap_cmim w=30u l=30u
xu6 plus minus cap_cmim w=30u l=30u
xu7 plus minus cap_cmim w=30u l=30u
xu8 plus minus cap_cmim w=30u l=30u
xu9 plus minus cap_cmim w=30u l=30u
xu10 plus minus cap_cmim w=30u l=30u
xu11 plus minus cap_cmim w=30u l=30u
xu12 plus minus cap_cmim w=30u l=30u
xu13 plus minus cap_cmim w=30u l=30u
xu14 plus minus cap_cmim w=30u l=30u
xu15 plus minus cap_cmim w=30u l=30u
xu16 plus minus cap_cmim w=30u l=30u
xu17 plus minus cap_cmim w=30u l=30u
xu18 plus minus cap_cmim w=30u l=30u
xu19 plus minus cap_cmim w=30u l=30u
xu20 plus minus cap_cmim w=30u l=30u
.ends kite_blank_hold
