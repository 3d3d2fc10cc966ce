* kite_wires
* Estimated routes between the drawn leaf cells, from the floorplan of the assembled channel,
* at about 0.04 fF a micrometre of 0.3 um metal 2 or 3 to the substrate.
.subckt kite_wires inp inn ep en xp xn out vcm vsh vbp vbn vpr por vss
* pins to the series switches of kite_blank, 250 um each
xwinp inp vss cparasitic c=10f
xwinn inn vss cparasitic c=10f

* plates to the array across kite_blank's edge, 75 um each
xwep ep vss cparasitic c=3f
xwen en vss cparasitic c=3f

* array edge to the OTA, both pseudo-resistor stacks, kite_inputdc and kite_servo, 250 um each
xwxp xp vss cparasitic c=10f
xwxn xn vss cparasitic c=10f

* OTA to the C2 plates, PRn, kite_servo and the pin, 400 um
xwout out vss cparasitic c=16f
* fringe between out and xn where out passes behind a vss line, across C2
xwoutxn out xn cparasitic c=1f

* kite_vcm in the far corner to the array, PRp, kite_inputdc and kite_servo, 700 um
xwvcm vcm vss cparasitic c=28f

* bias lines from the far corner, 600 um each
xwvsh vsh vss cparasitic c=24f
xwvbp vbp vss cparasitic c=24f
xwvbn vbn vss cparasitic c=24f
xwvpr vpr vss cparasitic c=24f
xwpor por vss cparasitic c=24f
.ends kite_wires
