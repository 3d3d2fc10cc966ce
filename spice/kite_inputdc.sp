* kite_inputdc
.subckt kite_inputdc xp xn vcm vsh vshn por vdd vss
* gate-current shunts, four units of w=0.5u l=10u on each input, well on the input node
* Give each input a quarter of the W/L of eight vsh replica units, so that the inputs settle 34 to 49 mV closer to vcm and out clears the second stage's saturation voltage at the trough.
* Trim a quarter of the xp shunt, not the xn shunt: moving xp moves xn through the amplifier, which sets the xn shunt current against its fixed gate.
xshp vss vsh  xp xp sg13_lv_pmos w=1.5u l=10u ng=3 ; three fixed units
xtrim vss vshn xp xp sg13_lv_pmos w=0.5u l=10u ng=1 ; one unit on the servo, a quarter of the shunt keeps the servo margin
xshn vss vsh  xn xn sg13_lv_pmos w=2u l=10u ng=4 ; four fixed units, matches xshp and xtrim

* reset switches to vcm while por is asserted
* Reset xn as well, with a switch of about 3 MOhm, so that xn starts at vcm and the main loop stays closed through C2 above 1.3 kHz.
xrstp xp por vcm vss sg13_lv_nmos w=0.15u l=40u ng=1 ; about 3 MOhm, matched to xrstn
xrstn xn por vcm vss sg13_lv_nmos w=0.15u l=40u ng=1 ; about 3 MOhm, settles 41 pF in 0.12 ms
.ends kite_inputdc
