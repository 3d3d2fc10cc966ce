* kite_blank input blanking
.subckt kite_blank inp inn ep en blank por vbp vdd vss

* series switches, pin to electrode-side plate, on while blank is low
* Thick oxide, because a thin-oxide gate at vdd passes nanoamps into the pin at fast_hot. Their gate sw is
* kicked below vss while blank is high, so that a pin below vss does not turn its off switch on.
xsp inp sw ep vss sg13_hv_nmos w=4.4u l=1u ng=1 ; 2.2 kOhm at fast_hot, so both switches add 0.77 uVrms in the band
xsn inn sw en vss sg13_hv_nmos w=4.4u l=1u ng=1 ; matched to xsp

* hold switches, plate to its hold capacitor while blank is high
* A plate on vss would take C1 times the pin's voltage at the rise of blank off the input, a 5.8 % step of
* the signal there. Through the hold capacitor it takes a third of that, and the loop's beta rises threefold.
xrp ep r bp vss sg13_hv_nmos w=2u l=1u ng=1 ; about 5 kOhm at fast_hot, 0.1 us with the hold capacitor and C1
xrn en r bn vss sg13_hv_nmos w=2u l=1u ng=1 ; matched to xrp
xcbp bp vss kite_blank_hold
xcbn bn vss kite_blank_hold

* hold resets, each hold capacitor to a slow copy of its own plate
* The plate equals its pin while blank is low and never goes below vss, so the element needs no opening.
xqp ep vq bp vss sg13_hv_nmos w=2.4u l=4u ng=1 ; 28 to 70 MOhm on vq, so that the hold capacitor follows its plate within a millisecond or two
xqn en vq bn vss sg13_hv_nmos w=2.4u l=4u ng=1 ; matched to xqp

* element bias, a diode of the elements' length at a few nanoamps, and vq at vdd while por is asserted
xqi vq vbp vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 ; a few nanoamps from the reference
xqd vq vq vqs vss sg13_hv_nmos w=12u l=4u ng=2 ; five element widths, so that each element carries a fifth at zero drain voltage
xqs vqs porb vss vss sg13_lv_nmos w=0.15u l=20u ng=1 ; opens the diode while por is asserted; weak, so that vq falls over about a microsecond at its release
xqu vq porb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; elements fully on while por is asserted
xpip porb por vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpin porb por vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* dummies on the plates, so that each takes up its series switch's channel charge
* The delayed hold phase releases them after the hold switch has opened and before the series switch closes.
xdp ep rd ep vss sg13_hv_nmos w=4.4u l=1u ng=1 ; same gate area and drive as xsp
xdn en rd en vss sg13_hv_nmos w=4.4u l=1u ng=1 ; matched to xdp

* series gate, thick-oxide PMOS alone, their wells on vdd
* A PMOS pull-down stops near |Vtp| above vss, so its own gate pg is kicked below vss first, and the kick
* from its stop then takes sw about a volt lower.
xgu sw sb vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ; pull-up while s is high, long for its leakage over the blank
xgd vss pg sw vdd sg13_hv_pmos w=4u l=0.5u ng=1 ; pull-down while pg is kicked
xgs vss s sw vdd sg13_hv_pmos w=0.5u l=1u ng=1 ; keeper, holds sw near |Vtp| at an operating point with blank high, off once kicked
xck sw kick cap_cmim w=21u l=21u ; 0.7 pF, about 0.92 of the node
xpu pg sb vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 ; pg's pull-up while s is high
xpd vss s pg vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; pg's pull-down while s is low
xcp pg pkick cap_cmim w=14u l=14u ; 0.3 pF, about 0.9 of pg
xkp kick x vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 ; drives the kick capacitor in about 30 ns, slow enough for the pins' electrodes
xkn kick x vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xpkp pkick p vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 ; as xkp
xpkn pkick p vss vss sg13_lv_nmos w=0.3u l=1u ng=1

* input buffer
xbip bb blank vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xbin bb blank vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* phases in order at the rise of blank: s falls, p kicks pg for the pull-down, x kicks sw and ends p, r rises;
* at the fall r falls, x falls, s rises
* s = nor(blank, xd), p = nor(sd, x, bb), x = nor(sdd, q) with q = nor(blank, rd), r = nor(bb, xdb)
xsa1 sa xd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; series pair, twice the inverter's width
xsa2 s blank sa vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xsa3 s blank vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsa4 s xd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsbp sb s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsbn sb s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpa1 pa sd vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 ; three in series, three times the inverter's width
xpa2 pb x pa vdd sg13_lv_pmos w=1.8u l=0.13u ng=1
xpa3 p bb pb vdd sg13_lv_pmos w=1.8u l=0.13u ng=1
xpa4 p sd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpa5 p x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpa6 p bb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xqa1 qa rd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; as xsa1
xqa2 q blank qa vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xqa3 q blank vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xqa4 q rd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xxa1 xa q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; as xsa1
xxa2 x sdd xa vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xxa3 x sdd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xxa4 x q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xra1 ra xdb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; as xsa1
xra2 r bb ra vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xra3 r bb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xra4 r xdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* slow delays on the way in, so that pg and then sw reach their pull-downs' stops before the next kick
* Each is a weak inverter into a MOS capacitor, about a microsecond at tt.
xds1p s1 s vdd vdd sg13_lv_pmos w=0.15u l=16u ng=1
xds1n s1 s vss vss sg13_lv_nmos w=0.15u l=16u ng=1
xds1c vss s1 vss vss sg13_lv_nmos w=6u l=6u ng=1 ; about 0.3 pF of gate
xds2p sd s1 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xds2n sd s1 vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xds3p s2 sd vdd vdd sg13_lv_pmos w=0.15u l=16u ng=1
xds3n s2 sd vss vss sg13_lv_nmos w=0.15u l=16u ng=1
xds3c vss s2 vss vss sg13_lv_nmos w=10u l=10u ng=1 ; about 0.8 pF, so that sw reaches its stop
xds4p sdd s2 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xds4n sdd s2 vss vss sg13_lv_nmos w=0.3u l=1u ng=1

* short delays, two long-channel inverters each
xdx1p xdb x vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xdx1n xdb x vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xdx2p xd xdb vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xdx2n xd xdb vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xdr1p r1 r vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xdr1n r1 r vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xdr2p rd r1 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xdr2n rd r1 vss vss sg13_lv_nmos w=0.3u l=1u ng=1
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
