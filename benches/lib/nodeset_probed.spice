* Nodesets of the stability bench's probed copy, written by benches/lib/nodesets.py (make nodesets) from the operating
* point at ss_cold, code 8: a starting point only, each bench guards the state it reaches.
.nodeset v(pccx_r)=0.566719
.nodeset v(pccx_s)=0.566717
.nodeset v(peao)=0.661588
.nodeset v(pfbd_r)=0.316666
.nodeset v(pfbd_s)=0.31681
.nodeset v(pfbu_r)=0.316666
.nodeset v(pfbu_s)=0.31681
.nodeset v(pibr)=0.862908
.nodeset v(pibs)=0.862908
.nodeset v(pinn_r)=0.316666
.nodeset v(pinn_s)=0.31681
.nodeset v(pir)=0.31662
.nodeset v(pj_r)=0.316666
.nodeset v(pj_s)=0.31681
.nodeset v(pogr)=0
.nodeset v(pogs)=0
.nodeset v(pout_r)=0.316666
.nodeset v(pout_s)=0.31681
.nodeset v(pstrip_f)=0.319635
.nodeset v(pstrip_s)=0.316763
.nodeset v(ptb)=0.000143598
.nodeset v(ptf)=0.316763
.nodeset v(ptr)=0.000143598
.nodeset v(pvbc)=0.335442
.nodeset v(pvbp)=0.188727
.nodeset v(pvgl)=0.661588
.nodeset v(pvs)=0.188727
.nodeset v(pvsr)=0.188727
.nodeset v(px_r)=0.566719
.nodeset v(px_s)=0.566717
.nodeset v(xpbufr.dd)=0.553094
.nodeset v(xpbufr.gn)=0.55424
.nodeset v(xpbufr.gp)=0.688579
.nodeset v(xpbufr.inpf)=0.31662
.nodeset v(xpbufr.nb)=0.642666
.nodeset v(xpbufr.pd)=0.514864
.nodeset v(xpbufr.t1)=0.982221
.nodeset v(xpbufr.td)=1.07235
.nodeset v(xpbufr.tu)=0.991491
.nodeset v(xpbufr.u1)=0.563595
.nodeset v(xpbufr.u2)=0.561529
.nodeset v(xpbufr.xd)=0.560606
.nodeset v(xpbufr.y)=0.313833
.nodeset v(xpbufr.zc)=0.566719
.nodeset v(xpbufr.zm)=0.688579
.nodeset v(xpbufs.dd)=0.553093
.nodeset v(xpbufs.gn)=0.554239
.nodeset v(xpbufs.gp)=0.688573
.nodeset v(xpbufs.inpf)=0.316763
.nodeset v(xpbufs.nb)=0.642666
.nodeset v(xpbufs.pd)=0.514864
.nodeset v(xpbufs.t1)=0.982364
.nodeset v(xpbufs.td)=1.07249
.nodeset v(xpbufs.tu)=0.991631
.nodeset v(xpbufs.u1)=0.563595
.nodeset v(xpbufs.u2)=0.561529
.nodeset v(xpbufs.xd)=0.560605
.nodeset v(xpbufs.y)=0.313976
.nodeset v(xpbufs.zc)=0.566717
.nodeset v(xpbufs.zm)=0.688573
.nodeset v(xpref.dm)=0.644663
.nodeset v(xpref.dr)=0.700696
.nodeset v(xpref.drx)=0.174569
.nodeset v(xpref.e1)=0.77057
.nodeset v(xpref.e2)=0.720925
.nodeset v(xpref.ibrx)=0.186411
.nodeset v(xpref.ibsx)=0.186411
.nodeset v(xpref.m1)=1.10777
.nodeset v(xpref.m2)=1.10778
.nodeset v(xpref.mc)=1.1083
.nodeset v(xpref.nd)=0.591617
.nodeset v(xpref.ndx)=0.183279
.nodeset v(xpref.r1)=0.75409
.nodeset v(xpref.r1t)=0.770673
.nodeset v(xpref.r2)=0.737507
.nodeset v(xpref.rv1)=1.60647
.nodeset v(xpref.rv10)=1.48471
.nodeset v(xpref.rv11)=1.47118
.nodeset v(xpref.rv12)=1.45765
.nodeset v(xpref.rv13)=1.44412
.nodeset v(xpref.rv14)=1.4306
.nodeset v(xpref.rv15)=1.41707
.nodeset v(xpref.rv16)=1.40354
.nodeset v(xpref.rv17)=1.39001
.nodeset v(xpref.rv18)=1.37648
.nodeset v(xpref.rv19)=1.36295
.nodeset v(xpref.rv2)=1.59294
.nodeset v(xpref.rv20)=1.34942
.nodeset v(xpref.rv21)=1.33589
.nodeset v(xpref.rv22)=1.32236
.nodeset v(xpref.rv23)=1.30884
.nodeset v(xpref.rv24)=1.29531
.nodeset v(xpref.rv25)=1.28178
.nodeset v(xpref.rv26)=1.26825
.nodeset v(xpref.rv27)=1.25472
.nodeset v(xpref.rv28)=1.24119
.nodeset v(xpref.rv29)=1.22766
.nodeset v(xpref.rv3)=1.57941
.nodeset v(xpref.rv30)=1.21413
.nodeset v(xpref.rv31)=1.2006
.nodeset v(xpref.rv32)=1.18708
.nodeset v(xpref.rv33)=1.17355
.nodeset v(xpref.rv34)=1.16002
.nodeset v(xpref.rv35)=1.14649
.nodeset v(xpref.rv36)=1.13296
.nodeset v(xpref.rv37)=1.11943
.nodeset v(xpref.rv4)=1.56588
.nodeset v(xpref.rv5)=1.55236
.nodeset v(xpref.rv6)=1.53883
.nodeset v(xpref.rv7)=1.5253
.nodeset v(xpref.rv8)=1.51177
.nodeset v(xpref.rv9)=1.49824
.nodeset v(xpref.rvb)=1.1059
.nodeset v(xpref.spa)=1.56762
.nodeset v(xpref.spb)=1.51135
.nodeset v(xpref.spc)=1.45005
.nodeset v(xpref.spd)=1.38191
.nodeset v(xpref.spe)=1.30383
.nodeset v(xpref.spf)=1.20957
.nodeset v(xpref.spg)=1.08219
.nodeset v(xpref.su)=0.000582093
.nodeset v(xpref.tail)=0.29363
.nodeset v(xpref.vnc)=0.739792
.nodeset v(xpref.xr)=1.11079
.nodeset v(xpref.xr1a.rb)=0.755204
.nodeset v(xpref.xr1b.rb)=0.738622
.nodeset v(xpref.xr1c.rb)=0.722039
.nodeset v(xpref.xrv1.rb)=1.60738
.nodeset v(xpref.xrv10.rb)=1.48562
.nodeset v(xpref.xrv11.rb)=1.47209
.nodeset v(xpref.xrv12.rb)=1.45856
.nodeset v(xpref.xrv13.rb)=1.44503
.nodeset v(xpref.xrv14.rb)=1.4315
.nodeset v(xpref.xrv15.rb)=1.41798
.nodeset v(xpref.xrv16.rb)=1.40445
.nodeset v(xpref.xrv17.rb)=1.39092
.nodeset v(xpref.xrv18.rb)=1.37739
.nodeset v(xpref.xrv19.rb)=1.36386
.nodeset v(xpref.xrv2.rb)=1.59385
.nodeset v(xpref.xrv20.rb)=1.35033
.nodeset v(xpref.xrv21.rb)=1.3368
.nodeset v(xpref.xrv22.rb)=1.32327
.nodeset v(xpref.xrv23.rb)=1.30974
.nodeset v(xpref.xrv24.rb)=1.29622
.nodeset v(xpref.xrv25.rb)=1.28269
.nodeset v(xpref.xrv26.rb)=1.26916
.nodeset v(xpref.xrv27.rb)=1.25563
.nodeset v(xpref.xrv28.rb)=1.2421
.nodeset v(xpref.xrv29.rb)=1.22857
.nodeset v(xpref.xrv3.rb)=1.58032
.nodeset v(xpref.xrv30.rb)=1.21504
.nodeset v(xpref.xrv31.rb)=1.20151
.nodeset v(xpref.xrv32.rb)=1.18798
.nodeset v(xpref.xrv33.rb)=1.17446
.nodeset v(xpref.xrv34.rb)=1.16093
.nodeset v(xpref.xrv35.rb)=1.1474
.nodeset v(xpref.xrv36.rb)=1.13387
.nodeset v(xpref.xrv37.rb)=1.12034
.nodeset v(xpref.xrv38.rb)=1.10681
.nodeset v(xpref.xrv4.rb)=1.56679
.nodeset v(xpref.xrv5.rb)=1.55326
.nodeset v(xpref.xrv6.rb)=1.53974
.nodeset v(xpref.xrv7.rb)=1.52621
.nodeset v(xpref.xrv8.rb)=1.51268
.nodeset v(xpref.xrv9.rb)=1.49915
.nodeset v(xprref.n1)=0.21108
.nodeset v(xprref.n2)=0.10554
.nodeset v(xprref.xr1.rb)=0.218171
.nodeset v(xprref.xr2.rb)=0.112631
.nodeset v(xprref.xr3.rb)=0.0070908
.nodeset v(xprs.n1)=0.211223
.nodeset v(xprs.n2)=0.105683
.nodeset v(xprs.xr1.rb)=0.218314
.nodeset v(xprs.xr2.rb)=0.112774
.nodeset v(xprs.xr3.rb)=0.0072344
