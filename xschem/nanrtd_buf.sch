v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=INP}
C {iopin.sym} -300 60 0 1 {name=p2 lab=INN}
C {iopin.sym} -300 120 0 1 {name=p3 lab=FBU}
C {iopin.sym} -300 180 0 1 {name=p4 lab=FBD}
C {iopin.sym} -300 240 0 1 {name=p5 lab=CCX}
C {iopin.sym} -300 300 0 1 {name=p6 lab=X}
C {iopin.sym} -300 360 0 1 {name=p7 lab=OUT}
C {iopin.sym} -300 420 0 1 {name=p8 lab=IB}
C {iopin.sym} -300 480 0 1 {name=p9 lab=AVDD}
C {iopin.sym} -300 540 0 1 {name=p10 lab=AGND}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB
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
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=AVDD}
T {IB diode, 4 units of W 2.5} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l5 sig_type=std_logic lab=IB}
C {lab_pin.sym} 0 290 0 0 {name=l6 sig_type=std_logic lab=AVDD}
T {IB line decoupled to AVDD} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MBN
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
C {lab_pin.sym} 20 550 0 0 {name=l7 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 520 0 1 {name=l8 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 490 0 0 {name=l9 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 520 0 0 {name=l10 sig_type=std_logic lab=AVDD}
T {1 unit} 40 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNB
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
C {lab_pin.sym} 20 750 0 0 {name=l11 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 780 0 1 {name=l12 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 810 0 0 {name=l13 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 20 780 0 0 {name=l14 sig_type=std_logic lab=AGND}
T {keeper bias} 40 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MKN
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
C {lab_pin.sym} 20 1010 0 0 {name=l15 sig_type=std_logic lab=gn}
C {lab_pin.sym} -20 1040 0 1 {name=l16 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 1070 0 0 {name=l17 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 20 1040 0 0 {name=l18 sig_type=std_logic lab=AGND}
T {MN gate keeper, about 30 nA} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MKP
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
C {lab_pin.sym} 20 1330 0 0 {name=l19 sig_type=std_logic lab=gp}
C {lab_pin.sym} -20 1300 0 1 {name=l20 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 1270 0 0 {name=l21 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 1300 0 0 {name=l22 sig_type=std_logic lab=AVDD}
T {MP gate keeper, about 30 nA} 40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 0 0 0 {name=MT1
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
C {lab_pin.sym} 460 30 0 0 {name=l23 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 0 0 1 {name=l24 sig_type=std_logic lab=IB}
C {lab_pin.sym} 460 -30 0 0 {name=l25 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 460 0 0 0 {name=l26 sig_type=std_logic lab=AVDD}
T {tail, 6 units} 480 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 260 0 0 {name=M1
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
C {lab_pin.sym} 460 290 0 0 {name=l27 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 260 0 1 {name=l28 sig_type=std_logic lab=INP}
C {lab_pin.sym} 460 230 0 0 {name=l29 sig_type=std_logic lab=t1}
C {lab_pin.sym} 460 260 0 0 {name=l30 sig_type=std_logic lab=t1}
T {600 um2, well on tail} 480 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 260 0 0 {name=M2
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
C {lab_pin.sym} 900 290 0 0 {name=l31 sig_type=std_logic lab=xd}
C {lab_pin.sym} 860 260 0 1 {name=l32 sig_type=std_logic lab=INN}
C {lab_pin.sym} 900 230 0 0 {name=l33 sig_type=std_logic lab=t1}
C {lab_pin.sym} 900 260 0 0 {name=l34 sig_type=std_logic lab=t1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 520 0 0 {name=M4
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
C {lab_pin.sym} 460 490 0 0 {name=l35 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 520 0 1 {name=l36 sig_type=std_logic lab=xd}
C {lab_pin.sym} 460 550 0 0 {name=l37 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 460 520 0 0 {name=l38 sig_type=std_logic lab=AGND}
T {LVT for headroom, 450 um2} 480 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 520 0 0 {name=M3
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
C {lab_pin.sym} 900 490 0 0 {name=l39 sig_type=std_logic lab=xd}
C {lab_pin.sym} 860 520 0 1 {name=l40 sig_type=std_logic lab=xd}
C {lab_pin.sym} 900 550 0 0 {name=l41 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 900 520 0 0 {name=l42 sig_type=std_logic lab=AGND}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 0 0 0 {name=M6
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
C {lab_pin.sym} 1340 30 0 0 {name=l43 sig_type=std_logic lab=y}
C {lab_pin.sym} 1300 0 0 1 {name=l44 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1340 -30 0 0 {name=l45 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1340 0 0 0 {name=l46 sig_type=std_logic lab=AVDD}
T {4 units} 1360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 260 0 0 {name=M5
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
C {lab_pin.sym} 1340 230 0 0 {name=l47 sig_type=std_logic lab=y}
C {lab_pin.sym} 1300 260 0 1 {name=l48 sig_type=std_logic lab=X}
C {lab_pin.sym} 1340 290 0 0 {name=l49 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1340 260 0 0 {name=l50 sig_type=std_logic lab=AGND}
T {VGS matches M3} 1360 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 520 0 0 {name=CY model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 490 0 0 {name=l51 sig_type=std_logic lab=y}
C {lab_pin.sym} 1320 550 0 0 {name=l52 sig_type=std_logic lab=AGND}
T {Miller loop crossover} 1360 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 780 0 0 {name=RZ
W=1.41
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1320 750 0 0 {name=l53 sig_type=std_logic lab=CCX}
C {lab_pin.sym} 1320 810 0 0 {name=l54 sig_type=std_logic lab=zc}
C {lab_pin.sym} 1300 780 0 1 {name=l55 sig_type=std_logic lab=AGND}
T {main loop zero} 1360 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 1040 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 1320 1010 0 0 {name=l56 sig_type=std_logic lab=zc}
C {lab_pin.sym} 1320 1070 0 0 {name=l57 sig_type=std_logic lab=OUT}
T {main loop f_u about 2 MHz} 1360 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 0 0 0 {name=MTU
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
C {lab_pin.sym} 1780 30 0 0 {name=l58 sig_type=std_logic lab=tu}
C {lab_pin.sym} 1740 0 0 1 {name=l59 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1780 -30 0 0 {name=l60 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 0 0 0 {name=l61 sig_type=std_logic lab=AVDD}
T {EAU tail, 6 units} 1800 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 260 0 0 {name=MU1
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
C {lab_pin.sym} 1780 290 0 0 {name=l62 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1740 260 0 1 {name=l63 sig_type=std_logic lab=y}
C {lab_pin.sym} 1780 230 0 0 {name=l64 sig_type=std_logic lab=tu}
C {lab_pin.sym} 1780 260 0 0 {name=l65 sig_type=std_logic lab=tu}
T {EAU pair, well on tail} 1800 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 260 0 0 {name=MU2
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
C {lab_pin.sym} 2220 290 0 0 {name=l66 sig_type=std_logic lab=u2}
C {lab_pin.sym} 2180 260 0 1 {name=l67 sig_type=std_logic lab=FBU}
C {lab_pin.sym} 2220 230 0 0 {name=l68 sig_type=std_logic lab=tu}
C {lab_pin.sym} 2220 260 0 0 {name=l69 sig_type=std_logic lab=tu}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 520 0 0 {name=MUN1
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
C {lab_pin.sym} 1780 490 0 0 {name=l70 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1740 520 0 1 {name=l71 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1780 550 0 0 {name=l72 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1780 520 0 0 {name=l73 sig_type=std_logic lab=AGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 520 0 0 {name=MUN2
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
C {lab_pin.sym} 2220 490 0 0 {name=l74 sig_type=std_logic lab=u2}
C {lab_pin.sym} 2180 520 0 1 {name=l75 sig_type=std_logic lab=u2}
C {lab_pin.sym} 2220 550 0 0 {name=l76 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 2220 520 0 0 {name=l77 sig_type=std_logic lab=AGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 780 0 0 {name=MUN3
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
C {lab_pin.sym} 1780 750 0 0 {name=l78 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1740 780 0 1 {name=l79 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1780 810 0 0 {name=l80 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1780 780 0 0 {name=l81 sig_type=std_logic lab=AGND}
T {2 x MUN1} 1800 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 780 0 0 {name=MUN4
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
C {lab_pin.sym} 2220 750 0 0 {name=l82 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2180 780 0 1 {name=l83 sig_type=std_logic lab=u2}
C {lab_pin.sym} 2220 810 0 0 {name=l84 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 2220 780 0 0 {name=l85 sig_type=std_logic lab=AGND}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1040 0 0 {name=MUP1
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
C {lab_pin.sym} 1780 1070 0 0 {name=l86 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1740 1040 0 1 {name=l87 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1780 1010 0 0 {name=l88 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1780 1040 0 0 {name=l89 sig_type=std_logic lab=AVDD}
T {same type as MP} 1800 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1040 0 0 {name=MUP2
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
C {lab_pin.sym} 2220 1070 0 0 {name=l90 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2180 1040 0 1 {name=l91 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2220 1010 0 0 {name=l92 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2220 1040 0 0 {name=l93 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 2200 1300 0 0 {name=RM
W=1.41
L=35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 1270 0 0 {name=l94 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2200 1330 0 0 {name=l95 sig_type=std_logic lab=zm}
C {lab_pin.sym} 2180 1300 0 1 {name=l96 sig_type=std_logic lab=AGND}
T {zero near output pole} 2240 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1560 0 0 {name=CM model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 1530 0 0 {name=l97 sig_type=std_logic lab=zm}
C {lab_pin.sym} 2200 1590 0 0 {name=l98 sig_type=std_logic lab=OUT}
T {up loop crossover} 2240 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 0 0 0 {name=MP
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
C {lab_pin.sym} 2660 30 0 0 {name=l99 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2620 0 0 1 {name=l100 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2660 -30 0 0 {name=l101 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2660 0 0 0 {name=l102 sig_type=std_logic lab=AVDD}
T {pull-up} 2680 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 260 0 0 {name=MN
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
C {lab_pin.sym} 2660 230 0 0 {name=l103 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2620 260 0 1 {name=l104 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2660 290 0 0 {name=l105 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 2660 260 0 0 {name=l106 sig_type=std_logic lab=AGND}
T {12 x MDN1 sets I_Q} 2680 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 0 0 0 {name=MTD
W=20
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3100 30 0 0 {name=l107 sig_type=std_logic lab=td}
C {lab_pin.sym} 3060 0 0 1 {name=l108 sig_type=std_logic lab=IB}
C {lab_pin.sym} 3100 -30 0 0 {name=l109 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3100 0 0 0 {name=l110 sig_type=std_logic lab=AVDD}
T {EAD tail, 8 units} 3120 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 260 0 0 {name=MD1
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
C {lab_pin.sym} 3100 290 0 0 {name=l111 sig_type=std_logic lab=gn}
C {lab_pin.sym} 3060 260 0 1 {name=l112 sig_type=std_logic lab=y}
C {lab_pin.sym} 3100 230 0 0 {name=l113 sig_type=std_logic lab=td}
C {lab_pin.sym} 3100 260 0 0 {name=l114 sig_type=std_logic lab=td}
T {EAD pair, small} 3120 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 260 0 0 {name=MD2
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
C {lab_pin.sym} 3540 290 0 0 {name=l115 sig_type=std_logic lab=dd}
C {lab_pin.sym} 3500 260 0 1 {name=l116 sig_type=std_logic lab=FBD}
C {lab_pin.sym} 3540 230 0 0 {name=l117 sig_type=std_logic lab=td}
C {lab_pin.sym} 3540 260 0 0 {name=l118 sig_type=std_logic lab=td}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3080 520 0 0 {name=MDN1
W=8
L=0.5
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
C {lab_pin.sym} 3100 490 0 0 {name=l119 sig_type=std_logic lab=gn}
C {lab_pin.sym} 3060 520 0 1 {name=l120 sig_type=std_logic lab=gn}
C {lab_pin.sym} 3100 550 0 0 {name=l121 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 3100 520 0 0 {name=l122 sig_type=std_logic lab=AGND}
T {MN mirror diode} 3120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 520 0 0 {name=MDN2
W=8
L=0.5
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
C {lab_pin.sym} 3540 490 0 0 {name=l123 sig_type=std_logic lab=dd}
C {lab_pin.sym} 3500 520 0 1 {name=l124 sig_type=std_logic lab=dd}
C {lab_pin.sym} 3540 550 0 0 {name=l125 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 3540 520 0 0 {name=l126 sig_type=std_logic lab=AGND}
T {balances pair VDS} 3560 470 0 0 0.2 0.2 {}
T {BIAS AND KEEPERS} -20 -160 0 0 0.35 0.35 {}
T {INPUT STAGE} 420 -160 0 0 0.35 0.35 {}
T {GAIN STAGE, Cc AND Rz} 1300 -160 0 0 0.35 0.35 {}
T {EAU} 1740 -160 0 0 0.35 0.35 {}
T {OUTPUT} 2620 -160 0 0 0.35 0.35 {}
T {EAD} 3060 -160 0 0 0.35 0.35 {}
