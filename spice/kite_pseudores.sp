* kite_pseudores
.subckt kite_pseudores a b vpr vdd vss
xe1 a  n1 vpr vdd vss kite_pseudores_element
xe2 n1 n2 vpr vdd vss kite_pseudores_element
xe3 n2 n3 vpr vdd vss kite_pseudores_element
xe4 n3 b  vpr vdd vss kite_pseudores_element
.ends kite_pseudores

* one element with its level shifter
.subckt kite_pseudores_element a b vpr vdd vss
xa a g m m sg13_lv_pmos w=1u l=4u ng=1
xb b g m m sg13_lv_pmos w=1u l=4u ng=1
xf vdd m g vss sg13_lv_nmos w=0.5u l=4u ng=1
xk g vpr vss vss sg13_lv_nmos w=0.3u l=60u ng=1
.ends kite_pseudores_element
