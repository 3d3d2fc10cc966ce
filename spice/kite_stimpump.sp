* kite_stimpump Howland current pump
.subckt kite_stimpump stim ret vmid vdac cath anod dis en az vb vdd vss

* logic complements
xic1 cathb cath vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xic2 cathb cath vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xia1 anodb anod vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xia2 anodb anod vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xid1 disb dis vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xid2 disb dis vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xie1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xie2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* phase swap at the buffer inputs
xsp1n inplus anod vdac vss sg13_lv_nmos w=1u l=0.13u ng=1 ; carries only a gate's charge
xsp1p inplus anodb vdac vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsp2n inplus anodb vmid vss sg13_lv_nmos w=1u l=0.13u ng=1
xsp2p inplus anod vmid vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsm1n inminus cath vdac vss sg13_lv_nmos w=1u l=0.13u ng=1
xsm1p inminus cathb vdac vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsm2n inminus cathb vmid vss sg13_lv_nmos w=1u l=0.13u ng=1
xsm2p inminus cath vmid vdd sg13_lv_pmos w=1u l=0.13u ng=1

* input buffers, pump amplifier and return buffer
* Each amplifier's two Miller capacitors sit beside it, from its output to the gates of its output stage,
* so that one drawn amplifier serves all four places.
xbufp inplus vplus vplus en vmid vmid gp_bufp gn_bufp vb vdd vss kite_stimamp
xccp_bufp vplus gp_bufp cap_cmim w=18u l=18u ; sets the phase edges
xccn_bufp vplus gn_bufp cap_cmim w=18u l=18u
xbufn inminus vminus vminus en vmid vmid gp_bufn gn_bufn vb vdd vss kite_stimamp
xccp_bufn vminus gp_bufn cap_cmim w=18u l=18u
xccn_bufn vminus gn_bufn cap_cmim w=18u l=18u
xpump pos neg drive en ret hold gp_pump gn_pump vb vdd vss kite_stimamp
xccp_pump drive gp_pump cap_cmim w=9.85u l=9.85u ; 60.4 deg into a short at fast_hot and the slowest edge 1.98 us at slow_hot on the drawn core; 9.5 um left 59.7 deg, 10 um 2.03 us
xccn_pump drive gn_pump cap_cmim w=9.85u l=9.85u
xret vmid ret ret en vmid vmid gp_ret gn_ret vb vdd vss kite_stimamp
xccp_ret ret gp_ret cap_cmim w=22u l=22u ; into a short its margin falls with a slower pump, so it is set with the pump's
xccn_ret ret gn_ret cap_cmim w=22u l=22u

* null of the code-0 current
* While az is high, with the wake keeper shorting the load and both inputs at vmid, the servo drives the
* hold until no current flows in Rs. The hold sits on the null port's inverting gate against ret, the hold
* capacitor's own plate, so that the correction moves with neither stim nor vmid. The servo is awake only
* while the wake keeper is, from the rise of en to the cathodic phase.
xnull drive stim hold ret az wk vb vdd vss kite_stimnull

* hold reset
* While en is low the hold sits at ret, so that each pulse's null starts from no correction and every
* operating point with the pump asleep has the hold defined. Open, it sees only the correction across it.
xrhn hold enb ret vss sg13_lv_nmos w=0.3u l=2u ng=1 ; long and narrow for its leakage while open, MOhms are enough in 7 ms
xrhp hold en ret vdd sg13_lv_pmos w=0.3u l=2u ng=1

* Howland network
xnet drive stim vminus vplus pos neg vss kite_stimnet

* keepers
* While en is low, ret's holds it at vmid, and stim's gives the load's DC-blocking capacitance a path to ret,
* so that the contacts sit at ret's level and each pulse starts from an uncharged load.
xkn ret enb vmid vss sg13_lv_nmos w=1u l=0.13u ng=1 ; a few kOhm against vmid's 0.75 MOhm
xkp ret en vmid vdd sg13_lv_pmos w=1u l=0.13u ng=1
xksn stim enb ret vss sg13_lv_nmos w=1u l=0.13u ng=1 ; a few kOhm beside the load's 1 kOhm, open while awake
xksp stim en ret vdd sg13_lv_pmos w=1u l=0.13u ng=1

* wake keeper
* From the rise of en until the cathodic phase a wide pair shorts stim to ret, so that the amplifiers' wake
* drives it and not the tissue: with stim free at en, the pump turned the return buffer's 50 mV kick into
* 100 uA through the load 10 us before blank (design notes, F90). A latch set by cath and reset by en's fall
* times it: kq = NOR(enb, kqb), kqb = NOR(cath, kq), and the pair is on while wk = NOR(enb, kq) is high.
* The pair stays open while en is low, where the 1 um keeper holds stim: closing it at en's fall onto the
* railed stim of an open load stopped the load bench with a time step too small at slow_cold (F90).
xkl1 kq enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum NOR gates, which drive gates only
xkl2 kq kqb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xkl3 kl1 enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; series pair, four times the NMOS
xkl4 kq kqb kl1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xkl5 kqb cath vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xkl6 kqb kq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xkl7 kl2 cath vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xkl8 kqb kq kl2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xkw1 wk enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xkw2 wk kq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xkw3 kw1 enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xkw4 wk kq kw1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xkw5 wkb wk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xkw6 wkb wk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xkr1 wk wks vss rppd w=0.5u l=375u b=0 ; about 200 kOhm, which slows the pair's gates to about 0.1 us; at 20 kOhm the
xkr2 wkb wkbs vss rppd w=0.5u l=375u b=0 ; transient still stopped with a time step too small at a rise of cath (F90)
xkwn stim wks ret vss sg13_lv_nmos w=400u l=0.13u ng=80 ; 13 Ohm at tt and 100 Ohm at slow_cold (at mid-supply, op), beside the load's 1 kOhm
xkwp stim wkbs ret vdd sg13_lv_pmos w=400u l=0.13u ng=80

* discharge switch
xdn stim dis ret vss sg13_lv_nmos w=20u l=0.13u ng=4 ; 2 kOhm at mid-supply at slow_cold, beside the load's 1 kOhm
xdp stim disb ret vdd sg13_lv_pmos w=20u l=0.13u ng=4
.ends
