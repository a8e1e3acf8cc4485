* Nodesets of the top in its harness, written by benches/lib/nodesets.py (make nodesets) from the operating
* point at ss_cold, code 8: a starting point only, each bench guards the state it reaches.
.nodeset v(out_r)=0.31543
.nodeset v(out_s)=0.315573
.nodeset v(strip_f)=0.318384
.nodeset v(strip_s)=0.315524
.nodeset v(tb)=0.000143036
.nodeset v(tf)=0.315524
.nodeset v(tr)=0.000143036
.nodeset v(xdut.ibr)=0.864428
.nodeset v(xdut.ibs)=0.864428
.nodeset v(xdut.ir)=0.315381
.nodeset v(xdut.vbc)=0.34973
.nodeset v(xdut.vbp)=0.189319
.nodeset v(xdut.vgl)=0.661521
.nodeset v(xdut.vs)=0.189319
.nodeset v(xdut.xbufr.dd)=0.550947
.nodeset v(xdut.xbufr.gn)=0.552007
.nodeset v(xdut.xbufr.gp)=0.691413
.nodeset v(xdut.xbufr.nb)=0.641953
.nodeset v(xdut.xbufr.pd)=0.54306
.nodeset v(xdut.xbufr.t1)=0.980694
.nodeset v(xdut.xbufr.td)=1.03605
.nodeset v(xdut.xbufr.tu)=0.95697
.nodeset v(xdut.xbufr.u1)=0.538918
.nodeset v(xdut.xbufr.u2)=0.537147
.nodeset v(xdut.xbufr.xd)=0.5603
.nodeset v(xdut.xbufr.xrm.rb)=0.691413
.nodeset v(xdut.xbufr.xrz.rb)=0.56679
.nodeset v(xdut.xbufr.y)=0.312987
.nodeset v(xdut.xbufr.zc)=0.56679
.nodeset v(xdut.xbufr.zm)=0.691413
.nodeset v(xdut.xbufs.dd)=0.550947
.nodeset v(xdut.xbufs.gn)=0.552006
.nodeset v(xdut.xbufs.gp)=0.691408
.nodeset v(xdut.xbufs.nb)=0.641953
.nodeset v(xdut.xbufs.pd)=0.543061
.nodeset v(xdut.xbufs.t1)=0.980836
.nodeset v(xdut.xbufs.td)=1.03618
.nodeset v(xdut.xbufs.tu)=0.957109
.nodeset v(xdut.xbufs.u1)=0.538917
.nodeset v(xdut.xbufs.u2)=0.537147
.nodeset v(xdut.xbufs.xd)=0.560299
.nodeset v(xdut.xbufs.xrm.rb)=0.691408
.nodeset v(xdut.xbufs.xrz.rb)=0.566788
.nodeset v(xdut.xbufs.y)=0.31313
.nodeset v(xdut.xbufs.zc)=0.566788
.nodeset v(xdut.xbufs.zm)=0.691408
.nodeset v(xdut.xr)=0.56679
.nodeset v(xdut.xref.dm)=0.645873
.nodeset v(xdut.xref.dr)=0.70115
.nodeset v(xdut.xref.drx)=0.174743
.nodeset v(xdut.xref.e1)=0.770565
.nodeset v(xdut.xref.e2)=0.72092
.nodeset v(xdut.xref.ibrx)=0.186452
.nodeset v(xdut.xref.ibsx)=0.186452
.nodeset v(xdut.xref.m1)=1.11945
.nodeset v(xdut.xref.m2)=1.11946
.nodeset v(xdut.xref.mc)=1.12053
.nodeset v(xdut.xref.nd)=0.623216
.nodeset v(xdut.xref.ndx)=0.183695
.nodeset v(xdut.xref.r1)=0.754079
.nodeset v(xdut.xref.r1t)=0.770659
.nodeset v(xdut.xref.r2)=0.7375
.nodeset v(xdut.xref.rv1)=1.60676
.nodeset v(xdut.xref.rv10)=1.48755
.nodeset v(xdut.xref.rv11)=1.47431
.nodeset v(xdut.xref.rv12)=1.46106
.nodeset v(xdut.xref.rv13)=1.44782
.nodeset v(xdut.xref.rv14)=1.43457
.nodeset v(xdut.xref.rv15)=1.42133
.nodeset v(xdut.xref.rv16)=1.40809
.nodeset v(xdut.xref.rv17)=1.39484
.nodeset v(xdut.xref.rv18)=1.3816
.nodeset v(xdut.xref.rv19)=1.36835
.nodeset v(xdut.xref.rv2)=1.59351
.nodeset v(xdut.xref.rv20)=1.35511
.nodeset v(xdut.xref.rv21)=1.34186
.nodeset v(xdut.xref.rv22)=1.32862
.nodeset v(xdut.xref.rv23)=1.31537
.nodeset v(xdut.xref.rv24)=1.30213
.nodeset v(xdut.xref.rv25)=1.28888
.nodeset v(xdut.xref.rv26)=1.27564
.nodeset v(xdut.xref.rv27)=1.26239
.nodeset v(xdut.xref.rv28)=1.24915
.nodeset v(xdut.xref.rv29)=1.23591
.nodeset v(xdut.xref.rv3)=1.58027
.nodeset v(xdut.xref.rv30)=1.22266
.nodeset v(xdut.xref.rv31)=1.20942
.nodeset v(xdut.xref.rv32)=1.19617
.nodeset v(xdut.xref.rv33)=1.18293
.nodeset v(xdut.xref.rv34)=1.16968
.nodeset v(xdut.xref.rv35)=1.15644
.nodeset v(xdut.xref.rv36)=1.14319
.nodeset v(xdut.xref.rv37)=1.12995
.nodeset v(xdut.xref.rv4)=1.56702
.nodeset v(xdut.xref.rv5)=1.55378
.nodeset v(xdut.xref.rv6)=1.54053
.nodeset v(xdut.xref.rv7)=1.52729
.nodeset v(xdut.xref.rv8)=1.51404
.nodeset v(xdut.xref.rv9)=1.5008
.nodeset v(xdut.xref.rvb)=1.1167
.nodeset v(xdut.xref.spa)=1.56762
.nodeset v(xdut.xref.spb)=1.51135
.nodeset v(xdut.xref.spc)=1.45005
.nodeset v(xdut.xref.spd)=1.38191
.nodeset v(xdut.xref.spe)=1.30383
.nodeset v(xdut.xref.spf)=1.20957
.nodeset v(xdut.xref.spg)=1.08219
.nodeset v(xdut.xref.su)=0.000700399
.nodeset v(xdut.xref.tail)=0.246047
.nodeset v(xdut.xref.vbx)=0.180014
.nodeset v(xdut.xref.vnc)=0.739826
.nodeset v(xdut.xref.xr)=1.12235
.nodeset v(xdut.xref.xr1a.rb)=0.755193
.nodeset v(xdut.xref.xr1b.rb)=0.738613
.nodeset v(xdut.xref.xr1c.rb)=0.722034
.nodeset v(xdut.xref.xrv1.rb)=1.60765
.nodeset v(xdut.xref.xrv10.rb)=1.48844
.nodeset v(xdut.xref.xrv11.rb)=1.4752
.nodeset v(xdut.xref.xrv12.rb)=1.46195
.nodeset v(xdut.xref.xrv13.rb)=1.44871
.nodeset v(xdut.xref.xrv14.rb)=1.43546
.nodeset v(xdut.xref.xrv15.rb)=1.42222
.nodeset v(xdut.xref.xrv16.rb)=1.40898
.nodeset v(xdut.xref.xrv17.rb)=1.39573
.nodeset v(xdut.xref.xrv18.rb)=1.38249
.nodeset v(xdut.xref.xrv19.rb)=1.36924
.nodeset v(xdut.xref.xrv2.rb)=1.5944
.nodeset v(xdut.xref.xrv20.rb)=1.356
.nodeset v(xdut.xref.xrv21.rb)=1.34275
.nodeset v(xdut.xref.xrv22.rb)=1.32951
.nodeset v(xdut.xref.xrv23.rb)=1.31626
.nodeset v(xdut.xref.xrv24.rb)=1.30302
.nodeset v(xdut.xref.xrv25.rb)=1.28977
.nodeset v(xdut.xref.xrv26.rb)=1.27653
.nodeset v(xdut.xref.xrv27.rb)=1.26328
.nodeset v(xdut.xref.xrv28.rb)=1.25004
.nodeset v(xdut.xref.xrv29.rb)=1.23679
.nodeset v(xdut.xref.xrv3.rb)=1.58116
.nodeset v(xdut.xref.xrv30.rb)=1.22355
.nodeset v(xdut.xref.xrv31.rb)=1.21031
.nodeset v(xdut.xref.xrv32.rb)=1.19706
.nodeset v(xdut.xref.xrv33.rb)=1.18382
.nodeset v(xdut.xref.xrv34.rb)=1.17057
.nodeset v(xdut.xref.xrv35.rb)=1.15733
.nodeset v(xdut.xref.xrv36.rb)=1.14408
.nodeset v(xdut.xref.xrv37.rb)=1.13084
.nodeset v(xdut.xref.xrv38.rb)=1.11759
.nodeset v(xdut.xref.xrv4.rb)=1.56791
.nodeset v(xdut.xref.xrv5.rb)=1.55467
.nodeset v(xdut.xref.xrv6.rb)=1.54142
.nodeset v(xdut.xref.xrv7.rb)=1.52818
.nodeset v(xdut.xref.xrv8.rb)=1.51493
.nodeset v(xdut.xref.xrv9.rb)=1.50169
.nodeset v(xdut.xrref.n1)=0.210254
.nodeset v(xdut.xrref.n2)=0.105127
.nodeset v(xdut.xrref.xr1.rb)=0.217317
.nodeset v(xdut.xrref.xr2.rb)=0.11219
.nodeset v(xdut.xrref.xr3.rb)=0.00706306
.nodeset v(xdut.xs)=0.566788
.nodeset v(xrs.n1)=0.210397
.nodeset v(xrs.n2)=0.10527
.nodeset v(xrs.xr1.rb)=0.21746
.nodeset v(xrs.xr2.rb)=0.112333
.nodeset v(xrs.xr3.rb)=0.00720609
