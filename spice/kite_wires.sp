* kite_wires
* Estimated wire loads of the cells that are not drawn yet, one group a cell.
* Delete a group when that cell's layout is extracted.
.subckt kite_wires inp inn xp xn out vbp vpr por vcm vsh vss
* kite_blank, the pins' routes to the series switches
xwbl_inp inp vss cparasitic c=10f
xwbl_inn inn vss cparasitic c=10f

* kite_inputdc
xwdc_xp xp vss cparasitic c=5f
xwdc_xn xn vss cparasitic c=5f
.ends kite_wires
