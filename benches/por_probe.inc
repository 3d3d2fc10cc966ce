* por probe
* An extracted kite_bias renumbers its devices, so the benches read por at the gate of a device of their own.
* Its drain and source sit on ground, so it only adds a few fF to the logic-level por.
xporprobe 0 xlna.por 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
