* kite_stimdac amplitude DAC

.subckt kite_stimdac code0 code1 code2 code3 code4 vmid vdac vdd vss

* Divide the supply
* Draw every piece 0.5 um wide, so that the units and the two outer resistors share one width bias.
* The contacts (about 14 % of a unit) do not follow the sheet corner, so Vlsb moves by -1.8 to +0.8 % over the corners.
xrb vmid vss vss rppd w=0.5u l=2953.6u b=0 ; 1.5 MOhm, tap 0 at vdd/2
xu1 t1 vmid vss rppd w=0.5u l=1.695u b=0 ; 1 kOhm unit, Vlsb = vdd/3000
xu2 t2 t1 vss rppd w=0.5u l=1.695u b=0 ; unit
xu3 t3 t2 vss rppd w=0.5u l=1.695u b=0
xu4 t4 t3 vss rppd w=0.5u l=1.695u b=0
xu5 t5 t4 vss rppd w=0.5u l=1.695u b=0
xu6 t6 t5 vss rppd w=0.5u l=1.695u b=0
xu7 t7 t6 vss rppd w=0.5u l=1.695u b=0
xu8 t8 t7 vss rppd w=0.5u l=1.695u b=0
xu9 t9 t8 vss rppd w=0.5u l=1.695u b=0
xu10 t10 t9 vss rppd w=0.5u l=1.695u b=0
xu11 t11 t10 vss rppd w=0.5u l=1.695u b=0
xu12 t12 t11 vss rppd w=0.5u l=1.695u b=0
xu13 t13 t12 vss rppd w=0.5u l=1.695u b=0
xu14 t14 t13 vss rppd w=0.5u l=1.695u b=0
xu15 t15 t14 vss rppd w=0.5u l=1.695u b=0
xu16 t16 t15 vss rppd w=0.5u l=1.695u b=0
xu17 t17 t16 vss rppd w=0.5u l=1.695u b=0
xu18 t18 t17 vss rppd w=0.5u l=1.695u b=0
xu19 t19 t18 vss rppd w=0.5u l=1.695u b=0
xu20 t20 t19 vss rppd w=0.5u l=1.695u b=0
xu21 t21 t20 vss rppd w=0.5u l=1.695u b=0
xu22 t22 t21 vss rppd w=0.5u l=1.695u b=0
xu23 t23 t22 vss rppd w=0.5u l=1.695u b=0
xu24 t24 t23 vss rppd w=0.5u l=1.695u b=0
xu25 t25 t24 vss rppd w=0.5u l=1.695u b=0
xu26 t26 t25 vss rppd w=0.5u l=1.695u b=0
xu27 t27 t26 vss rppd w=0.5u l=1.695u b=0
xu28 t28 t27 vss rppd w=0.5u l=1.695u b=0
xu29 t29 t28 vss rppd w=0.5u l=1.695u b=0
xu30 t30 t29 vss rppd w=0.5u l=1.695u b=0
xu31 t31 t30 vss rppd w=0.5u l=1.695u b=0
xrt vdd t31 vss rppd w=0.5u l=2892.6u b=0 ; 1.5 MOhm less the 31 units

* Hold vmid against the switches' charge
* Split the capacitance between the rails, so that vmid follows vdd/2 through supply steps.
xcm1 vmid vss cap_cmim w=26u l=26u ; 1 pF, a code change then moves vmid by 0.5 mV instead of 18 mV
xcm2 vmid vdd cap_cmim w=26u l=26u ; 1 pF

* Invert the code bits
xi0p code0b code0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi0n code0b code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi1p code1b code1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi1n code1b code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi2p code2b code2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi2n code2b code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi3p code3b code3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi3n code3b code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi4p code4b code4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi4n code4b code4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* Select tap[code] through five levels of NMOS switches, code0 at the taps
* The taps sit at 0.54 to 0.67 V, where one switch has under 80 kOhm at slow_cold and vdac drives only gates,
* so no switch needs a PMOS half.
xa0 na0 code0b vmid vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ; L = 0.3u, because the higher Vt at 0.13u gives 0.8 MOhm at slow_cold
xa1 na0 code0 t1 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa2 na1 code0b t2 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa3 na1 code0 t3 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa4 na2 code0b t4 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa5 na2 code0 t5 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa6 na3 code0b t6 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa7 na3 code0 t7 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa8 na4 code0b t8 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa9 na4 code0 t9 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa10 na5 code0b t10 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa11 na5 code0 t11 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa12 na6 code0b t12 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa13 na6 code0 t13 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa14 na7 code0b t14 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa15 na7 code0 t15 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa16 na8 code0b t16 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa17 na8 code0 t17 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa18 na9 code0b t18 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa19 na9 code0 t19 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa20 na10 code0b t20 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa21 na10 code0 t21 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa22 na11 code0b t22 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa23 na11 code0 t23 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa24 na12 code0b t24 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa25 na12 code0 t25 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa26 na13 code0b t26 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa27 na13 code0 t27 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa28 na14 code0b t28 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa29 na14 code0 t29 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa30 na15 code0b t30 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xa31 na15 code0 t31 vss sg13_lv_nmos w=0.3u l=0.3u ng=1

xb0 nb0 code1b na0 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xb1 nb0 code1 na1 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xb2 nb1 code1b na2 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xb3 nb1 code1 na3 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xb4 nb2 code1b na4 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xb5 nb2 code1 na5 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xb6 nb3 code1b na6 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xb7 nb3 code1 na7 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xb8 nb4 code1b na8 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xb9 nb4 code1 na9 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xb10 nb5 code1b na10 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xb11 nb5 code1 na11 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xb12 nb6 code1b na12 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xb13 nb6 code1 na13 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xb14 nb7 code1b na14 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xb15 nb7 code1 na15 vss sg13_lv_nmos w=0.3u l=0.3u ng=1

xc0 nc0 code2b nb0 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xc1 nc0 code2 nb1 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xc2 nc1 code2b nb2 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xc3 nc1 code2 nb3 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xc4 nc2 code2b nb4 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xc5 nc2 code2 nb5 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xc6 nc3 code2b nb6 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xc7 nc3 code2 nb7 vss sg13_lv_nmos w=0.3u l=0.3u ng=1

xd0 nd0 code3b nc0 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xd1 nd0 code3 nc1 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xd2 nd1 code3b nc2 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xd3 nd1 code3 nc3 vss sg13_lv_nmos w=0.3u l=0.3u ng=1

xe0 vdac code4b nd0 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xe1 vdac code4 nd1 vss sg13_lv_nmos w=0.3u l=0.3u ng=1

.ends kite_stimdac
