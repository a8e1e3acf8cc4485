v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IB line decoupled to AVDD} -145 -310 0 0 0.2 0.2 {}
T {IB diode, 4 units of W 2.5} 148 -435 0 1 0.2 0.2 {}
T {1 unit} 352 -435 0 0 0.2 0.2 {}
T {keeper bias} 352 142 0 0 0.2 0.2 {}
T {tail, 6 units} 802 -205 0 0 0.2 0.2 {}
T {600 um2, well on tail} 725 -60 0 0 0.2 0.2 {}
T {LVT for headroom, 450 um2} 628 142 0 1 0.2 0.2 {}
T {LVT for headroom, 450 um2} 952 142 0 0 0.2 0.2 {}
T {4 units} 1372 -435 0 0 0.2 0.2 {}
T {VGS matches M3} 1372 142 0 0 0.2 0.2 {}
T {Miller loop crossover} 1552 145 0 0 0.2 0.2 {}
T {main loop f_u about 2 MHz} 1100 -400 0 0 0.2 0.2 {}
T {main loop zero} 1100 -160 0 0 0.2 0.2 {}
T {tied to X outside} 1100 -130 0 0 0.2 0.2 {}
T {EAU tail, 10 units: slews MP's gate in the kick} 2082 -205 0 0 0.2 0.2 {}
T {EAU pair, well on tail} 2000 -60 0 0 0.2 0.2 {}
T {2 x MUN1} 1768 142 0 1 0.2 0.2 {}
T {2 x MUN1} 2372 142 0 0 0.2 0.2 {}
T {same type as MP} 1768 -435 0 1 0.2 0.2 {}
T {same type as MP} 2372 -435 0 0 0.2 0.2 {}
T {EAD tail, 12 units} 2842 -205 0 0 0.2 0.2 {}
T {EAD pair, small: its VSG keeps MD1 50 mV from triode at ff, 105 C, 1.62 V, 0.35 V in} 2780 -60 0 0 0.2 0.2 {}
T {MN mirror diode} 2968 142 0 1 0.2 0.2 {}
T {balances pair VDS} 2692 142 0 0 0.2 0.2 {}
T {pull-up} 3372 -435 0 0 0.2 0.2 {}
T {8 x MDN1 sets I_Q} 3372 142 0 0 0.2 0.2 {}
T {MP gate keeper, about 30 nA} 2512 -435 0 0 0.2 0.2 {}
T {MN gate keeper, about 30 nA} 3152 200 0 0 0.2 0.2 {}
T {3 kOhm: zero at 2.6 MHz, gate held to AVDD above it} 3180 -280 0 0 0.2 0.2 {}
T {20 pF to AVDD, not OUT: MP's VSG stays still above the loops} 3180 -170 0 0 0.2 0.2 {}
T {BIAS} -160 -540 0 0 0.4 0.4 {}
T {INPUT STAGE} 600 -540 0 0 0.4 0.4 {}
T {GAIN STAGE} 1100 -540 0 0 0.4 0.4 {}
T {EAU} 1760 -540 0 0 0.4 0.4 {}
T {EAD} 2640 -540 0 0 0.4 0.4 {}
T {OUTPUT} 3160 -540 0 0 0.4 0.4 {}
T {INP FILTER} 1040 40 0 0 0.3 0.3 {}
T {1.1 kOhm and 3.2 pF: the sense line's AVDD ripple stays off the pair} 1040 190 0 0 0.2 0.2 {}
T {3.2 pF: lowers the class-AB loops' crossover with the ADC switch open} 3500 -20 0 0 0.2 0.2 {}
N -300 240 340 240 {lab=AGND}
N 340 100 345 100 {lab=AGND}
N 340 130 340 140 {lab=AGND}
N 340 140 340 240 {lab=AGND}
N 340 240 640 240 {lab=AGND}
N 345 100 345 140 {lab=AGND}
N 345 140 340 140 {lab=AGND}
N 635 100 635 140 {lab=AGND}
N 635 140 640 140 {lab=AGND}
N 640 100 635 100 {lab=AGND}
N 640 130 640 140 {lab=AGND}
N 640 140 640 240 {lab=AGND}
N 640 240 940 240 {lab=AGND}
N 940 100 945 100 {lab=AGND}
N 940 130 940 140 {lab=AGND}
N 940 140 940 240 {lab=AGND}
N 940 240 1360 240 {lab=AGND}
N 945 100 945 140 {lab=AGND}
N 945 140 940 140 {lab=AGND}
N 1060 -200 1040 -200 {lab=AGND}
N 1360 100 1365 100 {lab=AGND}
N 1360 130 1360 140 {lab=AGND}
N 1360 140 1360 240 {lab=AGND}
N 1360 240 1540 240 {lab=AGND}
N 1365 100 1365 140 {lab=AGND}
N 1365 140 1360 140 {lab=AGND}
N 1540 130 1540 240 {lab=AGND}
N 1540 240 1780 240 {lab=AGND}
N 1775 100 1775 140 {lab=AGND}
N 1775 140 1780 140 {lab=AGND}
N 1780 100 1775 100 {lab=AGND}
N 1780 130 1780 140 {lab=AGND}
N 1780 140 1780 240 {lab=AGND}
N 1780 240 1920 240 {lab=AGND}
N 1920 100 1925 100 {lab=AGND}
N 1920 130 1920 140 {lab=AGND}
N 1920 140 1920 240 {lab=AGND}
N 1920 240 2220 240 {lab=AGND}
N 1925 100 1925 140 {lab=AGND}
N 1925 140 1920 140 {lab=AGND}
N 2215 100 2215 140 {lab=AGND}
N 2215 140 2220 140 {lab=AGND}
N 2220 100 2215 100 {lab=AGND}
N 2220 130 2220 140 {lab=AGND}
N 2220 140 2220 240 {lab=AGND}
N 2220 240 2360 240 {lab=AGND}
N 2360 100 2365 100 {lab=AGND}
N 2360 130 2360 140 {lab=AGND}
N 2360 140 2360 240 {lab=AGND}
N 2360 240 2680 240 {lab=AGND}
N 2365 100 2365 140 {lab=AGND}
N 2365 140 2360 140 {lab=AGND}
N 2680 100 2685 100 {lab=AGND}
N 2680 130 2680 140 {lab=AGND}
N 2680 140 2680 240 {lab=AGND}
N 2680 240 2980 240 {lab=AGND}
N 2685 100 2685 140 {lab=AGND}
N 2685 140 2680 140 {lab=AGND}
N 2975 100 2975 140 {lab=AGND}
N 2975 140 2980 140 {lab=AGND}
N 2980 100 2975 100 {lab=AGND}
N 2980 130 2980 140 {lab=AGND}
N 2980 140 2980 240 {lab=AGND}
N 2980 240 3140 240 {lab=AGND}
N 3140 -240 3120 -240 {lab=AGND}
N 3140 170 3145 170 {lab=AGND}
N 3140 200 3140 210 {lab=AGND}
N 3140 210 3140 240 {lab=AGND}
N 3140 240 3360 240 {lab=AGND}
N 3360 100 3390 100 {lab=AGND}
N 3390 100 3390 240 {lab=AGND}
N 3360 240 3390 240 {lab=AGND}
N 3360 130 3360 180 {lab=OGND}
N 3145 170 3145 210 {lab=AGND}
N 3145 210 3140 210 {lab=AGND}
N -300 -460 -160 -460 {lab=AVDD}
N -160 -460 160 -460 {lab=AVDD}
N -160 -390 -160 -460 {lab=AVDD}
N 155 -400 160 -400 {lab=AVDD}
N 155 -360 155 -400 {lab=AVDD}
N 160 -460 340 -460 {lab=AVDD}
N 160 -400 160 -460 {lab=AVDD}
N 160 -390 160 -400 {lab=AVDD}
N 160 -360 155 -360 {lab=AVDD}
N 340 -460 790 -460 {lab=AVDD}
N 340 -400 340 -460 {lab=AVDD}
N 340 -390 340 -400 {lab=AVDD}
N 340 -360 345 -360 {lab=AVDD}
N 345 -400 340 -400 {lab=AVDD}
N 345 -360 345 -400 {lab=AVDD}
N 790 -460 1360 -460 {lab=AVDD}
N 790 -280 790 -460 {lab=AVDD}
N 790 -270 790 -280 {lab=AVDD}
N 790 -240 795 -240 {lab=AVDD}
N 795 -280 790 -280 {lab=AVDD}
N 795 -240 795 -280 {lab=AVDD}
N 1360 -460 1780 -460 {lab=AVDD}
N 1360 -400 1360 -460 {lab=AVDD}
N 1360 -390 1360 -400 {lab=AVDD}
N 1360 -360 1365 -360 {lab=AVDD}
N 1365 -400 1360 -400 {lab=AVDD}
N 1365 -360 1365 -400 {lab=AVDD}
N 1775 -400 1780 -400 {lab=AVDD}
N 1775 -360 1775 -400 {lab=AVDD}
N 1780 -460 2070 -460 {lab=AVDD}
N 1780 -400 1780 -460 {lab=AVDD}
N 1780 -390 1780 -400 {lab=AVDD}
N 1780 -360 1775 -360 {lab=AVDD}
N 2070 -460 2360 -460 {lab=AVDD}
N 2070 -280 2070 -460 {lab=AVDD}
N 2070 -270 2070 -280 {lab=AVDD}
N 2070 -240 2075 -240 {lab=AVDD}
N 2075 -280 2070 -280 {lab=AVDD}
N 2075 -240 2075 -280 {lab=AVDD}
N 2360 -460 2500 -460 {lab=AVDD}
N 2360 -400 2360 -460 {lab=AVDD}
N 2360 -390 2360 -400 {lab=AVDD}
N 2360 -360 2365 -360 {lab=AVDD}
N 2365 -400 2360 -400 {lab=AVDD}
N 2365 -360 2365 -400 {lab=AVDD}
N 2500 -460 2830 -460 {lab=AVDD}
N 2500 -400 2500 -460 {lab=AVDD}
N 2500 -390 2500 -400 {lab=AVDD}
N 2500 -360 2505 -360 {lab=AVDD}
N 2505 -400 2500 -400 {lab=AVDD}
N 2505 -360 2505 -400 {lab=AVDD}
N 2830 -460 3360 -460 {lab=AVDD}
N 2830 -280 2830 -460 {lab=AVDD}
N 2830 -270 2830 -280 {lab=AVDD}
N 2830 -240 2835 -240 {lab=AVDD}
N 2835 -280 2830 -280 {lab=AVDD}
N 2835 -240 2835 -280 {lab=AVDD}
N 3360 -400 3360 -460 {lab=AVDD}
N 3360 -390 3360 -400 {lab=AVDD}
N 3360 -360 3365 -360 {lab=AVDD}
N 3365 -400 3360 -400 {lab=AVDD}
N 3365 -360 3365 -400 {lab=AVDD}
N 1080 -170 1080 -140 {lab=CCX}
N 2620 20 2620 100 {lab=dd}
N 2620 100 2640 100 {lab=dd}
N 2670 20 2620 20 {lab=dd}
N 2680 -70 2680 20 {lab=dd}
N 2680 20 2670 20 {lab=dd}
N 2680 20 2680 70 {lab=dd}
N 2980 -70 2980 20 {lab=gn}
N 2980 20 2980 70 {lab=gn}
N 2980 20 3030 20 {lab=gn}
N 3020 100 3040 100 {lab=gn}
N 3030 20 3040 20 {lab=gn}
N 3040 20 3040 100 {lab=gn}
N 3040 100 3140 100 {lab=gn}
N 3140 100 3140 140 {lab=gn}
N 3140 100 3320 100 {lab=gn}
N 2360 -330 2360 -300 {lab=gp}
N 2360 -300 2360 70 {lab=gp}
N 2360 -300 2500 -300 {lab=gp}
N 2500 -330 2500 -300 {lab=gp}
N 2500 -300 3140 -300 {lab=gp}
N 3140 -300 3160 -300 {lab=gp}
N 3160 -360 3320 -360 {lab=gp}
N 3160 -300 3160 -360 {lab=gp}
N 3160 -300 3160 -270 {lab=gp}
N -300 -260 -160 -260 {lab=IB}
N -160 -330 -160 -260 {lab=IB}
N -160 -260 160 -260 {lab=IB}
N 160 -300 160 -330 {lab=IB}
N 160 -300 220 -300 {lab=IB}
N 160 -260 160 -300 {lab=IB}
N 200 -360 220 -360 {lab=IB}
N 220 -360 300 -360 {lab=IB}
N 220 -300 220 -360 {lab=IB}
N 280 40 280 100 {lab=nb}
N 280 100 240 100 {lab=nb}
N 280 100 300 100 {lab=nb}
N 340 -330 340 40 {lab=nb}
N 340 40 280 40 {lab=nb}
N 340 40 340 70 {lab=nb}
N 1080 -330 1080 -360 {lab=OUT}
N 3360 -330 3360 -100 {lab=OUT}
N 3360 -100 3360 -40 {lab=OUT}
N 3360 -100 3480 -100 {lab=OUT}
N 3480 -100 3560 -100 {lab=OUT}
N 3480 -100 3480 -70 {lab=OUT}
N 3360 -40 3360 70 {lab=OUT}
N 1780 -330 1780 -300 {lab=pd}
N 1780 -300 1780 70 {lab=pd}
N 1780 -300 1830 -300 {lab=pd}
N 1820 -360 1840 -360 {lab=pd}
N 1830 -300 1840 -300 {lab=pd}
N 1840 -360 2320 -360 {lab=pd}
N 1840 -300 1840 -360 {lab=pd}
N 640 -170 720 -170 {lab=t1}
N 640 -140 640 -170 {lab=t1}
N 640 -130 640 -140 {lab=t1}
N 640 -100 645 -100 {lab=t1}
N 645 -140 640 -140 {lab=t1}
N 645 -100 645 -140 {lab=t1}
N 720 -170 790 -170 {lab=t1}
N 790 -210 790 -170 {lab=t1}
N 790 -170 940 -170 {lab=t1}
N 935 -140 940 -140 {lab=t1}
N 935 -100 935 -140 {lab=t1}
N 940 -140 940 -170 {lab=t1}
N 940 -130 940 -140 {lab=t1}
N 940 -100 935 -100 {lab=t1}
N 2680 -170 2760 -170 {lab=td}
N 2680 -140 2680 -170 {lab=td}
N 2680 -130 2680 -140 {lab=td}
N 2680 -100 2685 -100 {lab=td}
N 2685 -140 2680 -140 {lab=td}
N 2685 -100 2685 -140 {lab=td}
N 2760 -170 2830 -170 {lab=td}
N 2830 -210 2830 -170 {lab=td}
N 2830 -170 2980 -170 {lab=td}
N 2975 -140 2980 -140 {lab=td}
N 2975 -100 2975 -140 {lab=td}
N 2980 -140 2980 -170 {lab=td}
N 2980 -130 2980 -140 {lab=td}
N 2980 -100 2975 -100 {lab=td}
N 1920 -170 2000 -170 {lab=tu}
N 1920 -140 1920 -170 {lab=tu}
N 1920 -130 1920 -140 {lab=tu}
N 1920 -100 1925 -100 {lab=tu}
N 1925 -140 1920 -140 {lab=tu}
N 1925 -100 1925 -140 {lab=tu}
N 2000 -170 2070 -170 {lab=tu}
N 2070 -210 2070 -170 {lab=tu}
N 2070 -170 2220 -170 {lab=tu}
N 2215 -140 2220 -140 {lab=tu}
N 2215 -100 2215 -140 {lab=tu}
N 2220 -140 2220 -170 {lab=tu}
N 2220 -130 2220 -140 {lab=tu}
N 2220 -100 2215 -100 {lab=tu}
N 1820 100 1860 100 {lab=u1}
N 1860 20 1860 100 {lab=u1}
N 1860 100 1880 100 {lab=u1}
N 1910 20 1860 20 {lab=u1}
N 1920 -70 1920 20 {lab=u1}
N 1920 20 1910 20 {lab=u1}
N 1920 20 1920 70 {lab=u1}
N 2220 -70 2220 20 {lab=u2}
N 2220 20 2220 70 {lab=u2}
N 2220 20 2270 20 {lab=u2}
N 2260 100 2280 100 {lab=u2}
N 2270 20 2280 20 {lab=u2}
N 2280 20 2280 100 {lab=u2}
N 2280 100 2320 100 {lab=u2}
N 940 -70 940 0 {lab=X}
N 940 0 940 70 {lab=X}
N 940 0 1240 0 {lab=X}
N 1240 0 1280 0 {lab=X}
N 1280 0 1280 100 {lab=X}
N 1280 100 1320 100 {lab=X}
N 640 -70 640 20 {lab=xd}
N 640 20 640 70 {lab=xd}
N 640 20 690 20 {lab=xd}
N 680 100 700 100 {lab=xd}
N 690 20 700 20 {lab=xd}
N 700 20 700 100 {lab=xd}
N 700 100 900 100 {lab=xd}
N 1360 -330 1360 -100 {lab=y}
N 1360 -100 1360 20 {lab=y}
N 1360 -100 1540 -100 {lab=y}
N 1360 20 1360 70 {lab=y}
N 1360 20 1540 20 {lab=y}
N 1540 -100 1880 -100 {lab=y}
N 1540 20 1540 70 {lab=y}
N 1080 -270 1080 -250 {lab=zc}
N 1080 -250 1080 -230 {lab=zc}
N 3160 -210 3160 -185 {lab=zm}
N 3160 -185 3160 -160 {lab=zm}
C {iopin.sym} -300 -140 0 1 {name=p1 lab=INP}
C {iopin.sym} -300 -100 0 1 {name=p2 lab=INN}
C {iopin.sym} -300 -20 0 1 {name=p3 lab=FBU}
C {iopin.sym} -300 20 0 1 {name=p4 lab=FBD}
C {iopin.sym} -300 60 0 1 {name=p5 lab=CCX}
C {iopin.sym} -300 100 0 1 {name=p6 lab=X}
C {iopin.sym} 3560 -100 0 0 {name=p7 lab=OUT}
C {iopin.sym} -300 -260 0 1 {name=p8 lab=IB}
C {iopin.sym} -300 -460 0 1 {name=p9 lab=AVDD}
C {iopin.sym} -300 240 0 1 {name=p10 lab=AGND}
C {iopin.sym} -300 280 0 1 {name=p11 lab=OGND}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -360 0 1 {name=MB
W=10
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 -360 2 1 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -360 0 0 {name=MBN
W=2.5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 100 0 0 {name=MNB
W=3
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3120 170 0 0 {name=MKN
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 -360 0 0 {name=MKP
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 770 -240 0 0 {name=MT1
W=15
L=2
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -100 0 1 {name=M1
W=100
L=6
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -100 0 0 {name=M2
W=100
L=6
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 100 0 0 {name=M4
W=30
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 100 0 1 {name=M3
W=30
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -360 0 0 {name=M6
W=10
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 100 0 0 {name=M5
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 100 0 0 {name=CY model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1080 -200 2 1 {name=RZ
W=1.41
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -300 2 1 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 -240 0 0 {name=MTU
W=25
L=2
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -100 0 0 {name=MU1
W=20
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -100 0 1 {name=MU2
W=20
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 100 0 0 {name=MUN1
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 100 0 1 {name=MUN2
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 100 0 1 {name=MUN3
W=16
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 100 0 0 {name=MUN4
W=16
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -360 0 1 {name=MUP1
W=60
L=1
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -360 0 0 {name=MUP2
W=60
L=1
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3160 -240 0 0 {name=RM
W=1.41
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 -130 0 0 {name=CM model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3340 -360 0 0 {name=MP
W=200
L=0.25
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3340 100 0 0 {name=MN
W=96
L=0.5
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2810 -240 0 0 {name=MTD
W=30
L=2
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -100 0 1 {name=MD1
W=6
L=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 -100 0 0 {name=MD2
W=6
L=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 100 0 1 {name=MDN1
W=12
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2660 100 0 0 {name=MDN2
W=12
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 240 100 0 0 {name=l1 sig_type=std_logic lab=nb}
C {lab_pin.sym} 750 -240 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_wire.sym} 720 -170 0 0 {name=l3 sig_type=std_logic lab=t1}
C {lab_pin.sym} 600 -100 0 0 {name=l4 sig_type=std_logic lab=INN}
C {lab_pin.sym} 980 -100 0 1 {name=l5 sig_type=std_logic lab=inpf}
C {lab_wire.sym} 690 20 0 0 {name=l6 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1320 -360 0 0 {name=l7 sig_type=std_logic lab=IB}
C {lab_wire.sym} 1240 0 0 0 {name=l8 sig_type=std_logic lab=X}
C {lab_pin.sym} 1080 -360 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_wire.sym} 1080 -250 0 0 {name=l10 sig_type=std_logic lab=zc}
C {lab_pin.sym} 1080 -140 0 0 {name=l11 sig_type=std_logic lab=CCX}
C {lab_pin.sym} 1040 -200 0 0 {name=l12 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 2030 -240 0 0 {name=l13 sig_type=std_logic lab=IB}
C {lab_wire.sym} 2000 -170 0 0 {name=l14 sig_type=std_logic lab=tu}
C {lab_wire.sym} 1540 -100 0 0 {name=l15 sig_type=std_logic lab=y}
C {lab_pin.sym} 2260 -100 0 1 {name=l16 sig_type=std_logic lab=FBU}
C {lab_wire.sym} 1910 20 0 0 {name=l17 sig_type=std_logic lab=u1}
C {lab_wire.sym} 2270 20 0 0 {name=l18 sig_type=std_logic lab=u2}
C {lab_wire.sym} 1830 -300 0 0 {name=l19 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2790 -240 0 0 {name=l20 sig_type=std_logic lab=IB}
C {lab_wire.sym} 2760 -170 0 0 {name=l21 sig_type=std_logic lab=td}
C {lab_pin.sym} 2640 -100 0 0 {name=l22 sig_type=std_logic lab=FBD}
C {lab_pin.sym} 3020 -100 0 1 {name=l23 sig_type=std_logic lab=y}
C {lab_wire.sym} 2670 20 0 0 {name=l24 sig_type=std_logic lab=dd}
C {lab_wire.sym} 3030 20 0 0 {name=l25 sig_type=std_logic lab=gn}
C {lab_wire.sym} 3140 -300 0 0 {name=l26 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2460 -360 0 0 {name=l27 sig_type=std_logic lab=IB}
C {lab_wire.sym} 3160 -185 0 0 {name=l28 sig_type=std_logic lab=zm}
C {lab_pin.sym} 3120 -240 0 0 {name=l29 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 3100 170 0 0 {name=l30 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3160 -100 0 0 {name=l31 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 -40 0 0 {name=CO model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 3480 -10 0 0 {name=l32 sig_type=std_logic lab=AGND}
C {sky130_fd_pr/res_high_po.sym} 1100 130 0 0 {name=RF
W=1.41
L=3.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 100 0 0 {name=l33 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1100 160 0 0 {name=l34 sig_type=std_logic lab=inpf}
C {lab_pin.sym} 1080 130 0 0 {name=l35 sig_type=std_logic lab=AGND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 130 0 0 {name=CF model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 100 0 1 {name=l36 sig_type=std_logic lab=inpf}
C {lab_pin.sym} 1200 160 0 1 {name=l37 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 3360 180 0 1 {name=l38 sig_type=std_logic lab=OGND}
T {own return: kick and I_Q stay off AGND} 3372 190 0 0 0.2 0.2 {}
