* kite_pseudores
.subckt kite_pseudores a b vpr vdd vss
xe1 a  n1 vpr vfd vss kite_pseudores_element
xe2 n1 n2 vpr vfd vss kite_pseudores_element
xe3 n2 n3 vpr vfd vss kite_pseudores_element
xe4 n3 b  vpr vfd vss kite_pseudores_element

* follower drain rail
* Feed the follower drains one Vsg below vdd, because the gate-drain overlap of a follower with its drain on vdd tunnels picoamps into m when hot.
xfd vfd vfd vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ; diode for the four followers
.ends kite_pseudores

* one element with its level shifter
.subckt kite_pseudores_element a b vpr vfd vss
xa a g m m sg13_lv_pmos w=0.15u l=8u ng=1 ; weak, so that its zero-Vsg current stays under the target when hot
xb b g m m sg13_lv_pmos w=0.15u l=8u ng=1 ; matched to xa
xf vfd m g vss sg13_lv_nmos w=0.15u l=4u ng=1 ; narrowest, its gate leaks into m
xk g vpr vss vss sg13_lv_nmos w=0.3u l=60u ng=1
.ends kite_pseudores_element
