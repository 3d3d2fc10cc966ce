* kite_blank's phases at an operating point with blank high, where the closed-loop bench's sequencer holds it
* in reset; the channel's own nodesets hold blank low. sw and pg sit near |Vtp|, on the keeper and xpd.
* Written by hand; benches/shift_nodeset.py moves them to the bench's ground after the channel's.
.nodeset v(xlna.xfb.xblank.s)=0
.nodeset v(xlna.xfb_xblank_s)=0
.nodeset v(xlna.xfb.xblank.sb)={vdd}
.nodeset v(xlna.xfb_xblank_sb)={vdd}
.nodeset v(xlna.xfb.xblank.s1)={vdd}
.nodeset v(xlna.xfb_xblank_s1)={vdd}
.nodeset v(xlna.xfb.xblank.sd)=0
.nodeset v(xlna.xfb_xblank_sd)=0
.nodeset v(xlna.xfb.xblank.s2)={vdd}
.nodeset v(xlna.xfb_xblank_s2)={vdd}
.nodeset v(xlna.xfb.xblank.sdd)=0
.nodeset v(xlna.xfb_xblank_sdd)=0
.nodeset v(xlna.xfb.xblank.p)=0
.nodeset v(xlna.xfb_xblank_p)=0
.nodeset v(xlna.xfb.xblank.pa)={vdd}
.nodeset v(xlna.xfb_xblank_pa)={vdd}
.nodeset v(xlna.xfb.xblank.pb)={vdd}
.nodeset v(xlna.xfb_xblank_pb)={vdd}
.nodeset v(xlna.xfb.xblank.x)={vdd}
.nodeset v(xlna.xfb_xblank_x)={vdd}
.nodeset v(xlna.xfb.xblank.xa)={vdd}
.nodeset v(xlna.xfb_xblank_xa)={vdd}
.nodeset v(xlna.xfb.xblank.xd)={vdd}
.nodeset v(xlna.xfb_xblank_xd)={vdd}
.nodeset v(xlna.xfb.xblank.xdb)=0
.nodeset v(xlna.xfb_xblank_xdb)=0
.nodeset v(xlna.xfb.xblank.q)=0
.nodeset v(xlna.xfb_xblank_q)=0
.nodeset v(xlna.xfb.xblank.qa)={vdd}
.nodeset v(xlna.xfb_xblank_qa)={vdd}
.nodeset v(xlna.xfb.xblank.r)={vdd}
.nodeset v(xlna.xfb_xblank_r)={vdd}
.nodeset v(xlna.xfb.xblank.ra)=0
.nodeset v(xlna.xfb_xblank_ra)=0
.nodeset v(xlna.xfb.xblank.r1)=0
.nodeset v(xlna.xfb_xblank_r1)=0
.nodeset v(xlna.xfb.xblank.rd)={vdd}
.nodeset v(xlna.xfb_xblank_rd)={vdd}
.nodeset v(xlna.xfb.xblank.kick)=0
.nodeset v(xlna.xfb_xblank_kick)=0
.nodeset v(xlna.xfb.xblank.pkick)={vdd}
.nodeset v(xlna.xfb_xblank_pkick)={vdd}
.nodeset v(xlna.xfb.xblank.sa)={vdd}
.nodeset v(xlna.xfb_xblank_sa)={vdd}
.nodeset v(xlna.xfb.xblank.bb)=0
.nodeset v(xlna.xfb_xblank_bb)=0
.nodeset v(xlna.xfb.xblank.sw)=0.65
.nodeset v(xlna.xfb_xblank_sw)=0.65
.nodeset v(xlna.xfb.xblank.pg)=0.65
.nodeset v(xlna.xfb_xblank_pg)=0.65
