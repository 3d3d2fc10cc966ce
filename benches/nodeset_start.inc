* Starting state of the temperature sweep of benches/gen_nodeset.py, a settled state of the channel at
* slow_cold taken from an earlier nodeset.inc. The generator reads it and never rewrites it.
.nodeset v(blank)=0
.nodeset v(cms)=0
.nodeset v(e1)=0
.nodeset v(e2)=0
.nodeset v(inn)=0
.nodeset v(inp)=0
.nodeset v(out)=0.417543
.nodeset v(xlna.por)=4.56605e-08
.nodeset v(xlna.vbn)=0.337322
.nodeset v(xlna.vbp)=0.612682
.nodeset v(xlna.vcm)=0.416348
.nodeset v(xlna.vpr)=0.199981
.nodeset v(xlna.vsh)=0.213288
.nodeset v(xlna.xbias.boost)=1.08
.nodeset v(xlna.xbias.cas)=0.504815
.nodeset v(xlna.xbias.inj)=0.0191716
.nodeset v(xlna.xbias.kick)=7.36589e-08
.nodeset v(xlna.xbias.mid)=0.192389
.nodeset v(xlna.xbias.pair)=0.188699
.nodeset v(xlna.xbias.pdiv)=0.769009
.nodeset v(xlna.xbias.porb)=1.08
.nodeset v(xlna.xbias.ramp)=1.08
.nodeset v(xlna.xbias.rep)=0.471102
.nodeset v(xlna.xbias.repd)=0.734662
.nodeset v(xlna.xbias.repg)=0.241141
.nodeset v(xlna.xbias.res)=0.0358063
.nodeset v(xlna.xbias.tap)=0.0435597
.nodeset v(xlna.xbias.trip)=8.01242e-06
.nodeset v(xlna.xbias.xr.dt)=0
.nodeset v(xlna.xbias.xr_dt)=0
.nodeset v(xlna.xfb.en)=0
.nodeset v(xlna.xfb.ep)=0
.nodeset v(xlna.xfb.vbal)=0.191642
.nodeset v(xlna.xfb.vsg)=0.197427
.nodeset v(xlna.xfb.vshn)=0.244257
.nodeset v(xlna.xfb.xblank.bb)=1.08
.nodeset v(xlna.xfb.xblank.bn)=0
.nodeset v(xlna.xfb.xblank.bp)=0
.nodeset v(xlna.xfb.xblank.r)=1.62976e-08
.nodeset v(xlna.xfb.xblank.r1)=1.08
.nodeset v(xlna.xfb.xblank.rd)=2.35005e-07
.nodeset v(xlna.xfb.xblank.rd1)=1.08
.nodeset v(xlna.xfb.xblank.rdd)=1.70006e-07
.nodeset v(xlna.xfb.xblank.rx)=1.0425
.nodeset v(xlna.xfb.xblank.s)=1.08
.nodeset v(xlna.xfb.xblank.s1)=2.35006e-07
.nodeset v(xlna.xfb.xblank.sd)=1.08
.nodeset v(xlna.xfb.xblank.sx)=1.08
.nodeset v(xlna.xfb.xdc.sf)=0.040075
.nodeset v(xlna.xfb.xdc.sq)=0.0404995
.nodeset v(xlna.xfb.xdc.vbot)=0.351719
.nodeset v(xlna.xfb.xdc.vmid)=0.583329
.nodeset v(xlna.xfb.xdc.vtop)=0.814822
.nodeset v(xlna.xfb.xdc.vtrim)=0.585163
.nodeset v(xlna.xfb.xprn.n1)=0.416828
.nodeset v(xlna.xfb.xprn.n2)=0.416376
.nodeset v(xlna.xfb.xprn.n3)=0.416615
.nodeset v(xlna.xfb.xprn.vfd)=0.74149
.nodeset v(xlna.xfb.xprn.xe1.g)=0.193729
.nodeset v(xlna.xfb.xprn.xe1_g)=0.193729
.nodeset v(xlna.xfb.xprn.xe1.m)=0.417266
.nodeset v(xlna.xfb.xprn.xe1_m)=0.417266
.nodeset v(xlna.xfb.xprn.xe2.g)=0.193023
.nodeset v(xlna.xfb.xprn.xe2_g)=0.193023
.nodeset v(xlna.xfb.xprn.xe2.m)=0.416464
.nodeset v(xlna.xfb.xprn.xe2_m)=0.416464
.nodeset v(xlna.xfb.xprn.xe3.g)=0.192928
.nodeset v(xlna.xfb.xprn.xe3_g)=0.192928
.nodeset v(xlna.xfb.xprn.xe3.m)=0.416357
.nodeset v(xlna.xfb.xprn.xe3_m)=0.416357
.nodeset v(xlna.xfb.xprn.xe4.g)=0.193446
.nodeset v(xlna.xfb.xprn.xe4_g)=0.193446
.nodeset v(xlna.xfb.xprn.xe4.m)=0.416945
.nodeset v(xlna.xfb.xprn.xe4_m)=0.416945
.nodeset v(xlna.xfb.xprp.n1)=0.416548
.nodeset v(xlna.xfb.xprp.n2)=0.415789
.nodeset v(xlna.xfb.xprp.n3)=0.415723
.nodeset v(xlna.xfb.xprp.vfd)=0.741494
.nodeset v(xlna.xfb.xprp.xe1.g)=0.19362
.nodeset v(xlna.xfb.xprp.xe1_g)=0.19362
.nodeset v(xlna.xfb.xprp.xe1.m)=0.417143
.nodeset v(xlna.xfb.xprp.xe1_m)=0.417143
.nodeset v(xlna.xfb.xprp.xe2.g)=0.192643
.nodeset v(xlna.xfb.xprp.xe2_g)=0.192643
.nodeset v(xlna.xfb.xprp.xe2.m)=0.416033
.nodeset v(xlna.xfb.xprp.xe2_m)=0.416033
.nodeset v(xlna.xfb.xprp.xe3.g)=0.192277
.nodeset v(xlna.xfb.xprp.xe3_g)=0.192277
.nodeset v(xlna.xfb.xprp.xe3.m)=0.415617
.nodeset v(xlna.xfb.xprp.xe3_m)=0.415617
.nodeset v(xlna.xfb.xprp.xe4.g)=0.192525
.nodeset v(xlna.xfb.xprp.xe4_g)=0.192525
.nodeset v(xlna.xfb.xprp.xe4.m)=0.415898
.nodeset v(xlna.xfb.xprp.xe4_m)=0.415898
.nodeset v(xlna.xfb.xservo.e1)=0.416529
.nodeset v(xlna.xfb.xservo.e2)=0.415777
.nodeset v(xlna.xfb.xservo.e3)=0.415716
.nodeset v(xlna.xfb.xservo.pb)=0.758336
.nodeset v(xlna.xfb.xservo.porb)=1.08
.nodeset v(xlna.xfb.xservo.sumn)=0.414085
.nodeset v(xlna.xfb.xservo.sump)=0.414443
.nodeset v(xlna.xfb.xservo.vfd)=0.741503
.nodeset v(xlna.xfb.xservo.xcentre.d1)=0.570748
.nodeset v(xlna.xfb.xservo.xcentre_d1)=0.570748
.nodeset v(xlna.xfb.xservo.xcentre.d1x)=0.228702
.nodeset v(xlna.xfb.xservo.xcentre_d1x)=0.228702
.nodeset v(xlna.xfb.xservo.xcentre.d2)=0.197426
.nodeset v(xlna.xfb.xservo.xcentre_d2)=0.197426
.nodeset v(xlna.xfb.xservo.xcentre.q1)=0.414675
.nodeset v(xlna.xfb.xservo.xcentre_q1)=0.414675
.nodeset v(xlna.xfb.xservo.xcentre.q2)=0.413689
.nodeset v(xlna.xfb.xservo.xcentre_q2)=0.413689
.nodeset v(xlna.xfb.xservo.xcentre.q3)=0.413398
.nodeset v(xlna.xfb.xservo.xcentre_q3)=0.413398
.nodeset v(xlna.xfb.xservo.xcentre.r1)=0.416074
.nodeset v(xlna.xfb.xservo.xcentre_r1)=0.416074
.nodeset v(xlna.xfb.xservo.xcentre.r2)=0.414838
.nodeset v(xlna.xfb.xservo.xcentre_r2)=0.414838
.nodeset v(xlna.xfb.xservo.xcentre.r3)=0.414293
.nodeset v(xlna.xfb.xservo.xcentre_r3)=0.414293
.nodeset v(xlna.xfb.xservo.xcentre.refin)=0.413804
.nodeset v(xlna.xfb.xservo.xcentre_refin)=0.413804
.nodeset v(xlna.xfb.xservo.xcentre.t)=0.774739
.nodeset v(xlna.xfb.xservo.xcentre_t)=0.774739
.nodeset v(xlna.xfb.xservo.xcentre.xq1.g)=0.192075
.nodeset v(xlna.xfb.xservo.xcentre_xq1_g)=0.192075
.nodeset v(xlna.xfb.xservo.xcentre.xq1.m)=0.415387
.nodeset v(xlna.xfb.xservo.xcentre_xq1_m)=0.415387
.nodeset v(xlna.xfb.xservo.xcentre.xq2.g)=0.190896
.nodeset v(xlna.xfb.xservo.xcentre_xq2_g)=0.190896
.nodeset v(xlna.xfb.xservo.xcentre.xq2.m)=0.414048
.nodeset v(xlna.xfb.xservo.xcentre_xq2_m)=0.414048
.nodeset v(xlna.xfb.xservo.xcentre.xq3.g)=0.190329
.nodeset v(xlna.xfb.xservo.xcentre_xq3_g)=0.190329
.nodeset v(xlna.xfb.xservo.xcentre.xq3.m)=0.413404
.nodeset v(xlna.xfb.xservo.xcentre_xq3_m)=0.413404
.nodeset v(xlna.xfb.xservo.xcentre.xq4.g)=0.19038
.nodeset v(xlna.xfb.xservo.xcentre_xq4_g)=0.19038
.nodeset v(xlna.xfb.xservo.xcentre.xq4.m)=0.413462
.nodeset v(xlna.xfb.xservo.xcentre_xq4_m)=0.413462
.nodeset v(xlna.xfb.xservo.xcentre.xr1.g)=0.193419
.nodeset v(xlna.xfb.xservo.xcentre_xr1_g)=0.193419
.nodeset v(xlna.xfb.xservo.xcentre.xr1.m)=0.416914
.nodeset v(xlna.xfb.xservo.xcentre_xr1_m)=0.416914
.nodeset v(xlna.xfb.xservo.xcentre.xr2.g)=0.19202
.nodeset v(xlna.xfb.xservo.xcentre_xr2_g)=0.19202
.nodeset v(xlna.xfb.xservo.xcentre.xr2.m)=0.415325
.nodeset v(xlna.xfb.xservo.xcentre_xr2_m)=0.415325
.nodeset v(xlna.xfb.xservo.xcentre.xr3.g)=0.19123
.nodeset v(xlna.xfb.xservo.xcentre_xr3_g)=0.19123
.nodeset v(xlna.xfb.xservo.xcentre.xr3.m)=0.414428
.nodeset v(xlna.xfb.xservo.xcentre_xr3_m)=0.414428
.nodeset v(xlna.xfb.xservo.xcentre.xr4.g)=0.191055
.nodeset v(xlna.xfb.xservo.xcentre_xr4_g)=0.191055
.nodeset v(xlna.xfb.xservo.xcentre.xr4.m)=0.414228
.nodeset v(xlna.xfb.xservo.xcentre_xr4_m)=0.414228
.nodeset v(xlna.xfb.xservo.xd1.g)=0.193601
.nodeset v(xlna.xfb.xservo.xd1_g)=0.193601
.nodeset v(xlna.xfb.xservo.xd1.m)=0.417121
.nodeset v(xlna.xfb.xservo.xd1_m)=0.417121
.nodeset v(xlna.xfb.xservo.xd2.g)=0.192629
.nodeset v(xlna.xfb.xservo.xd2_g)=0.192629
.nodeset v(xlna.xfb.xservo.xd2.m)=0.416017
.nodeset v(xlna.xfb.xservo.xd2_m)=0.416017
.nodeset v(xlna.xfb.xservo.xd3.g)=0.192269
.nodeset v(xlna.xfb.xservo.xd3_g)=0.192269
.nodeset v(xlna.xfb.xservo.xd3.m)=0.415608
.nodeset v(xlna.xfb.xservo.xd3_m)=0.415608
.nodeset v(xlna.xfb.xservo.xd4.g)=0.192522
.nodeset v(xlna.xfb.xservo.xd4_g)=0.192522
.nodeset v(xlna.xfb.xservo.xd4.m)=0.415895
.nodeset v(xlna.xfb.xservo.xd4_m)=0.415895
.nodeset v(xlna.xfb.xservo.xtrim.d1)=0.570312
.nodeset v(xlna.xfb.xservo.xtrim_d1)=0.570312
.nodeset v(xlna.xfb.xservo.xtrim.d1x)=0.228456
.nodeset v(xlna.xfb.xservo.xtrim_d1x)=0.228456
.nodeset v(xlna.xfb.xservo.xtrim.d2)=0.244257
.nodeset v(xlna.xfb.xservo.xtrim_d2)=0.244257
.nodeset v(xlna.xfb.xservo.xtrim.q1)=0.414688
.nodeset v(xlna.xfb.xservo.xtrim_q1)=0.414688
.nodeset v(xlna.xfb.xservo.xtrim.q2)=0.413714
.nodeset v(xlna.xfb.xservo.xtrim_q2)=0.413714
.nodeset v(xlna.xfb.xservo.xtrim.q3)=0.413436
.nodeset v(xlna.xfb.xservo.xtrim_q3)=0.413436
.nodeset v(xlna.xfb.xservo.xtrim.r1)=0.415647
.nodeset v(xlna.xfb.xservo.xtrim_r1)=0.415647
.nodeset v(xlna.xfb.xservo.xtrim.r2)=0.414433
.nodeset v(xlna.xfb.xservo.xtrim_r2)=0.414433
.nodeset v(xlna.xfb.xservo.xtrim.r3)=0.413911
.nodeset v(xlna.xfb.xservo.xtrim_r3)=0.413911
.nodeset v(xlna.xfb.xservo.xtrim.refin)=0.413855
.nodeset v(xlna.xfb.xservo.xtrim_refin)=0.413855
.nodeset v(xlna.xfb.xservo.xtrim.t)=0.774593
.nodeset v(xlna.xfb.xservo.xtrim_t)=0.774593
.nodeset v(xlna.xfb.xservo.xtrim.xq1.g)=0.19208
.nodeset v(xlna.xfb.xservo.xtrim_xq1_g)=0.19208
.nodeset v(xlna.xfb.xservo.xtrim.xq1.m)=0.415393
.nodeset v(xlna.xfb.xservo.xtrim_xq1_m)=0.415393
.nodeset v(xlna.xfb.xservo.xtrim.xq2.g)=0.190912
.nodeset v(xlna.xfb.xservo.xtrim_xq2_g)=0.190912
.nodeset v(xlna.xfb.xservo.xtrim.xq2.m)=0.414066
.nodeset v(xlna.xfb.xservo.xtrim_xq2_m)=0.414066
.nodeset v(xlna.xfb.xservo.xtrim.xq3.g)=0.190357
.nodeset v(xlna.xfb.xservo.xtrim_xq3_g)=0.190357
.nodeset v(xlna.xfb.xservo.xtrim.xq3.m)=0.413436
.nodeset v(xlna.xfb.xservo.xtrim_xq3_m)=0.413436
.nodeset v(xlna.xfb.xservo.xtrim.xq4.g)=0.190419
.nodeset v(xlna.xfb.xservo.xtrim_xq4_g)=0.190419
.nodeset v(xlna.xfb.xservo.xtrim.xq4.m)=0.413506
.nodeset v(xlna.xfb.xservo.xtrim_xq4_m)=0.413506
.nodeset v(xlna.xfb.xservo.xtrim.xr1.g)=0.193033
.nodeset v(xlna.xfb.xservo.xtrim_xr1_g)=0.193033
.nodeset v(xlna.xfb.xservo.xtrim.xr1.m)=0.416476
.nodeset v(xlna.xfb.xservo.xtrim_xr1_m)=0.416476
.nodeset v(xlna.xfb.xservo.xtrim.xr2.g)=0.191654
.nodeset v(xlna.xfb.xservo.xtrim_xr2_g)=0.191654
.nodeset v(xlna.xfb.xservo.xtrim.xr2.m)=0.414909
.nodeset v(xlna.xfb.xservo.xtrim_xr2_m)=0.414909
.nodeset v(xlna.xfb.xservo.xtrim.xr3.g)=0.190884
.nodeset v(xlna.xfb.xservo.xtrim_xr3_g)=0.190884
.nodeset v(xlna.xfb.xservo.xtrim.xr3.m)=0.414034
.nodeset v(xlna.xfb.xservo.xtrim_xr3_m)=0.414034
.nodeset v(xlna.xfb.xservo.xtrim.xr4.g)=0.190729
.nodeset v(xlna.xfb.xservo.xtrim_xr4_g)=0.190729
.nodeset v(xlna.xfb.xservo.xtrim.xr4.m)=0.413859
.nodeset v(xlna.xfb.xservo.xtrim_xr4_m)=0.413859
.nodeset v(xlna.xn)=0.417967
.nodeset v(xlna.xota.cs)=0.758624
.nodeset v(xlna.xota.n1)=0.230284
.nodeset v(xlna.xota.nd)=0.232246
.nodeset v(xlna.xp)=0.417992
.nodeset v(xlna.xvcm.bottom1)=0.265297
.nodeset v(xlna.xvcm.bottom2)=0.132648
.nodeset v(xlna.xvcm.drain)=0.964057
.nodeset v(xlna.xvcm.dtap)=0.0434243
.nodeset v(xlna.xvcm.fbias)=0.479662
.nodeset v(xlna.xvcm.gate)=0.701818
.nodeset v(xlna.xvcm.low)=0.397945
.nodeset v(xlna.xvcm.mirror)=0.728661
.nodeset v(xlna.xvcm.porb)=1.08
.nodeset v(xlna.xvcm.sink)=0.233038
.nodeset v(xlna.xvcm.tap)=0.701423
.nodeset v(xlna.xvcm.top1)=0.953808
.nodeset v(xlna.xvcm.top2)=0.827615
.nodeset v(xlna.xvcm.xr1.dt)=0
.nodeset v(xlna.xvcm.xr1_dt)=0
.nodeset v(xlna.xvcm.xr2.dt)=0
.nodeset v(xlna.xvcm.xr2_dt)=0
.nodeset v(xlna.xvcm.xr3.dt)=0
.nodeset v(xlna.xvcm.xr3_dt)=0
.nodeset v(xlna.xvcm.xr4.dt)=0
.nodeset v(xlna.xvcm.xr4_dt)=0
.nodeset v(xlna.xvcm.xr5.dt)=0
.nodeset v(xlna.xvcm.xr5_dt)=0
.nodeset v(xlna.xvcm.xr6.dt)=0
.nodeset v(xlna.xvcm.xr6_dt)=0
.nodeset v(xlna.xvcm.xrd.dt)=0
.nodeset v(xlna.xvcm.xrd_dt)=0
