* kite_stim stimulator
.subckt kite_stim stim ret code0 code1 code2 code3 code4 cath anod dis en az vdd vss

* reference, DAC and pump
xbias vb por vdd vss kite_stimbias
xdac c0 c1 c2 c3 c4 vmid vdac vdd vss kite_stimdac
xpump stim ret vmid vdac ca an di wk za vb vdd vss kite_stimpump

* input buffers, two inverters each, so that every edge and its supply current come from transistors
* The first inverter is small, so that the source ahead of the pin sees a few femtofarads.
xi0n c0x code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum input load
xi0p c0x code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xo0n c0 c0x vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; drives one level of the DAC's tree
xo0p c0 c0x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xi1n c1x code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi1p c1x code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xo1n c1 c1x vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xo1p c1 c1x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xi2n c2x code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi2p c2x code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xo2n c2 c2x vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xo2p c2 c2x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xi3n c3x code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi3p c3x code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xo3n c3 c3x vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xo3p c3 c3x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xi4n c4x code4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi4p c4x code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xo4n c4 c4x vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xo4p c4 c4x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xicathn cax cath vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xicathp cax cath vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xocathn ca cax vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the V- swap and the wake keeper's latch
xocathp ca cax vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xianodn anx anod vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xianodp anx anod vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xoanodn an anx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the V+ swap
xoanodp an anx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xienn enx en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xienp enx en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xidisn disx dis vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xidisp disx dis vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xiazn azx az vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xiazp azx az vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xoazn za azx vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; drives the null's hold switch
xoazp za azx vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* power-on hold: the amplifiers stay off and the discharge switch on while por is asserted
* wk = nor(enx, por), di = nand(disx, porb)
xiporn porb por vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xiporp porb por vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xwk1 wkx enx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; series pair, twice the width
xwk2 wk por wkx vdd sg13_lv_pmos w=2u l=0.13u ng=1
xwk3 wk enx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xwk4 wk por vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdi1 di disx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdi2 di porb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdi3 di disx dix vss sg13_lv_nmos w=1u l=0.13u ng=1 ; series pair, twice the width
xdi4 dix porb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends kite_stim
