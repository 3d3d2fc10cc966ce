* kite_vcm common-mode reference

.subckt kite_vcm vcm vsh vbn por vdd vss

* Divide the supply
xr1 vdd top1 vss rhigh w=0.5u l=280u b=0 ; six near-equal segments, 5 MOhm in all
xr2 top1 top2 vss rhigh w=0.5u l=280u b=0 ; upper segment
xr3 top2 tap vss rhigh w=0.5u l=280u b=0 ; upper segment
xnd tap tap low vss sg13_lv_nmos w=2u l=1u ng=1 ; 0.4 of xsf at 0.4 of its current, so the Vgs cancel
xr4 low bottom1 vss rhigh w=0.5u l=300u b=0 ; longer, puts vcm at 0.50 V with 2 nA drawn by xfr
xr5 bottom1 bottom2 vss rhigh w=0.5u l=300u b=0 ; lower segment
xr6 bottom2 vss vss rhigh w=0.5u l=300u b=0 ; lower segment

* Filter the tap
* xfe copies the Vsg of xfr with its drain near its source, so its resistance is Ut over a twelfth of a unit current.
xfe gate fbias tap tap sg13_lv_pmos w=0.5u l=60u ng=1 ; a twelfth of an xfr unit, 15 GOhm at tt and 8 GOhm at fast_hot
xfr fbias fbias tap tap sg13_lv_pmos w=50u l=5u ng=100 ; 100 units of 20 pA, deep in weak inversion
xfs fbias sink vss vss sg13_lv_nmos w=0.3u l=60u ng=1 ; copy of xho, 2 nA
* The filter is 15 thick-oxide NMOS units of 10 x 45 um, gate on gate and channel on vss, in strong inversion at
* the tap (0.7 to 0.85 V): 3.3 to 3.9 fF/um2, 22 to 27 pF in all, and no MIM, so that the channel drawn whole keeps
* within the kit's recommended MIM area. Thick oxide draws no gate current in the kit's model.
xfc1 vss gate vss vss sg13_hv_nmos w=10u l=45u ng=1 ; the filter's corner rises as its capacitance falls from the 30 pF of MIM, to about 0.42 Hz at tt
xfc2 vss gate vss vss sg13_hv_nmos w=10u l=45u ng=1
xfc3 vss gate vss vss sg13_hv_nmos w=10u l=45u ng=1
xfc4 vss gate vss vss sg13_hv_nmos w=10u l=45u ng=1
xfc5 vss gate vss vss sg13_hv_nmos w=10u l=45u ng=1
xfc6 vss gate vss vss sg13_hv_nmos w=10u l=45u ng=1
xfc7 vss gate vss vss sg13_hv_nmos w=10u l=45u ng=1
xfc8 vss gate vss vss sg13_hv_nmos w=10u l=45u ng=1
xfc9 vss gate vss vss sg13_hv_nmos w=10u l=45u ng=1
xfc10 vss gate vss vss sg13_hv_nmos w=10u l=45u ng=1
xfc11 vss gate vss vss sg13_hv_nmos w=10u l=45u ng=1
xfc12 vss gate vss vss sg13_hv_nmos w=10u l=45u ng=1
xfc13 vss gate vss vss sg13_hv_nmos w=10u l=45u ng=1
xfc14 vss gate vss vss sg13_hv_nmos w=10u l=45u ng=1
xfc15 vss gate vss vss sg13_hv_nmos w=10u l=45u ng=1

* Short xfe while por is asserted
* The filter takes seconds to settle, so the switches hold gate on tap until por releases.
xfsn tap por gate vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; narrowest, its gate overlap draws 0.2 pA from gate when hot
xfsp gate porb tap tap sg13_lv_pmos w=0.15u l=0.5u ng=1 ; conducts where xfsn is weak at slow_cold, returns half of what xfsn draws
xfin porb por vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; long, little leakage when hot
xfip porb por vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ; drives the switch gate

* Buffer the filtered tap
* Drop the follower's drain below vdd, because with its drain on vdd the gate-drain tunnelling of xsf pushes 1.5 pA into gate at fast_hot.
xrd vdd drain vss rhigh w=0.5u l=85u b=0 ; 270 kOhm, drops 0.12 to 0.16 V, so xsf nearly cancels the switches' leakage
xsf drain gate vcm vss sg13_lv_nmos w=5u l=1u ng=1 ; wide for a small Vgs
xsk vcm vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 ; vbn unit, 0.5 uA
* Split the decoupling capacitor into four units of 20 um, 40 um a side in all, for the same reason.
xcd1 vcm vss cap_cmim w=20u l=20u ; 2.4 pF decoupling in all
xcd2 vcm vss cap_cmim w=20u l=20u
xcd3 vcm vss cap_cmim w=20u l=20u
xcd4 vcm vss cap_cmim w=20u l=20u

* Derive the replica current
xdv mirror vbn dtap vss sg13_lv_nmos w=2u l=80u ng=1 ; 50 nA, gains on the unit when cold
xdvs dtap vbn vss vss sg13_lv_nmos w=2u l=80u ng=1 ; second half of the stack
xpm mirror mirror vdd vdd sg13_lv_pmos w=12.5u l=5u ng=25 ; 25 fingers of 2 nA
xpo sink mirror vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1 ; one finger, 2 nA
* Keep the sink long, because a short thin-oxide NMOS leaks nanoamps at zero gate voltage when hot.
xhd sink sink vss vss sg13_lv_nmos w=0.3u l=60u ng=1 ; diode, about 0.1 V of Vgs at fast_hot
xho vsh sink vss vss sg13_lv_nmos w=0.3u l=60u ng=1 ; 2 nA from the replica

* Set the shunt gate
xrep vsh vsh vcm vcm sg13_lv_pmos w=100u l=5u ng=20 ; 200 units of w=0.5u l=5u at 10 pA each, four times the W/L of a shunt unit

.ends kite_vcm
