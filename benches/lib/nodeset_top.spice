* Nodesets of the top in its harness, written by benches/lib/nodesets.py (make nodesets) from the operating
* point at ss_cold, code 8: a starting point only, each bench guards the state it reaches.
.nodeset v(out_r)=0.316666
.nodeset v(out_s)=0.31681
.nodeset v(strip_f)=0.319635
.nodeset v(strip_s)=0.316763
.nodeset v(tb)=0.000143598
.nodeset v(tf)=0.316763
.nodeset v(tr)=0.000143598
.nodeset v(xdut.ibr)=0.862908
.nodeset v(xdut.ibs)=0.862908
.nodeset v(xdut.ir)=0.31662
.nodeset v(xdut.vbc)=0.335442
.nodeset v(xdut.vbp)=0.188727
.nodeset v(xdut.vgl)=0.661588
.nodeset v(xdut.vs)=0.188727
.nodeset v(xdut.xbufr.dd)=0.553094
.nodeset v(xdut.xbufr.gn)=0.55424
.nodeset v(xdut.xbufr.gp)=0.688579
.nodeset v(xdut.xbufr.inpf)=0.31662
.nodeset v(xdut.xbufr.nb)=0.642666
.nodeset v(xdut.xbufr.pd)=0.514864
.nodeset v(xdut.xbufr.t1)=0.982221
.nodeset v(xdut.xbufr.td)=1.07235
.nodeset v(xdut.xbufr.tu)=0.991491
.nodeset v(xdut.xbufr.u1)=0.563595
.nodeset v(xdut.xbufr.u2)=0.561529
.nodeset v(xdut.xbufr.xd)=0.560606
.nodeset v(xdut.xbufr.y)=0.313833
.nodeset v(xdut.xbufr.zc)=0.566719
.nodeset v(xdut.xbufr.zm)=0.688579
.nodeset v(xdut.xbufs.dd)=0.553093
.nodeset v(xdut.xbufs.gn)=0.554239
.nodeset v(xdut.xbufs.gp)=0.688573
.nodeset v(xdut.xbufs.inpf)=0.316763
.nodeset v(xdut.xbufs.nb)=0.642666
.nodeset v(xdut.xbufs.pd)=0.514864
.nodeset v(xdut.xbufs.t1)=0.982364
.nodeset v(xdut.xbufs.td)=1.07249
.nodeset v(xdut.xbufs.tu)=0.991631
.nodeset v(xdut.xbufs.u1)=0.563595
.nodeset v(xdut.xbufs.u2)=0.561529
.nodeset v(xdut.xbufs.xd)=0.560605
.nodeset v(xdut.xbufs.y)=0.313976
.nodeset v(xdut.xbufs.zc)=0.566717
.nodeset v(xdut.xbufs.zm)=0.688573
.nodeset v(xdut.xr)=0.566719
.nodeset v(xdut.xref.dm)=0.644663
.nodeset v(xdut.xref.dr)=0.700696
.nodeset v(xdut.xref.drx)=0.174569
.nodeset v(xdut.xref.e1)=0.77057
.nodeset v(xdut.xref.e2)=0.720925
.nodeset v(xdut.xref.ibrx)=0.186411
.nodeset v(xdut.xref.ibsx)=0.186411
.nodeset v(xdut.xref.m1)=1.10777
.nodeset v(xdut.xref.m2)=1.10778
.nodeset v(xdut.xref.mc)=1.1083
.nodeset v(xdut.xref.nd)=0.591617
.nodeset v(xdut.xref.ndx)=0.183279
.nodeset v(xdut.xref.r1)=0.75409
.nodeset v(xdut.xref.r1t)=0.770673
.nodeset v(xdut.xref.r2)=0.737507
.nodeset v(xdut.xref.rv1)=1.60647
.nodeset v(xdut.xref.rv10)=1.48471
.nodeset v(xdut.xref.rv11)=1.47118
.nodeset v(xdut.xref.rv12)=1.45765
.nodeset v(xdut.xref.rv13)=1.44412
.nodeset v(xdut.xref.rv14)=1.4306
.nodeset v(xdut.xref.rv15)=1.41707
.nodeset v(xdut.xref.rv16)=1.40354
.nodeset v(xdut.xref.rv17)=1.39001
.nodeset v(xdut.xref.rv18)=1.37648
.nodeset v(xdut.xref.rv19)=1.36295
.nodeset v(xdut.xref.rv2)=1.59294
.nodeset v(xdut.xref.rv20)=1.34942
.nodeset v(xdut.xref.rv21)=1.33589
.nodeset v(xdut.xref.rv22)=1.32236
.nodeset v(xdut.xref.rv23)=1.30884
.nodeset v(xdut.xref.rv24)=1.29531
.nodeset v(xdut.xref.rv25)=1.28178
.nodeset v(xdut.xref.rv26)=1.26825
.nodeset v(xdut.xref.rv27)=1.25472
.nodeset v(xdut.xref.rv28)=1.24119
.nodeset v(xdut.xref.rv29)=1.22766
.nodeset v(xdut.xref.rv3)=1.57941
.nodeset v(xdut.xref.rv30)=1.21413
.nodeset v(xdut.xref.rv31)=1.2006
.nodeset v(xdut.xref.rv32)=1.18708
.nodeset v(xdut.xref.rv33)=1.17355
.nodeset v(xdut.xref.rv34)=1.16002
.nodeset v(xdut.xref.rv35)=1.14649
.nodeset v(xdut.xref.rv36)=1.13296
.nodeset v(xdut.xref.rv37)=1.11943
.nodeset v(xdut.xref.rv4)=1.56588
.nodeset v(xdut.xref.rv5)=1.55236
.nodeset v(xdut.xref.rv6)=1.53883
.nodeset v(xdut.xref.rv7)=1.5253
.nodeset v(xdut.xref.rv8)=1.51177
.nodeset v(xdut.xref.rv9)=1.49824
.nodeset v(xdut.xref.rvb)=1.1059
.nodeset v(xdut.xref.spa)=1.56762
.nodeset v(xdut.xref.spb)=1.51135
.nodeset v(xdut.xref.spc)=1.45005
.nodeset v(xdut.xref.spd)=1.38191
.nodeset v(xdut.xref.spe)=1.30383
.nodeset v(xdut.xref.spf)=1.20957
.nodeset v(xdut.xref.spg)=1.08219
.nodeset v(xdut.xref.su)=0.000582093
.nodeset v(xdut.xref.tail)=0.29363
.nodeset v(xdut.xref.vnc)=0.739792
.nodeset v(xdut.xref.xr)=1.11079
.nodeset v(xdut.xref.xr1a.rb)=0.755204
.nodeset v(xdut.xref.xr1b.rb)=0.738622
.nodeset v(xdut.xref.xr1c.rb)=0.722039
.nodeset v(xdut.xref.xrv1.rb)=1.60738
.nodeset v(xdut.xref.xrv10.rb)=1.48562
.nodeset v(xdut.xref.xrv11.rb)=1.47209
.nodeset v(xdut.xref.xrv12.rb)=1.45856
.nodeset v(xdut.xref.xrv13.rb)=1.44503
.nodeset v(xdut.xref.xrv14.rb)=1.4315
.nodeset v(xdut.xref.xrv15.rb)=1.41798
.nodeset v(xdut.xref.xrv16.rb)=1.40445
.nodeset v(xdut.xref.xrv17.rb)=1.39092
.nodeset v(xdut.xref.xrv18.rb)=1.37739
.nodeset v(xdut.xref.xrv19.rb)=1.36386
.nodeset v(xdut.xref.xrv2.rb)=1.59385
.nodeset v(xdut.xref.xrv20.rb)=1.35033
.nodeset v(xdut.xref.xrv21.rb)=1.3368
.nodeset v(xdut.xref.xrv22.rb)=1.32327
.nodeset v(xdut.xref.xrv23.rb)=1.30974
.nodeset v(xdut.xref.xrv24.rb)=1.29622
.nodeset v(xdut.xref.xrv25.rb)=1.28269
.nodeset v(xdut.xref.xrv26.rb)=1.26916
.nodeset v(xdut.xref.xrv27.rb)=1.25563
.nodeset v(xdut.xref.xrv28.rb)=1.2421
.nodeset v(xdut.xref.xrv29.rb)=1.22857
.nodeset v(xdut.xref.xrv3.rb)=1.58032
.nodeset v(xdut.xref.xrv30.rb)=1.21504
.nodeset v(xdut.xref.xrv31.rb)=1.20151
.nodeset v(xdut.xref.xrv32.rb)=1.18798
.nodeset v(xdut.xref.xrv33.rb)=1.17446
.nodeset v(xdut.xref.xrv34.rb)=1.16093
.nodeset v(xdut.xref.xrv35.rb)=1.1474
.nodeset v(xdut.xref.xrv36.rb)=1.13387
.nodeset v(xdut.xref.xrv37.rb)=1.12034
.nodeset v(xdut.xref.xrv38.rb)=1.10681
.nodeset v(xdut.xref.xrv4.rb)=1.56679
.nodeset v(xdut.xref.xrv5.rb)=1.55326
.nodeset v(xdut.xref.xrv6.rb)=1.53974
.nodeset v(xdut.xref.xrv7.rb)=1.52621
.nodeset v(xdut.xref.xrv8.rb)=1.51268
.nodeset v(xdut.xref.xrv9.rb)=1.49915
.nodeset v(xdut.xrref.n1)=0.21108
.nodeset v(xdut.xrref.n2)=0.10554
.nodeset v(xdut.xrref.xr1.rb)=0.218171
.nodeset v(xdut.xrref.xr2.rb)=0.112631
.nodeset v(xdut.xrref.xr3.rb)=0.0070908
.nodeset v(xdut.xs)=0.566717
.nodeset v(xrs.n1)=0.211223
.nodeset v(xrs.n2)=0.105683
.nodeset v(xrs.xr1.rb)=0.218314
.nodeset v(xrs.xr2.rb)=0.112774
.nodeset v(xrs.xr3.rb)=0.0072344
