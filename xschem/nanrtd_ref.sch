v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -600 60 0 1 {name=p2 lab=AGND}
C {iopin.sym} -600 120 0 1 {name=p3 lab=EAO}
C {iopin.sym} -600 180 0 1 {name=p4 lab=VGL}
C {iopin.sym} -600 240 0 1 {name=p5 lab=VBP}
C {iopin.sym} -600 300 0 1 {name=p6 lab=VBC}
C {iopin.sym} -600 360 0 1 {name=p7 lab=IBS}
C {iopin.sym} -600 420 0 1 {name=p8 lab=IBR}
C {iopin.sym} -600 480 0 1 {name=p9 lab=VS}
C {iopin.sym} -600 540 0 1 {name=p10 lab=VSR}
T {VS, the follower's output, and VSR, the replica's gate, are joined at the level above: the VBP loop breaks there for its margin} -600 600 0 0 0.2 0.2 {}
T {CORE} 0 -190 0 0 0.4 0.4 {}
T {I_PTAT = VT ln8 / R1, 5.5 uA at 27 C} 0 -150 0 0 0.25 0.25 {}
T {sources cascoded on VBC at the mirror cascode's current density, so the source keeps VSD = the VBC drop (0.51 V at ss_cold, VDSAT 0.28 V) and its gds no longer sets the supply rejection} 0 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MS1
L=8
W=10
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=m1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VGL}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=AVDD}
T {5 units W2 L8, strong inversion} -30 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 0 {name=MS2
L=8
W=10
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 30 0 1 {name=l5 sig_type=std_logic lab=m2}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=VGL}
C {lab_pin.sym} 260 -30 0 1 {name=l7 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MSC1
L=1
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 30 0 1 {name=l9 sig_type=std_logic lab=e1}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 500 -30 0 1 {name=l11 sig_type=std_logic lab=m1}
C {lab_pin.sym} 500 0 0 1 {name=l12 sig_type=std_logic lab=AVDD}
T {cascode, 4 x W4 L1} 450 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MSC2
L=1
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 30 0 1 {name=l13 sig_type=std_logic lab=r1t}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 740 -30 0 1 {name=l15 sig_type=std_logic lab=m2}
C {lab_pin.sym} 740 0 0 1 {name=l16 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pnp_05v5.sym} 960 0 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 1 {name=l17 sig_type=std_logic lab=e1}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 980 30 0 1 {name=l19 sig_type=std_logic lab=AGND}
T {1x, centre} 930 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1200 0 0 0 {name=Q2a
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l20 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1180 0 0 0 {name=l21 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1220 30 0 1 {name=l22 sig_type=std_logic lab=AGND}
T {8x around Q1} 1170 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1440 0 0 0 {name=Q2b
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 1460 -30 0 1 {name=l23 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1420 0 0 0 {name=l24 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1460 30 0 1 {name=l25 sig_type=std_logic lab=AGND}
C {sky130_fd_pr/pnp_05v5.sym} 1680 0 0 0 {name=Q2c
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 1700 -30 0 1 {name=l26 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1660 0 0 0 {name=l27 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1700 30 0 1 {name=l28 sig_type=std_logic lab=AGND}
C {sky130_fd_pr/pnp_05v5.sym} 1920 0 0 0 {name=Q2d
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 1940 -30 0 1 {name=l29 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1900 0 0 0 {name=l30 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1940 30 0 1 {name=l31 sig_type=std_logic lab=AGND}
C {sky130_fd_pr/pnp_05v5.sym} 2160 0 0 0 {name=Q2e
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 2180 -30 0 1 {name=l32 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2140 0 0 0 {name=l33 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 2180 30 0 1 {name=l34 sig_type=std_logic lab=AGND}
C {sky130_fd_pr/pnp_05v5.sym} 2400 0 0 0 {name=Q2f
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 0 1 {name=l35 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2380 0 0 0 {name=l36 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 2420 30 0 1 {name=l37 sig_type=std_logic lab=AGND}
C {sky130_fd_pr/pnp_05v5.sym} 2640 0 0 0 {name=Q2g
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 2660 -30 0 1 {name=l38 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2620 0 0 0 {name=l39 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 2660 30 0 1 {name=l40 sig_type=std_logic lab=AGND}
C {sky130_fd_pr/pnp_05v5.sym} 0 420 0 0 {name=Q2h
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 390 0 1 {name=l41 sig_type=std_logic lab=e2}
C {lab_pin.sym} -20 420 0 0 {name=l42 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 20 450 0 1 {name=l43 sig_type=std_logic lab=AGND}
C {sky130_fd_pr/res_high_po.sym} 240 420 0 0 {name=R1a
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 390 0 1 {name=l44 sig_type=std_logic lab=r1t}
C {lab_pin.sym} 240 450 0 1 {name=l45 sig_type=std_logic lab=r1}
C {lab_pin.sym} 220 420 0 0 {name=l46 sig_type=std_logic lab=AGND}
T {R1: 3 segments, 9.9 kOhm} 210 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 420 0 0 {name=R1b
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 390 0 1 {name=l47 sig_type=std_logic lab=r1}
C {lab_pin.sym} 480 450 0 1 {name=l48 sig_type=std_logic lab=r2}
C {lab_pin.sym} 460 420 0 0 {name=l49 sig_type=std_logic lab=AGND}
C {sky130_fd_pr/res_high_po.sym} 720 420 0 0 {name=R1c
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 390 0 1 {name=l50 sig_type=std_logic lab=r2}
C {lab_pin.sym} 720 450 0 1 {name=l51 sig_type=std_logic lab=e2}
C {lab_pin.sym} 700 420 0 0 {name=l52 sig_type=std_logic lab=AGND}
T {AMPLIFIER} 0 910 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=MA1
L=4
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 1010 0 1 {name=l53 sig_type=std_logic lab=dm}
C {lab_pin.sym} -20 1040 0 0 {name=l54 sig_type=std_logic lab=r1t}
C {lab_pin.sym} 20 1070 0 1 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 1040 0 1 {name=l56 sig_type=std_logic lab=tail}
T {input pair, 64 um2 each, body on tail in a deep n-well:
no body effect, so TAIL sits 24 mV higher for MA5} -30 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 1040 0 0 {name=MA2
L=4
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 1010 0 1 {name=l57 sig_type=std_logic lab=EAO}
C {lab_pin.sym} 220 1040 0 0 {name=l58 sig_type=std_logic lab=e1}
C {lab_pin.sym} 260 1070 0 1 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 260 1040 0 1 {name=l60 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1040 0 0 {name=MA3
L=16
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 1070 0 1 {name=l61 sig_type=std_logic lab=dm}
C {lab_pin.sym} 460 1040 0 0 {name=l62 sig_type=std_logic lab=dm}
C {lab_pin.sym} 500 1010 0 1 {name=l63 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 500 1040 0 1 {name=l64 sig_type=std_logic lab=AVDD}
T {load, 80 um2 for offset} 450 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1040 0 0 {name=MA4
L=16
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 1070 0 1 {name=l65 sig_type=std_logic lab=EAO}
C {lab_pin.sym} 700 1040 0 0 {name=l66 sig_type=std_logic lab=dm}
C {lab_pin.sym} 740 1010 0 1 {name=l67 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 740 1040 0 1 {name=l68 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 1040 0 0 {name=MA5
L=4
W=32
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 1010 0 1 {name=l69 sig_type=std_logic lab=tail}
C {lab_pin.sym} 940 1040 0 0 {name=l70 sig_type=std_logic lab=nd}
C {lab_pin.sym} 980 1070 0 1 {name=l71 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 980 1040 0 1 {name=l72 sig_type=std_logic lab=AGND}
T {tail, 2 units} 930 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1040 0 0 {name=MK
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 1070 0 1 {name=l73 sig_type=std_logic lab=EAO}
C {lab_pin.sym} 1180 1040 0 0 {name=l74 sig_type=std_logic lab=VGL}
C {lab_pin.sym} 1220 1010 0 1 {name=l75 sig_type=std_logic lab=r1t}
C {lab_pin.sym} 1220 1040 0 1 {name=l76 sig_type=std_logic lab=AVDD}
T {Conducts only when the R1 top rises a VT
above VGL. That is the high-current state,
where the tail outgrows the load, and it
lifts EAO out of it.} 1170 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1040 0 0 {name=CG
model=cap_mim_m3_1 W=20 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 1010 0 1 {name=l77 sig_type=std_logic lab=VGL}
C {lab_pin.sym} 1440 1070 0 1 {name=l78 sig_type=std_logic lab=AVDD}
T {VGL decoupling to AVDD} 1410 1100 0 0 0.2 0.2 {}
T {NMOS REFERENCE AND CASCODE BIAS} 0 1500 0 0 0.4 0.4 {}
T {NMOS unit nfet_01v8 W16 L4 (two W8 fingers) at 1.48 uA: every sink is a whole number of units on ND; VDSAT 0.095 V at 105 C, so MA5 and MF2 keep 50 mV at ss, res low, 105 C, 1.62 V} 0 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1660 0 0 {name=MC1
L=8
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 1690 0 1 {name=l79 sig_type=std_logic lab=mc}
C {lab_pin.sym} -20 1660 0 0 {name=l80 sig_type=std_logic lab=VGL}
C {lab_pin.sym} 20 1630 0 1 {name=l81 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 1660 0 1 {name=l82 sig_type=std_logic lab=AVDD}
T {4/5 copy} -30 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1660 0 0 {name=MCC1
L=1
W=12
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 1690 0 1 {name=l83 sig_type=std_logic lab=nd}
C {lab_pin.sym} 220 1660 0 0 {name=l84 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 260 1630 0 1 {name=l85 sig_type=std_logic lab=mc}
C {lab_pin.sym} 260 1660 0 1 {name=l86 sig_type=std_logic lab=AVDD}
T {cascode as in the core} 210 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1660 0 0 {name=MN1
L=1
W=12
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 1630 0 1 {name=l87 sig_type=std_logic lab=nd}
C {lab_pin.sym} 460 1660 0 0 {name=l88 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 500 1690 0 1 {name=l89 sig_type=std_logic lab=ndx}
C {lab_pin.sym} 500 1660 0 1 {name=l90 sig_type=std_logic lab=AGND}
T {cascoded diode, 3 units} 450 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1660 0 0 {name=MN2
L=4
W=48
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1630 0 1 {name=l91 sig_type=std_logic lab=ndx}
C {lab_pin.sym} 700 1660 0 0 {name=l92 sig_type=std_logic lab=nd}
C {lab_pin.sym} 740 1690 0 1 {name=l93 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 740 1660 0 1 {name=l94 sig_type=std_logic lab=AGND}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1660 0 0 {name=MC2
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 980 1690 0 1 {name=l95 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 940 1660 0 0 {name=l96 sig_type=std_logic lab=VGL}
C {lab_pin.sym} 980 1630 0 1 {name=l97 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 980 1660 0 1 {name=l98 sig_type=std_logic lab=AVDD}
T {1/5 copy} 930 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1660 0 0 {name=MN3
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1630 0 1 {name=l99 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1180 1660 0 0 {name=l100 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1220 1690 0 1 {name=l101 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1220 1660 0 1 {name=l102 sig_type=std_logic lab=AGND}
T {VNC holds the unit drains at 0.19 V (ss_cold)} 1170 1720 0 0 0.2 0.2 {}
T {VBP} 0 2060 0 0 0.4 0.4 {}
T {replica unit and cascode at the mirror's drain voltage; the follower MF1 closes the loop on VS} 0 2100 0 0 0.25 0.25 {}
T {VS has no mirror load, so the loop crosses near 2 MHz and still has 20 dB at 100 kHz against MF2's gds, which VS = 0.19 V at ss_cold makes large} 0 2130 0 0 0.25 0.25 {}
T {MR1 then isolates the 30 pF of mirror gates: VBP follows AVDD through them, and VS only sets its DC} 0 2160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2280 0 0 {name=MU1
L=15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2310 0 1 {name=l103 sig_type=std_logic lab=xr}
C {lab_pin.sym} -20 2280 0 0 {name=l104 sig_type=std_logic lab=VSR}
C {lab_pin.sym} 20 2250 0 1 {name=l105 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 2280 0 1 {name=l106 sig_type=std_logic lab=AVDD}
T {replica of mirror unit} -30 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 2280 0 0 {name=MU2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 2310 0 1 {name=l107 sig_type=std_logic lab=dr}
C {lab_pin.sym} 220 2280 0 0 {name=l108 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 260 2250 0 1 {name=l109 sig_type=std_logic lab=xr}
C {lab_pin.sym} 260 2280 0 1 {name=l110 sig_type=std_logic lab=AVDD}
T {replica cascode} 210 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 2280 0 0 {name=MU3
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 2250 0 1 {name=l111 sig_type=std_logic lab=dr}
C {lab_pin.sym} 460 2280 0 0 {name=l112 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 500 2310 0 1 {name=l113 sig_type=std_logic lab=drx}
C {lab_pin.sym} 500 2280 0 1 {name=l114 sig_type=std_logic lab=AGND}
T {DR follows AVDD, so this drain's
capacitance to AGND is an error current:
small, and L2 for the DC output resistance} 450 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2280 0 0 {name=MU4
L=4
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 2250 0 1 {name=l115 sig_type=std_logic lab=drx}
C {lab_pin.sym} 700 2280 0 0 {name=l116 sig_type=std_logic lab=nd}
C {lab_pin.sym} 740 2310 0 1 {name=l117 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 740 2280 0 1 {name=l118 sig_type=std_logic lab=AGND}
T {one unit sets 1.48 uA} 690 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 2280 0 0 {name=MF1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 980 2250 0 1 {name=l119 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 940 2280 0 0 {name=l120 sig_type=std_logic lab=dr}
C {lab_pin.sym} 980 2310 0 1 {name=l121 sig_type=std_logic lab=VS}
C {lab_pin.sym} 980 2280 0 1 {name=l122 sig_type=std_logic lab=VS}
T {LVT follower, body on VS in a deep n-well:
with its body on AGND its VT moves with AVDD} 930 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2280 0 0 {name=MF2
L=4
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 2250 0 1 {name=l123 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1180 2280 0 0 {name=l124 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1220 2310 0 1 {name=l125 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1220 2280 0 1 {name=l126 sig_type=std_logic lab=AGND}
T {follower sink} 1170 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 2280 0 0 {name=CD
model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 2250 0 1 {name=l127 sig_type=std_logic lab=dr}
C {lab_pin.sym} 1440 2310 0 1 {name=l128 sig_type=std_logic lab=AVDD}
T {loop pole, 0.4 pF to AVDD} 1410 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2280 0 0 {name=MR1
L=10
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 2250 0 1 {name=l129 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1660 2280 0 0 {name=l130 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1700 2310 0 1 {name=l131 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1700 2280 0 1 {name=l132 sig_type=std_logic lab=VBP}
T {140 kOhm to 30 pF: 38 kHz; body on VBP in a
deep n-well, as a body on AGND couples AGND in} 1650 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 2280 0 0 {name=MP1
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1940 2310 0 1 {name=l133 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1900 2280 0 0 {name=l134 sig_type=std_logic lab=dr}
C {lab_pin.sym} 1940 2250 0 1 {name=l135 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1940 2280 0 1 {name=l136 sig_type=std_logic lab=AVDD}
T {Pulls VBP down at power-up, while DR
is low; off by VGS of MF1 once settled.} 1890 2340 0 0 0.2 0.2 {}
T {VBC} 0 2710 0 0 0.4 0.4 {}
T {unit drain = AVDD - drop: 0.51 / 0.57 / 0.72 V at ss_cold / tt / ff_hot, PTAT and free of sheet spread} 0 2750 0 0 0.25 0.25 {}
T {the diode is 3 cascode units at 3 unit currents, so its VSG is the cascode's} 0 2780 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 2900 0 0 {name=RV1
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2870 0 1 {name=l137 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 0 2930 0 1 {name=l138 sig_type=std_logic lab=rv1}
C {lab_pin.sym} -20 2900 0 0 {name=l139 sig_type=std_logic lab=AVDD}
T {VBC drop: 38 segments} -30 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 2900 0 0 {name=RV2
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 2870 0 1 {name=l140 sig_type=std_logic lab=rv1}
C {lab_pin.sym} 240 2930 0 1 {name=l141 sig_type=std_logic lab=rv2}
C {lab_pin.sym} 220 2900 0 0 {name=l142 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 480 2900 0 0 {name=RV3
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 2870 0 1 {name=l143 sig_type=std_logic lab=rv2}
C {lab_pin.sym} 480 2930 0 1 {name=l144 sig_type=std_logic lab=rv3}
C {lab_pin.sym} 460 2900 0 0 {name=l145 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 720 2900 0 0 {name=RV4
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 2870 0 1 {name=l146 sig_type=std_logic lab=rv3}
C {lab_pin.sym} 720 2930 0 1 {name=l147 sig_type=std_logic lab=rv4}
C {lab_pin.sym} 700 2900 0 0 {name=l148 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 960 2900 0 0 {name=RV5
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 2870 0 1 {name=l149 sig_type=std_logic lab=rv4}
C {lab_pin.sym} 960 2930 0 1 {name=l150 sig_type=std_logic lab=rv5}
C {lab_pin.sym} 940 2900 0 0 {name=l151 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 1200 2900 0 0 {name=RV6
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 2870 0 1 {name=l152 sig_type=std_logic lab=rv5}
C {lab_pin.sym} 1200 2930 0 1 {name=l153 sig_type=std_logic lab=rv6}
C {lab_pin.sym} 1180 2900 0 0 {name=l154 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 1440 2900 0 0 {name=RV7
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 2870 0 1 {name=l155 sig_type=std_logic lab=rv6}
C {lab_pin.sym} 1440 2930 0 1 {name=l156 sig_type=std_logic lab=rv7}
C {lab_pin.sym} 1420 2900 0 0 {name=l157 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 1680 2900 0 0 {name=RV8
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 2870 0 1 {name=l158 sig_type=std_logic lab=rv7}
C {lab_pin.sym} 1680 2930 0 1 {name=l159 sig_type=std_logic lab=rv8}
C {lab_pin.sym} 1660 2900 0 0 {name=l160 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 1920 2900 0 0 {name=RV9
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1920 2870 0 1 {name=l161 sig_type=std_logic lab=rv8}
C {lab_pin.sym} 1920 2930 0 1 {name=l162 sig_type=std_logic lab=rv9}
C {lab_pin.sym} 1900 2900 0 0 {name=l163 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 2160 2900 0 0 {name=RV10
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2160 2870 0 1 {name=l164 sig_type=std_logic lab=rv9}
C {lab_pin.sym} 2160 2930 0 1 {name=l165 sig_type=std_logic lab=rv10}
C {lab_pin.sym} 2140 2900 0 0 {name=l166 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 2400 2900 0 0 {name=RV11
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 2870 0 1 {name=l167 sig_type=std_logic lab=rv10}
C {lab_pin.sym} 2400 2930 0 1 {name=l168 sig_type=std_logic lab=rv11}
C {lab_pin.sym} 2380 2900 0 0 {name=l169 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 2640 2900 0 0 {name=RV12
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2640 2870 0 1 {name=l170 sig_type=std_logic lab=rv11}
C {lab_pin.sym} 2640 2930 0 1 {name=l171 sig_type=std_logic lab=rv12}
C {lab_pin.sym} 2620 2900 0 0 {name=l172 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 0 3320 0 0 {name=RV13
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 3290 0 1 {name=l173 sig_type=std_logic lab=rv12}
C {lab_pin.sym} 0 3350 0 1 {name=l174 sig_type=std_logic lab=rv13}
C {lab_pin.sym} -20 3320 0 0 {name=l175 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 240 3320 0 0 {name=RV14
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 3290 0 1 {name=l176 sig_type=std_logic lab=rv13}
C {lab_pin.sym} 240 3350 0 1 {name=l177 sig_type=std_logic lab=rv14}
C {lab_pin.sym} 220 3320 0 0 {name=l178 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 480 3320 0 0 {name=RV15
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 3290 0 1 {name=l179 sig_type=std_logic lab=rv14}
C {lab_pin.sym} 480 3350 0 1 {name=l180 sig_type=std_logic lab=rv15}
C {lab_pin.sym} 460 3320 0 0 {name=l181 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 720 3320 0 0 {name=RV16
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 3290 0 1 {name=l182 sig_type=std_logic lab=rv15}
C {lab_pin.sym} 720 3350 0 1 {name=l183 sig_type=std_logic lab=rv16}
C {lab_pin.sym} 700 3320 0 0 {name=l184 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 960 3320 0 0 {name=RV17
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 3290 0 1 {name=l185 sig_type=std_logic lab=rv16}
C {lab_pin.sym} 960 3350 0 1 {name=l186 sig_type=std_logic lab=rv17}
C {lab_pin.sym} 940 3320 0 0 {name=l187 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 1200 3320 0 0 {name=RV18
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 3290 0 1 {name=l188 sig_type=std_logic lab=rv17}
C {lab_pin.sym} 1200 3350 0 1 {name=l189 sig_type=std_logic lab=rv18}
C {lab_pin.sym} 1180 3320 0 0 {name=l190 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 1440 3320 0 0 {name=RV19
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 3290 0 1 {name=l191 sig_type=std_logic lab=rv18}
C {lab_pin.sym} 1440 3350 0 1 {name=l192 sig_type=std_logic lab=rv19}
C {lab_pin.sym} 1420 3320 0 0 {name=l193 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 1680 3320 0 0 {name=RV20
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 3290 0 1 {name=l194 sig_type=std_logic lab=rv19}
C {lab_pin.sym} 1680 3350 0 1 {name=l195 sig_type=std_logic lab=rv20}
C {lab_pin.sym} 1660 3320 0 0 {name=l196 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 1920 3320 0 0 {name=RV21
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1920 3290 0 1 {name=l197 sig_type=std_logic lab=rv20}
C {lab_pin.sym} 1920 3350 0 1 {name=l198 sig_type=std_logic lab=rv21}
C {lab_pin.sym} 1900 3320 0 0 {name=l199 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 2160 3320 0 0 {name=RV22
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2160 3290 0 1 {name=l200 sig_type=std_logic lab=rv21}
C {lab_pin.sym} 2160 3350 0 1 {name=l201 sig_type=std_logic lab=rv22}
C {lab_pin.sym} 2140 3320 0 0 {name=l202 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 2400 3320 0 0 {name=RV23
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 3290 0 1 {name=l203 sig_type=std_logic lab=rv22}
C {lab_pin.sym} 2400 3350 0 1 {name=l204 sig_type=std_logic lab=rv23}
C {lab_pin.sym} 2380 3320 0 0 {name=l205 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 2640 3320 0 0 {name=RV24
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2640 3290 0 1 {name=l206 sig_type=std_logic lab=rv23}
C {lab_pin.sym} 2640 3350 0 1 {name=l207 sig_type=std_logic lab=rv24}
C {lab_pin.sym} 2620 3320 0 0 {name=l208 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 0 3740 0 0 {name=RV25
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 3710 0 1 {name=l209 sig_type=std_logic lab=rv24}
C {lab_pin.sym} 0 3770 0 1 {name=l210 sig_type=std_logic lab=rv25}
C {lab_pin.sym} -20 3740 0 0 {name=l211 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 240 3740 0 0 {name=RV26
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 3710 0 1 {name=l212 sig_type=std_logic lab=rv25}
C {lab_pin.sym} 240 3770 0 1 {name=l213 sig_type=std_logic lab=rv26}
C {lab_pin.sym} 220 3740 0 0 {name=l214 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 480 3740 0 0 {name=RV27
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 3710 0 1 {name=l215 sig_type=std_logic lab=rv26}
C {lab_pin.sym} 480 3770 0 1 {name=l216 sig_type=std_logic lab=rv27}
C {lab_pin.sym} 460 3740 0 0 {name=l217 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 720 3740 0 0 {name=RV28
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 3710 0 1 {name=l218 sig_type=std_logic lab=rv27}
C {lab_pin.sym} 720 3770 0 1 {name=l219 sig_type=std_logic lab=rv28}
C {lab_pin.sym} 700 3740 0 0 {name=l220 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 960 3740 0 0 {name=RV29
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 3710 0 1 {name=l221 sig_type=std_logic lab=rv28}
C {lab_pin.sym} 960 3770 0 1 {name=l222 sig_type=std_logic lab=rv29}
C {lab_pin.sym} 940 3740 0 0 {name=l223 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 1200 3740 0 0 {name=RV30
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 3710 0 1 {name=l224 sig_type=std_logic lab=rv29}
C {lab_pin.sym} 1200 3770 0 1 {name=l225 sig_type=std_logic lab=rv30}
C {lab_pin.sym} 1180 3740 0 0 {name=l226 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 1440 3740 0 0 {name=RV31
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 3710 0 1 {name=l227 sig_type=std_logic lab=rv30}
C {lab_pin.sym} 1440 3770 0 1 {name=l228 sig_type=std_logic lab=rv31}
C {lab_pin.sym} 1420 3740 0 0 {name=l229 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 1680 3740 0 0 {name=RV32
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 3710 0 1 {name=l230 sig_type=std_logic lab=rv31}
C {lab_pin.sym} 1680 3770 0 1 {name=l231 sig_type=std_logic lab=rv32}
C {lab_pin.sym} 1660 3740 0 0 {name=l232 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 1920 3740 0 0 {name=RV33
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1920 3710 0 1 {name=l233 sig_type=std_logic lab=rv32}
C {lab_pin.sym} 1920 3770 0 1 {name=l234 sig_type=std_logic lab=rv33}
C {lab_pin.sym} 1900 3740 0 0 {name=l235 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 2160 3740 0 0 {name=RV34
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2160 3710 0 1 {name=l236 sig_type=std_logic lab=rv33}
C {lab_pin.sym} 2160 3770 0 1 {name=l237 sig_type=std_logic lab=rv34}
C {lab_pin.sym} 2140 3740 0 0 {name=l238 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 2400 3740 0 0 {name=RV35
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 3710 0 1 {name=l239 sig_type=std_logic lab=rv34}
C {lab_pin.sym} 2400 3770 0 1 {name=l240 sig_type=std_logic lab=rv35}
C {lab_pin.sym} 2380 3740 0 0 {name=l241 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 2640 3740 0 0 {name=RV36
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2640 3710 0 1 {name=l242 sig_type=std_logic lab=rv35}
C {lab_pin.sym} 2640 3770 0 1 {name=l243 sig_type=std_logic lab=rv36}
C {lab_pin.sym} 2620 3740 0 0 {name=l244 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 0 4160 0 0 {name=RV37
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 4130 0 1 {name=l245 sig_type=std_logic lab=rv36}
C {lab_pin.sym} 0 4190 0 1 {name=l246 sig_type=std_logic lab=rv37}
C {lab_pin.sym} -20 4160 0 0 {name=l247 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 240 4160 0 0 {name=RV38
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 4130 0 1 {name=l248 sig_type=std_logic lab=rv37}
C {lab_pin.sym} 240 4190 0 1 {name=l249 sig_type=std_logic lab=rvb}
C {lab_pin.sym} 220 4160 0 0 {name=l250 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 4160 0 0 {name=MV1
L=1
W=12
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 4190 0 1 {name=l251 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 460 4160 0 0 {name=l252 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 500 4130 0 1 {name=l253 sig_type=std_logic lab=rvb}
C {lab_pin.sym} 500 4160 0 1 {name=l254 sig_type=std_logic lab=AVDD}
T {3 cascode units, diode} 450 4220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 4160 0 0 {name=MV3
L=4
W=48
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 4130 0 1 {name=l259 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 940 4160 0 0 {name=l260 sig_type=std_logic lab=nd}
C {lab_pin.sym} 980 4190 0 1 {name=l261 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 980 4160 0 1 {name=l262 sig_type=std_logic lab=AGND}
T {3 unit sink, no cascode: VBC falls to 0.24 V
(ss, res low, 105 C, 1.62 V), room for one device} 930 4220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 4160 0 0 {name=CV
model=cap_mim_m3_1 W=20 L=20 MF=12 spiceprefix=X}
C {lab_pin.sym} 1200 4130 0 1 {name=l263 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1200 4190 0 1 {name=l264 sig_type=std_logic lab=AVDD}
T {VBC decoupling, 9.6 pF:
its source is 145 kOhm} 1170 4220 0 0 0.2 0.2 {}
T {BUFFER BIAS} 0 4650 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4780 0 0 {name=MBS1
L=1
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 4750 0 1 {name=l265 sig_type=std_logic lab=IBS}
C {lab_pin.sym} -20 4780 0 0 {name=l266 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 20 4810 0 1 {name=l267 sig_type=std_logic lab=ibsx}
C {lab_pin.sym} 20 4780 0 1 {name=l268 sig_type=std_logic lab=AGND}
T {4 units, cascoded} -30 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 4780 0 0 {name=MBS2
L=4
W=64
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 4750 0 1 {name=l269 sig_type=std_logic lab=ibsx}
C {lab_pin.sym} 220 4780 0 0 {name=l270 sig_type=std_logic lab=nd}
C {lab_pin.sym} 260 4810 0 1 {name=l271 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 260 4780 0 1 {name=l272 sig_type=std_logic lab=AGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 4780 0 0 {name=MBR1
L=1
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 4750 0 1 {name=l273 sig_type=std_logic lab=IBR}
C {lab_pin.sym} 460 4780 0 0 {name=l274 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 500 4810 0 1 {name=l275 sig_type=std_logic lab=ibrx}
C {lab_pin.sym} 500 4780 0 1 {name=l276 sig_type=std_logic lab=AGND}
T {4 units, cascoded} 450 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 4780 0 0 {name=MBR2
L=4
W=64
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 4750 0 1 {name=l277 sig_type=std_logic lab=ibrx}
C {lab_pin.sym} 700 4780 0 0 {name=l278 sig_type=std_logic lab=nd}
C {lab_pin.sym} 740 4810 0 1 {name=l279 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 740 4780 0 1 {name=l280 sig_type=std_logic lab=AGND}
T {START-UP} 0 5240 0 0 0.4 0.4 {}
T {SU is high until ND carries current; it pulls VGL and VBC down, as the core cascodes sit on VBC} 0 5280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5400 0 0 {name=MQ1a
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 5430 0 1 {name=l281 sig_type=std_logic lab=spa}
C {lab_pin.sym} -20 5400 0 0 {name=l282 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 20 5370 0 1 {name=l283 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 5400 0 1 {name=l284 sig_type=std_logic lab=AVDD}
T {weak pull-up, 8 x L20} -30 5460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 5400 0 0 {name=MQ1b
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 5430 0 1 {name=l285 sig_type=std_logic lab=spb}
C {lab_pin.sym} 220 5400 0 0 {name=l286 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 260 5370 0 1 {name=l287 sig_type=std_logic lab=spa}
C {lab_pin.sym} 260 5400 0 1 {name=l288 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 5400 0 0 {name=MQ1c
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 5430 0 1 {name=l289 sig_type=std_logic lab=spc}
C {lab_pin.sym} 460 5400 0 0 {name=l290 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 500 5370 0 1 {name=l291 sig_type=std_logic lab=spb}
C {lab_pin.sym} 500 5400 0 1 {name=l292 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 5400 0 0 {name=MQ1d
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 5430 0 1 {name=l293 sig_type=std_logic lab=spd}
C {lab_pin.sym} 700 5400 0 0 {name=l294 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 740 5370 0 1 {name=l295 sig_type=std_logic lab=spc}
C {lab_pin.sym} 740 5400 0 1 {name=l296 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 5400 0 0 {name=MQ1e
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 980 5430 0 1 {name=l297 sig_type=std_logic lab=spe}
C {lab_pin.sym} 940 5400 0 0 {name=l298 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 980 5370 0 1 {name=l299 sig_type=std_logic lab=spd}
C {lab_pin.sym} 980 5400 0 1 {name=l300 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 5400 0 0 {name=MQ1f
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 5430 0 1 {name=l301 sig_type=std_logic lab=spf}
C {lab_pin.sym} 1180 5400 0 0 {name=l302 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1220 5370 0 1 {name=l303 sig_type=std_logic lab=spe}
C {lab_pin.sym} 1220 5400 0 1 {name=l304 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 5400 0 0 {name=MQ1g
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1460 5430 0 1 {name=l305 sig_type=std_logic lab=spg}
C {lab_pin.sym} 1420 5400 0 0 {name=l306 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1460 5370 0 1 {name=l307 sig_type=std_logic lab=spf}
C {lab_pin.sym} 1460 5400 0 1 {name=l308 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 5400 0 0 {name=MQ1h
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1700 5430 0 1 {name=l309 sig_type=std_logic lab=su}
C {lab_pin.sym} 1660 5400 0 0 {name=l310 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1700 5370 0 1 {name=l311 sig_type=std_logic lab=spg}
C {lab_pin.sym} 1700 5400 0 1 {name=l312 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 5400 0 0 {name=MQ2
L=4
W=64
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1940 5370 0 1 {name=l313 sig_type=std_logic lab=su}
C {lab_pin.sym} 1900 5400 0 0 {name=l314 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1940 5430 0 1 {name=l315 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 1940 5400 0 1 {name=l316 sig_type=std_logic lab=AGND}
T {core-on detector, 4 units} 1890 5460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 5400 0 0 {name=MQ3
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 5370 0 1 {name=l317 sig_type=std_logic lab=VGL}
C {lab_pin.sym} 2140 5400 0 0 {name=l318 sig_type=std_logic lab=su}
C {lab_pin.sym} 2180 5430 0 1 {name=l319 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 2180 5400 0 1 {name=l320 sig_type=std_logic lab=AGND}
T {pulls VGL while off} 2130 5460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 5400 0 0 {name=MQ4
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 5370 0 1 {name=l321 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2380 5400 0 0 {name=l322 sig_type=std_logic lab=su}
C {lab_pin.sym} 2420 5430 0 1 {name=l323 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 2420 5400 0 1 {name=l324 sig_type=std_logic lab=AGND}
T {pulls VBC while off} 2370 5460 0 0 0.2 0.2 {}
