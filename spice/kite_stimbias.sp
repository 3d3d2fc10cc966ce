* kite_stimbias current reference

.subckt kite_stimbias vb por vdd vss

* Generate the reference current
* Draw the pair in thick oxide. A thin-oxide pair reaches only about 60 mV of Vgs at fast_hot, which leaves
* its diode below 4 Ut, while the thick-oxide pair sits at 0.4 to 0.57 V and needs no cascodes.
xp1 vb vb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ; vb unit, 0.25 uA at tt
xp2 pair vb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ; matches xp1
xm1 pair pair vss vss sg13_hv_nmos w=80u l=2u ng=8 ; W/L 40, weak inversion at 0.25 uA
xm2a vb pair res vss sg13_hv_nmos w=80u l=2u ng=8 ; K = 4 as four separate copies of xm1
xm2b vb pair res vss sg13_hv_nmos w=80u l=2u ng=8 ; copy of xm1
xm2c vb pair res vss sg13_hv_nmos w=80u l=2u ng=8 ; copy of xm1
xm2d vb pair res vss sg13_hv_nmos w=80u l=2u ng=8 ; copy of xm1
xr res vss vss rppd w=0.5u l=303u b=0 ; 154 kOhm at tt, sets the 0.25 uA unit current with VR about 1.04 Ut ln 4

* Hold vb against the supply and the tail gates
xdec1 vb vdd cap_cmim w=26u l=26u ; 1 pF a unit, top plate on vb
xdec2 vb vdd cap_cmim w=26u l=26u ; xdec unit

* Start the reference
* The pull-up draws up to 14 nA from vb at fast_hot while it is closed. xsups opens it as ramp rises,
* so that iref reaches its final value at least 10 us before por falls.
xsup kick pair sup vdd sg13_lv_pmos w=0.15u l=50u ng=1 ; weak, so xsen pulls kick low once the reference runs
xsups sup ramp vb vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; opens once ramp is within one threshold of vb
xsen kick pair vss vss sg13_hv_nmos w=20u l=2u ng=2 ; a quarter of xm1, outruns xsup by far
xinj vb kick vss vss sg13_hv_nmos w=0.3u l=0.5u ng=1 ; thick oxide, leaks under 1 pA at fast_hot

* Time the power-on reset
xchg ramp vb vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ; 15 to 29 nA, por falls 39 to 53 us after kick
xrst ramp kick vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ; holds ramp low while the injector runs
xcap ramp vss cap_cmim w=26u l=26u ; 1 pF
xtp trip ramp vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ; trips near one threshold below vdd, after xsups has opened
xtn trip pair vss vss sg13_hv_nmos w=10u l=2u ng=1 ; an eighth of xm1, flows only while por is asserted
xfb ramp trip vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; snaps ramp to vdd after the trip
xi1p porb trip vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi1n porb trip vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi2p por porb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drives the level's buffers
xi2n por porb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends kite_stimbias
