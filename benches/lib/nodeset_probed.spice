* Nodesets of the stability bench's probed copy, written by benches/lib/nodesets.py (make nodesets) from the operating
* point at ss_cold, code 8: a starting point only, each bench guards the state it reaches.
.nodeset v(pccx_r)=0.56679
.nodeset v(pccx_s)=0.566788
.nodeset v(peao)=0.661521
.nodeset v(pfbd_r)=0.315431
.nodeset v(pfbd_s)=0.315573
.nodeset v(pfbu_r)=0.315431
.nodeset v(pfbu_s)=0.315573
.nodeset v(pibr)=0.864428
.nodeset v(pibs)=0.864428
.nodeset v(pinn_r)=0.315431
.nodeset v(pinn_s)=0.315573
.nodeset v(pir)=0.315381
.nodeset v(pj_r)=0.315431
.nodeset v(pj_s)=0.315573
.nodeset v(pout_r)=0.315431
.nodeset v(pout_s)=0.315573
.nodeset v(pstrip_f)=0.318384
.nodeset v(pstrip_s)=0.315524
.nodeset v(ptb)=0.000143036
.nodeset v(ptf)=0.315524
.nodeset v(ptr)=0.000143036
.nodeset v(pvbc)=0.34973
.nodeset v(pvbp)=0.189319
.nodeset v(pvgl)=0.661521
.nodeset v(pvs)=0.189319
.nodeset v(pvsr)=0.189319
.nodeset v(px_r)=0.56679
.nodeset v(px_s)=0.566788
.nodeset v(xpbufr.dd)=0.550947
.nodeset v(xpbufr.gn)=0.552007
.nodeset v(xpbufr.gp)=0.691413
.nodeset v(xpbufr.nb)=0.641953
.nodeset v(xpbufr.pd)=0.54306
.nodeset v(xpbufr.t1)=0.980694
.nodeset v(xpbufr.td)=1.03605
.nodeset v(xpbufr.tu)=0.95697
.nodeset v(xpbufr.u1)=0.538918
.nodeset v(xpbufr.u2)=0.537147
.nodeset v(xpbufr.xd)=0.5603
.nodeset v(xpbufr.xrm.rb)=0.691413
.nodeset v(xpbufr.xrz.rb)=0.56679
.nodeset v(xpbufr.y)=0.312987
.nodeset v(xpbufr.zc)=0.56679
.nodeset v(xpbufr.zm)=0.691413
.nodeset v(xpbufs.dd)=0.550947
.nodeset v(xpbufs.gn)=0.552006
.nodeset v(xpbufs.gp)=0.691408
.nodeset v(xpbufs.nb)=0.641953
.nodeset v(xpbufs.pd)=0.543061
.nodeset v(xpbufs.t1)=0.980836
.nodeset v(xpbufs.td)=1.03618
.nodeset v(xpbufs.tu)=0.957109
.nodeset v(xpbufs.u1)=0.538917
.nodeset v(xpbufs.u2)=0.537147
.nodeset v(xpbufs.xd)=0.560299
.nodeset v(xpbufs.xrm.rb)=0.691408
.nodeset v(xpbufs.xrz.rb)=0.566788
.nodeset v(xpbufs.y)=0.31313
.nodeset v(xpbufs.zc)=0.566788
.nodeset v(xpbufs.zm)=0.691408
.nodeset v(xpref.dm)=0.645873
.nodeset v(xpref.dr)=0.70115
.nodeset v(xpref.drx)=0.174743
.nodeset v(xpref.e1)=0.770565
.nodeset v(xpref.e2)=0.72092
.nodeset v(xpref.ibrx)=0.186452
.nodeset v(xpref.ibsx)=0.186452
.nodeset v(xpref.m1)=1.11945
.nodeset v(xpref.m2)=1.11946
.nodeset v(xpref.mc)=1.12053
.nodeset v(xpref.nd)=0.623216
.nodeset v(xpref.ndx)=0.183695
.nodeset v(xpref.r1)=0.754079
.nodeset v(xpref.r1t)=0.770659
.nodeset v(xpref.r2)=0.7375
.nodeset v(xpref.rv1)=1.60676
.nodeset v(xpref.rv10)=1.48755
.nodeset v(xpref.rv11)=1.47431
.nodeset v(xpref.rv12)=1.46106
.nodeset v(xpref.rv13)=1.44782
.nodeset v(xpref.rv14)=1.43457
.nodeset v(xpref.rv15)=1.42133
.nodeset v(xpref.rv16)=1.40809
.nodeset v(xpref.rv17)=1.39484
.nodeset v(xpref.rv18)=1.3816
.nodeset v(xpref.rv19)=1.36835
.nodeset v(xpref.rv2)=1.59351
.nodeset v(xpref.rv20)=1.35511
.nodeset v(xpref.rv21)=1.34186
.nodeset v(xpref.rv22)=1.32862
.nodeset v(xpref.rv23)=1.31537
.nodeset v(xpref.rv24)=1.30213
.nodeset v(xpref.rv25)=1.28888
.nodeset v(xpref.rv26)=1.27564
.nodeset v(xpref.rv27)=1.26239
.nodeset v(xpref.rv28)=1.24915
.nodeset v(xpref.rv29)=1.23591
.nodeset v(xpref.rv3)=1.58027
.nodeset v(xpref.rv30)=1.22266
.nodeset v(xpref.rv31)=1.20942
.nodeset v(xpref.rv32)=1.19617
.nodeset v(xpref.rv33)=1.18293
.nodeset v(xpref.rv34)=1.16968
.nodeset v(xpref.rv35)=1.15644
.nodeset v(xpref.rv36)=1.14319
.nodeset v(xpref.rv37)=1.12995
.nodeset v(xpref.rv4)=1.56702
.nodeset v(xpref.rv5)=1.55378
.nodeset v(xpref.rv6)=1.54053
.nodeset v(xpref.rv7)=1.52729
.nodeset v(xpref.rv8)=1.51404
.nodeset v(xpref.rv9)=1.5008
.nodeset v(xpref.rvb)=1.1167
.nodeset v(xpref.spa)=1.56762
.nodeset v(xpref.spb)=1.51135
.nodeset v(xpref.spc)=1.45005
.nodeset v(xpref.spd)=1.38191
.nodeset v(xpref.spe)=1.30383
.nodeset v(xpref.spf)=1.20957
.nodeset v(xpref.spg)=1.08219
.nodeset v(xpref.su)=0.000700399
.nodeset v(xpref.tail)=0.246047
.nodeset v(xpref.vbx)=0.180014
.nodeset v(xpref.vnc)=0.739826
.nodeset v(xpref.xr)=1.12235
.nodeset v(xpref.xr1a.rb)=0.755193
.nodeset v(xpref.xr1b.rb)=0.738613
.nodeset v(xpref.xr1c.rb)=0.722034
.nodeset v(xpref.xrv1.rb)=1.60765
.nodeset v(xpref.xrv10.rb)=1.48844
.nodeset v(xpref.xrv11.rb)=1.4752
.nodeset v(xpref.xrv12.rb)=1.46195
.nodeset v(xpref.xrv13.rb)=1.44871
.nodeset v(xpref.xrv14.rb)=1.43546
.nodeset v(xpref.xrv15.rb)=1.42222
.nodeset v(xpref.xrv16.rb)=1.40898
.nodeset v(xpref.xrv17.rb)=1.39573
.nodeset v(xpref.xrv18.rb)=1.38249
.nodeset v(xpref.xrv19.rb)=1.36924
.nodeset v(xpref.xrv2.rb)=1.5944
.nodeset v(xpref.xrv20.rb)=1.356
.nodeset v(xpref.xrv21.rb)=1.34275
.nodeset v(xpref.xrv22.rb)=1.32951
.nodeset v(xpref.xrv23.rb)=1.31626
.nodeset v(xpref.xrv24.rb)=1.30302
.nodeset v(xpref.xrv25.rb)=1.28977
.nodeset v(xpref.xrv26.rb)=1.27653
.nodeset v(xpref.xrv27.rb)=1.26328
.nodeset v(xpref.xrv28.rb)=1.25004
.nodeset v(xpref.xrv29.rb)=1.23679
.nodeset v(xpref.xrv3.rb)=1.58116
.nodeset v(xpref.xrv30.rb)=1.22355
.nodeset v(xpref.xrv31.rb)=1.21031
.nodeset v(xpref.xrv32.rb)=1.19706
.nodeset v(xpref.xrv33.rb)=1.18382
.nodeset v(xpref.xrv34.rb)=1.17057
.nodeset v(xpref.xrv35.rb)=1.15733
.nodeset v(xpref.xrv36.rb)=1.14408
.nodeset v(xpref.xrv37.rb)=1.13084
.nodeset v(xpref.xrv38.rb)=1.11759
.nodeset v(xpref.xrv4.rb)=1.56791
.nodeset v(xpref.xrv5.rb)=1.55467
.nodeset v(xpref.xrv6.rb)=1.54142
.nodeset v(xpref.xrv7.rb)=1.52818
.nodeset v(xpref.xrv8.rb)=1.51493
.nodeset v(xpref.xrv9.rb)=1.50169
.nodeset v(xprref.n1)=0.210254
.nodeset v(xprref.n2)=0.105127
.nodeset v(xprref.xr1.rb)=0.217317
.nodeset v(xprref.xr2.rb)=0.11219
.nodeset v(xprref.xr3.rb)=0.00706306
.nodeset v(xprs.n1)=0.210397
.nodeset v(xprs.n2)=0.10527
.nodeset v(xprs.xr1.rb)=0.21746
.nodeset v(xprs.xr2.rb)=0.112333
.nodeset v(xprs.xr3.rb)=0.00720609
