v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {START-UP} 0 -440 0 0 0.4 0.4 {}
T {SU is high until ND carries current;
it pulls VGL and VBC down, as the
core cascodes sit on VBC} 0 -390 0 0 0.25 0.25 {}
T {weak pull-up,
8 x L20} 240 120 0 0 0.2 0.2 {}
T {core-on detector,
4 units} 200 770 0 0 0.2 0.2 {}
T {pulls VGL
while off} 380 770 0 0 0.2 0.2 {}
T {pulls VBC
while off} 590 770 0 0 0.2 0.2 {}
T {CORE} 720 -440 0 0 0.4 0.4 {}
T {I_PTAT = VT ln8 / R1, 5.5 uA at 27 C
sources cascoded on VBC at the mirror cascode's current density, so the source keeps
VSD = the VBC drop (0.51 V at ss_cold, VDSAT 0.28 V) and its gds no longer sets the supply rejection} 720 -390 0 0 0.25 0.25 {}
T {5 units W2 L8,
strong inversion} 1870 -150 0 0 0.2 0.2 {}
T {cascode,
4 x W4 L1} 1870 -20 0 0 0.2 0.2 {}
T {R1: 3 segments,
9.9 kOhm} 1270 230 0 0 0.2 0.2 {}
T {8x around Q1} 760 430 0 0 0.2 0.2 {}
T {1x, centre} 1780 740 0 0 0.2 0.2 {}
T {AMPLIFIER} 1860 -440 0 0 0.4 0.4 {}
T {Conducts only when the R1 top rises a VT
above VGL. That is the high-current state,
where the tail outgrows the load, and it
lifts EAO out of it.} 2020 -40 0 0 0.2 0.2 {}
T {input pair, 64 um2 each,
body on tail in a deep n-well:
no body effect, so TAIL
sits 24 mV higher for MA5} 1960 230 0 0 0.2 0.2 {}
T {load, 80 um2 for offset} 2360 -30 0 0 0.2 0.2 {}
T {tail, 2 units} 2460 330 0 0 0.2 0.2 {}
T {VGL decoupling
to AVDD} 2810 -60 0 0 0.2 0.2 {}
T {EAO and VGL are joined
at the level above} 2660 110 0 0 0.2 0.2 {}
T {NMOS REFERENCE AND CASCODE BIAS} 2920 -440 0 0 0.4 0.4 {}
T {NMOS unit nfet_01v8 W16 L4 (two W8 fingers) at 1.48 uA:
every sink is a whole number of units on ND; VDSAT 0.095 V at 105 C,
so MA5 and MF2 keep 50 mV at ss, res low, 105 C, 1.62 V} 2920 -390 0 0 0.25 0.25 {}
T {4/5 copy} 3390 -150 0 0 0.2 0.2 {}
T {1/5 copy} 2900 -150 0 0 0.2 0.2 {}
T {cascode as in
the core} 3390 -20 0 0 0.2 0.2 {}
T {cascoded diode,
3 units} 3310 390 0 0 0.2 0.2 {}
T {VNC holds the unit
drains at 0.19 V
(ss_cold)} 2890 250 0 0 0.2 0.2 {}
T {VBP} 3620 -440 0 0 0.4 0.4 {}
T {replica unit and cascode at the mirror's drain voltage; the follower MF1 closes the loop on VS
VS has no mirror load, so the loop crosses near 2 MHz and still has 20 dB at 100 kHz
against MF2's gds, which VS = 0.19 V at ss_cold makes large
MR1 then isolates the 30 pF of mirror gates: VBP follows AVDD through them, and VS only sets its DC
VS, the follower's output, and VSR, the replica's gate, are joined at the level above:
the VBP loop breaks there for its margin} 3620 -390 0 0 0.25 0.25 {}
T {replica of
mirror unit} 3750 -60 0 0 0.2 0.2 {}
T {replica cascode} 3740 50 0 0 0.2 0.2 {}
T {DR follows AVDD, so this drain's
capacitance to AGND is an error current:
small, and L2 for the DC output resistance} 3880 190 0 0 0.2 0.2 {}
T {one unit sets
1.48 uA} 3570 390 0 0 0.2 0.2 {}
T {loop pole,
0.4 pF to AVDD} 3960 -20 0 0 0.2 0.2 {}
T {LVT follower, body on VS in a deep
n-well: with its body on AGND
its VT moves with AVDD} 4210 0 0 0 0.2 0.2 {}
T {follower sink} 4050 390 0 0 0.2 0.2 {}
T {140 kOhm to 30 pF: 38 kHz;
body on VBP in a deep n-well,
as a body on AGND couples AGND in} 4510 215 0 0 0.2 0.2 {}
T {Pulls VBP down at power-up,
while DR is low; off by VGS
of MF1 once settled.} 4570 360 0 0 0.2 0.2 {}
T {VBC} 4860 -440 0 0 0.4 0.4 {}
T {unit drain = AVDD - drop: 0.51 / 0.57 / 0.72 V at ss_cold / tt / ff_hot,
PTAT and free of sheet spread
the diode is 3 cascode units at 3 unit currents, so its VSG is the cascode's} 4860 -390 0 0 0.25 0.25 {}
T {VBC drop:
38 segments} 4850 520 0 0 0.2 0.2 {}
T {3 cascode units,
diode} 5430 520 0 0 0.2 0.2 {}
T {3 unit sink, no cascode: VBC falls to 0.24 V
(ss, res low, 105 C, 1.62 V), room for one device} 5710 660 0 0 0.2 0.2 {}
T {VBC decoupling, 9.6 pF:
its source is 145 kOhm} 5890 500 0 0 0.2 0.2 {}
T {BUFFER BIAS} 6120 -440 0 0 0.4 0.4 {}
T {4 units,
cascoded} 6260 620 0 0 0.2 0.2 {}
T {4 units,
cascoded} 6520 620 0 0 0.2 0.2 {}
N 120 -200 120 -140 {lab=AVDD}
N 60 -110 80 -110 {lab=AGND}
N 120 -110 220 -110 {lab=AVDD}
N 120 -80 120 -60 {lab=spa}
N 120 -60 120 -40 {lab=spa}
N 60 -10 80 -10 {lab=AGND}
N 120 -10 220 -10 {lab=AVDD}
N 120 20 120 40 {lab=spb}
N 120 40 120 60 {lab=spb}
N 60 90 80 90 {lab=AGND}
N 120 90 220 90 {lab=AVDD}
N 120 120 120 140 {lab=spc}
N 120 140 120 160 {lab=spc}
N 60 190 80 190 {lab=AGND}
N 120 190 220 190 {lab=AVDD}
N 120 220 120 240 {lab=spd}
N 120 240 120 260 {lab=spd}
N 60 290 80 290 {lab=AGND}
N 120 290 220 290 {lab=AVDD}
N 120 320 120 340 {lab=spe}
N 120 340 120 360 {lab=spe}
N 60 390 80 390 {lab=AGND}
N 120 390 220 390 {lab=AVDD}
N 120 420 120 440 {lab=spf}
N 120 440 120 460 {lab=spf}
N 60 490 80 490 {lab=AGND}
N 120 490 220 490 {lab=AVDD}
N 120 520 120 540 {lab=spg}
N 120 540 120 560 {lab=spg}
N 60 590 80 590 {lab=AGND}
N 120 590 220 590 {lab=AVDD}
N 60 -110 60 -10 {lab=AGND}
N 60 -10 60 90 {lab=AGND}
N 60 90 60 190 {lab=AGND}
N 60 190 60 290 {lab=AGND}
N 60 290 60 390 {lab=AGND}
N 60 390 60 490 {lab=AGND}
N 60 490 60 590 {lab=AGND}
N 60 590 60 800 {lab=AGND}
N 220 -200 220 -110 {lab=AVDD}
N 220 -110 220 -10 {lab=AVDD}
N 220 -10 220 90 {lab=AVDD}
N 220 90 220 190 {lab=AVDD}
N 220 190 220 290 {lab=AVDD}
N 220 290 220 390 {lab=AVDD}
N 220 390 220 490 {lab=AVDD}
N 220 490 220 590 {lab=AVDD}
N 120 620 120 650 {lab=su}
N 120 650 200 650 {lab=su}
N 200 650 280 650 {lab=su}
N 280 650 520 650 {lab=su}
N 280 650 280 690 {lab=su}
N 280 720 280 750 {lab=AGND}
N 280 750 280 800 {lab=AGND}
N 480 720 520 720 {lab=su}
N 520 720 540 720 {lab=su}
N 520 650 520 720 {lab=su}
N 440 720 440 750 {lab=AGND}
N 440 750 440 800 {lab=AGND}
N 580 720 580 750 {lab=AGND}
N 580 750 580 800 {lab=AGND}
N 1740 -200 1740 -140 {lab=AVDD}
N 1740 -140 1740 -110 {lab=AVDD}
N 1500 -200 1500 -140 {lab=AVDD}
N 1500 -140 1500 -110 {lab=AVDD}
N 1540 -110 1620 -110 {lab=VGL}
N 1620 -110 1700 -110 {lab=VGL}
N 1540 10 1620 10 {lab=VBC}
N 1620 10 1700 10 {lab=VBC}
N 1500 -80 1500 -50 {lab=m2}
N 1500 -50 1500 -20 {lab=m2}
N 1740 -80 1740 -50 {lab=m1}
N 1740 -50 1740 -20 {lab=m1}
N 1400 10 1500 10 {lab=AVDD}
N 1400 -200 1400 10 {lab=AVDD}
N 1740 10 1840 10 {lab=AVDD}
N 1840 -200 1840 10 {lab=AVDD}
N 1500 40 1500 70 {lab=r1t}
N 1500 70 1500 110 {lab=r1t}
N 1500 170 1500 190 {lab=r1}
N 1500 190 1500 210 {lab=r1}
N 1500 270 1500 290 {lab=r2}
N 1500 290 1500 310 {lab=r2}
N 1520 140 1640 140 {lab=AGND}
N 1520 240 1640 240 {lab=AGND}
N 1520 340 1640 340 {lab=AGND}
N 1640 140 1640 240 {lab=AGND}
N 1640 240 1640 340 {lab=AGND}
N 1640 340 1640 800 {lab=AGND}
N 1460 700 1460 800 {lab=AGND}
N 1500 730 1500 800 {lab=AGND}
N 1500 370 1500 500 {lab=e2}
N 1500 500 1500 640 {lab=e2}
N 1500 640 1500 670 {lab=e2}
N 1290 700 1290 800 {lab=AGND}
N 1330 730 1330 800 {lab=AGND}
N 1330 640 1330 670 {lab=e2}
N 1120 700 1120 800 {lab=AGND}
N 1160 730 1160 800 {lab=AGND}
N 1160 640 1160 670 {lab=e2}
N 950 700 950 800 {lab=AGND}
N 990 730 990 800 {lab=AGND}
N 990 640 990 670 {lab=e2}
N 990 640 1160 640 {lab=e2}
N 1160 640 1330 640 {lab=e2}
N 1330 640 1500 640 {lab=e2}
N 1330 500 1330 530 {lab=e2}
N 1290 560 1290 610 {lab=AGND}
N 1330 590 1330 610 {lab=AGND}
N 1160 500 1160 530 {lab=e2}
N 1120 560 1120 610 {lab=AGND}
N 1160 590 1160 610 {lab=AGND}
N 990 500 990 530 {lab=e2}
N 950 560 950 610 {lab=AGND}
N 990 590 990 610 {lab=AGND}
N 820 500 820 530 {lab=e2}
N 780 560 780 610 {lab=AGND}
N 820 590 820 610 {lab=AGND}
N 820 500 990 500 {lab=e2}
N 990 500 1160 500 {lab=e2}
N 1160 500 1330 500 {lab=e2}
N 1330 500 1440 500 {lab=e2}
N 1440 500 1500 500 {lab=e2}
N 740 610 780 610 {lab=AGND}
N 780 610 820 610 {lab=AGND}
N 820 610 950 610 {lab=AGND}
N 950 610 990 610 {lab=AGND}
N 990 610 1120 610 {lab=AGND}
N 1120 610 1160 610 {lab=AGND}
N 1160 610 1290 610 {lab=AGND}
N 1290 610 1330 610 {lab=AGND}
N 740 610 740 800 {lab=AGND}
N 1700 700 1700 800 {lab=AGND}
N 1740 730 1740 800 {lab=AGND}
N 1740 40 1740 190 {lab=e1}
N 1740 190 1740 400 {lab=e1}
N 1740 400 1740 670 {lab=e1}
N 1500 70 1560 70 {lab=r1t}
N 1560 70 1920 70 {lab=r1t}
N 1920 70 2280 70 {lab=r1t}
N 1920 100 2020 100 {lab=AVDD}
N 1920 130 1920 150 {lab=EAO}
N 2320 -200 2320 -140 {lab=AVDD}
N 2320 -140 2320 -110 {lab=AVDD}
N 2560 -200 2560 -140 {lab=AVDD}
N 2560 -140 2560 -110 {lab=AVDD}
N 2360 -110 2440 -110 {lab=dm}
N 2440 -110 2520 -110 {lab=dm}
N 2320 -80 2320 -50 {lab=dm}
N 2320 -50 2320 40 {lab=dm}
N 2320 -50 2380 -50 {lab=dm}
N 2380 -50 2440 -50 {lab=dm}
N 2440 -110 2440 -50 {lab=dm}
N 2560 -80 2560 -20 {lab=EAO}
N 2560 -20 2560 40 {lab=EAO}
N 2560 -20 2700 -20 {lab=EAO}
N 2320 70 2320 100 {lab=tail}
N 2560 70 2560 100 {lab=tail}
N 2320 100 2320 130 {lab=tail}
N 2320 130 2440 130 {lab=tail}
N 2440 130 2500 130 {lab=tail}
N 2500 130 2560 130 {lab=tail}
N 2560 100 2560 130 {lab=tail}
N 2440 130 2440 250 {lab=tail}
N 2440 280 2440 310 {lab=AGND}
N 2440 310 2440 800 {lab=AGND}
N 1740 190 2620 190 {lab=e1}
N 2620 70 2620 190 {lab=e1}
N 2600 70 2620 70 {lab=e1}
N 2780 -200 2780 -140 {lab=AVDD}
N 2780 -80 2780 60 {lab=VGL}
N 2700 60 2780 60 {lab=VGL}
N 3260 -200 3260 -140 {lab=AVDD}
N 3260 -140 3260 -110 {lab=AVDD}
N 3040 -200 3040 -140 {lab=AVDD}
N 3040 -140 3040 -110 {lab=AVDD}
N 3080 -110 3150 -110 {lab=VGL}
N 3150 -110 3220 -110 {lab=VGL}
N 3260 -80 3260 -50 {lab=mc}
N 3260 -50 3260 -20 {lab=mc}
N 3260 10 3360 10 {lab=AVDD}
N 3360 -200 3360 10 {lab=AVDD}
N 3260 40 3260 100 {lab=nd}
N 3260 100 3260 160 {lab=nd}
N 3260 220 3260 260 {lab=ndx}
N 3260 260 3260 300 {lab=ndx}
N 3260 190 3360 190 {lab=AGND}
N 3260 330 3260 360 {lab=AGND}
N 3260 360 3260 800 {lab=AGND}
N 3300 330 3440 330 {lab=nd}
N 3440 100 3440 260 {lab=nd}
N 3440 260 3440 330 {lab=nd}
N 3260 100 3440 100 {lab=nd}
N 3040 -80 3040 100 {lab=vnc}
N 3040 100 3040 160 {lab=vnc}
N 3080 190 3120 190 {lab=vnc}
N 3120 190 3180 190 {lab=vnc}
N 3180 190 3220 190 {lab=vnc}
N 3040 100 3120 100 {lab=vnc}
N 3120 100 3120 190 {lab=vnc}
N 3040 190 3040 220 {lab=AGND}
N 3040 220 3040 800 {lab=AGND}
N 3720 -200 3720 -140 {lab=AVDD}
N 3720 -140 3720 -110 {lab=AVDD}
N 3600 -110 3680 -110 {lab=VSR}
N 3720 -80 3720 -50 {lab=xr}
N 3720 -50 3720 -20 {lab=xr}
N 3720 10 3820 10 {lab=AVDD}
N 3820 -200 3820 10 {lab=AVDD}
N 3720 40 3720 100 {lab=dr}
N 3720 100 3720 160 {lab=dr}
N 3720 190 3820 190 {lab=AGND}
N 3720 220 3720 260 {lab=drx}
N 3720 260 3720 300 {lab=drx}
N 3720 330 3720 360 {lab=AGND}
N 3720 360 3720 800 {lab=AGND}
N 3720 100 3780 100 {lab=dr}
N 3780 100 3860 100 {lab=dr}
N 3860 100 3940 100 {lab=dr}
N 3940 100 4140 100 {lab=dr}
N 3940 70 3940 100 {lab=dr}
N 3940 -200 3940 10 {lab=AVDD}
N 4180 -200 4180 70 {lab=AVDD}
N 4180 100 4180 130 {lab=VS}
N 4180 130 4180 180 {lab=VS}
N 4180 180 4180 300 {lab=VS}
N 4180 330 4180 360 {lab=AGND}
N 4180 360 4180 800 {lab=AGND}
N 4180 180 4400 180 {lab=VS}
N 4400 180 4400 210 {lab=VS}
N 4400 180 4720 180 {lab=VS}
N 4400 240 4400 270 {lab=VBP}
N 4400 270 4400 300 {lab=VBP}
N 4400 300 4400 350 {lab=VBP}
N 4400 300 4720 300 {lab=VBP}
N 4400 380 4500 380 {lab=AVDD}
N 4400 410 4400 800 {lab=AGND}
N 3860 100 3860 460 {lab=dr}
N 3860 460 4320 460 {lab=dr}
N 4320 380 4320 460 {lab=dr}
N 4320 380 4360 380 {lab=dr}
N 4960 -100 4960 -90 {lab=rv1}
N 4960 -90 4960 -80 {lab=rv1}
N 4960 -20 4960 -10 {lab=rv2}
N 4960 -10 4960 0 {lab=rv2}
N 4960 60 4960 70 {lab=rv3}
N 4960 70 4960 80 {lab=rv3}
N 4960 140 4960 150 {lab=rv4}
N 4960 150 4960 160 {lab=rv4}
N 4960 220 4960 230 {lab=rv5}
N 4960 230 4960 240 {lab=rv5}
N 4960 300 4960 310 {lab=rv6}
N 4960 310 4960 320 {lab=rv6}
N 4960 380 4960 390 {lab=rv7}
N 4960 390 4960 400 {lab=rv7}
N 5060 380 5060 390 {lab=rv9}
N 5060 390 5060 400 {lab=rv9}
N 5060 300 5060 310 {lab=rv10}
N 5060 310 5060 320 {lab=rv10}
N 5060 220 5060 230 {lab=rv11}
N 5060 230 5060 240 {lab=rv11}
N 5060 140 5060 150 {lab=rv12}
N 5060 150 5060 160 {lab=rv12}
N 5060 60 5060 70 {lab=rv13}
N 5060 70 5060 80 {lab=rv13}
N 5060 -20 5060 -10 {lab=rv14}
N 5060 -10 5060 0 {lab=rv14}
N 5060 -100 5060 -90 {lab=rv15}
N 5060 -90 5060 -80 {lab=rv15}
N 5280 -100 5280 -90 {lab=rv17}
N 5280 -90 5280 -80 {lab=rv17}
N 5280 -20 5280 -10 {lab=rv18}
N 5280 -10 5280 0 {lab=rv18}
N 5280 60 5280 70 {lab=rv19}
N 5280 70 5280 80 {lab=rv19}
N 5280 140 5280 150 {lab=rv20}
N 5280 150 5280 160 {lab=rv20}
N 5280 220 5280 230 {lab=rv21}
N 5280 230 5280 240 {lab=rv21}
N 5280 300 5280 310 {lab=rv22}
N 5280 310 5280 320 {lab=rv22}
N 5280 380 5280 390 {lab=rv23}
N 5280 390 5280 400 {lab=rv23}
N 5380 380 5380 390 {lab=rv25}
N 5380 390 5380 400 {lab=rv25}
N 5380 300 5380 310 {lab=rv26}
N 5380 310 5380 320 {lab=rv26}
N 5380 220 5380 230 {lab=rv27}
N 5380 230 5380 240 {lab=rv27}
N 5380 140 5380 150 {lab=rv28}
N 5380 150 5380 160 {lab=rv28}
N 5380 60 5380 70 {lab=rv29}
N 5380 70 5380 80 {lab=rv29}
N 5380 -20 5380 -10 {lab=rv30}
N 5380 -10 5380 0 {lab=rv30}
N 5600 -20 5600 -10 {lab=rv32}
N 5600 -10 5600 0 {lab=rv32}
N 5600 60 5600 70 {lab=rv33}
N 5600 70 5600 80 {lab=rv33}
N 5600 140 5600 150 {lab=rv34}
N 5600 150 5600 160 {lab=rv34}
N 5600 220 5600 230 {lab=rv35}
N 5600 230 5600 240 {lab=rv35}
N 5600 300 5600 310 {lab=rv36}
N 5600 310 5600 320 {lab=rv36}
N 5600 380 5600 390 {lab=rv37}
N 5600 390 5600 400 {lab=rv37}
N 4960 -200 4960 -160 {lab=AVDD}
N 4960 460 4960 480 {lab=rv8}
N 4960 480 5010 480 {lab=rv8}
N 5010 480 5060 480 {lab=rv8}
N 5060 460 5060 480 {lab=rv8}
N 5060 -180 5060 -160 {lab=rv16}
N 5060 -180 5170 -180 {lab=rv16}
N 5170 -180 5280 -180 {lab=rv16}
N 5280 -180 5280 -160 {lab=rv16}
N 5280 460 5280 480 {lab=rv24}
N 5280 480 5330 480 {lab=rv24}
N 5330 480 5380 480 {lab=rv24}
N 5380 460 5380 480 {lab=rv24}
N 5380 -100 5380 -80 {lab=rv31}
N 5380 -100 5490 -100 {lab=rv31}
N 5490 -100 5600 -100 {lab=rv31}
N 5600 -100 5600 -80 {lab=rv31}
N 4980 -130 5010 -130 {lab=AVDD}
N 4980 -50 5010 -50 {lab=AVDD}
N 4980 30 5010 30 {lab=AVDD}
N 4980 110 5010 110 {lab=AVDD}
N 4980 190 5010 190 {lab=AVDD}
N 4980 270 5010 270 {lab=AVDD}
N 4980 350 5010 350 {lab=AVDD}
N 4980 430 5010 430 {lab=AVDD}
N 5010 430 5040 430 {lab=AVDD}
N 5010 350 5040 350 {lab=AVDD}
N 5010 270 5040 270 {lab=AVDD}
N 5010 190 5040 190 {lab=AVDD}
N 5010 110 5040 110 {lab=AVDD}
N 5010 30 5040 30 {lab=AVDD}
N 5010 -50 5040 -50 {lab=AVDD}
N 5010 -130 5040 -130 {lab=AVDD}
N 5010 -200 5010 -130 {lab=AVDD}
N 5010 -130 5010 -50 {lab=AVDD}
N 5010 -50 5010 30 {lab=AVDD}
N 5010 30 5010 110 {lab=AVDD}
N 5010 110 5010 190 {lab=AVDD}
N 5010 190 5010 270 {lab=AVDD}
N 5010 270 5010 350 {lab=AVDD}
N 5010 350 5010 430 {lab=AVDD}
N 5300 -130 5330 -130 {lab=AVDD}
N 5300 -50 5330 -50 {lab=AVDD}
N 5300 30 5330 30 {lab=AVDD}
N 5300 110 5330 110 {lab=AVDD}
N 5300 190 5330 190 {lab=AVDD}
N 5300 270 5330 270 {lab=AVDD}
N 5300 350 5330 350 {lab=AVDD}
N 5300 430 5330 430 {lab=AVDD}
N 5330 430 5360 430 {lab=AVDD}
N 5330 350 5360 350 {lab=AVDD}
N 5330 270 5360 270 {lab=AVDD}
N 5330 190 5360 190 {lab=AVDD}
N 5330 110 5360 110 {lab=AVDD}
N 5330 30 5360 30 {lab=AVDD}
N 5330 -50 5360 -50 {lab=AVDD}
N 5330 -200 5330 -130 {lab=AVDD}
N 5330 -130 5330 -50 {lab=AVDD}
N 5330 -50 5330 30 {lab=AVDD}
N 5330 30 5330 110 {lab=AVDD}
N 5330 110 5330 190 {lab=AVDD}
N 5330 190 5330 270 {lab=AVDD}
N 5330 270 5330 350 {lab=AVDD}
N 5330 350 5330 430 {lab=AVDD}
N 5620 -50 5650 -50 {lab=AVDD}
N 5620 30 5650 30 {lab=AVDD}
N 5620 110 5650 110 {lab=AVDD}
N 5620 190 5650 190 {lab=AVDD}
N 5620 270 5650 270 {lab=AVDD}
N 5620 350 5650 350 {lab=AVDD}
N 5620 430 5650 430 {lab=AVDD}
N 5650 -200 5650 -50 {lab=AVDD}
N 5650 -50 5650 30 {lab=AVDD}
N 5650 30 5650 110 {lab=AVDD}
N 5650 110 5650 190 {lab=AVDD}
N 5650 190 5650 270 {lab=AVDD}
N 5650 270 5650 350 {lab=AVDD}
N 5650 350 5650 430 {lab=AVDD}
N 5600 460 5600 490 {lab=rvb}
N 5600 490 5600 520 {lab=rvb}
N 5600 550 5700 550 {lab=AVDD}
N 5560 550 5560 610 {lab=VBC}
N 5560 610 5600 610 {lab=VBC}
N 5600 580 5600 610 {lab=VBC}
N 5600 610 5600 640 {lab=VBC}
N 5600 670 5600 700 {lab=AGND}
N 5600 700 5600 800 {lab=AGND}
N 5860 -200 5860 530 {lab=AVDD}
N 5600 610 5860 610 {lab=VBC}
N 5860 590 5860 610 {lab=VBC}
N 5860 610 5980 610 {lab=VBC}
N 6220 450 6320 450 {lab=AGND}
N 6220 480 6220 520 {lab=ibsx}
N 6220 520 6220 560 {lab=ibsx}
N 6220 590 6220 620 {lab=AGND}
N 6220 620 6220 800 {lab=AGND}
N 6220 360 6220 420 {lab=IBS}
N 6220 360 6340 360 {lab=IBS}
N 6480 450 6580 450 {lab=AGND}
N 6480 480 6480 520 {lab=ibrx}
N 6480 520 6480 560 {lab=ibrx}
N 6480 590 6480 620 {lab=AGND}
N 6480 620 6480 800 {lab=AGND}
N 6480 360 6480 420 {lab=IBR}
N 6480 360 6600 360 {lab=IBR}
N 0 -200 120 -200 {lab=AVDD}
N 120 -200 220 -200 {lab=AVDD}
N 220 -200 1400 -200 {lab=AVDD}
N 1400 -200 1500 -200 {lab=AVDD}
N 1500 -200 1740 -200 {lab=AVDD}
N 1740 -200 1840 -200 {lab=AVDD}
N 1840 -200 2320 -200 {lab=AVDD}
N 2320 -200 2560 -200 {lab=AVDD}
N 2560 -200 2780 -200 {lab=AVDD}
N 2780 -200 3040 -200 {lab=AVDD}
N 3040 -200 3260 -200 {lab=AVDD}
N 3260 -200 3360 -200 {lab=AVDD}
N 3360 -200 3720 -200 {lab=AVDD}
N 3720 -200 3820 -200 {lab=AVDD}
N 3820 -200 3940 -200 {lab=AVDD}
N 3940 -200 4180 -200 {lab=AVDD}
N 4180 -200 4960 -200 {lab=AVDD}
N 4960 -200 5010 -200 {lab=AVDD}
N 5010 -200 5330 -200 {lab=AVDD}
N 5330 -200 5650 -200 {lab=AVDD}
N 5650 -200 5860 -200 {lab=AVDD}
N 5860 -200 6680 -200 {lab=AVDD}
N 0 800 60 800 {lab=AGND}
N 60 800 280 800 {lab=AGND}
N 280 800 440 800 {lab=AGND}
N 440 800 580 800 {lab=AGND}
N 580 800 740 800 {lab=AGND}
N 740 800 950 800 {lab=AGND}
N 950 800 990 800 {lab=AGND}
N 990 800 1120 800 {lab=AGND}
N 1120 800 1160 800 {lab=AGND}
N 1160 800 1290 800 {lab=AGND}
N 1290 800 1330 800 {lab=AGND}
N 1330 800 1460 800 {lab=AGND}
N 1460 800 1500 800 {lab=AGND}
N 1500 800 1640 800 {lab=AGND}
N 1640 800 1700 800 {lab=AGND}
N 1700 800 1740 800 {lab=AGND}
N 1740 800 2440 800 {lab=AGND}
N 2440 800 3040 800 {lab=AGND}
N 3040 800 3260 800 {lab=AGND}
N 3260 800 3720 800 {lab=AGND}
N 3720 800 4180 800 {lab=AGND}
N 4180 800 4400 800 {lab=AGND}
N 4400 800 5600 800 {lab=AGND}
N 5600 800 6220 800 {lab=AGND}
N 6220 800 6480 800 {lab=AGND}
N 6480 800 6680 800 {lab=AGND}
C {iopin.sym} 0 -200 0 1 {name=p1 lab=AVDD}
C {iopin.sym} 0 800 0 1 {name=p2 lab=AGND}
C {iopin.sym} 2700 -20 0 0 {name=p3 lab=EAO}
C {iopin.sym} 2700 60 0 1 {name=p4 lab=VGL}
C {iopin.sym} 4720 300 0 0 {name=p5 lab=VBP}
C {iopin.sym} 5980 610 0 0 {name=p6 lab=VBC}
C {iopin.sym} 6340 360 0 0 {name=p7 lab=IBS}
C {iopin.sym} 6600 360 0 0 {name=p8 lab=IBR}
C {iopin.sym} 4720 180 0 0 {name=p9 lab=VS}
C {iopin.sym} 3600 -110 0 1 {name=p10 lab=VSR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 -110 0 0 {name=MS1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -110 0 1 {name=MS2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 10 0 0 {name=MSC1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 10 0 1 {name=MSC2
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
C {sky130_fd_pr/pnp_05v5.sym} 1720 700 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {sky130_fd_pr/pnp_05v5.sym} 1480 700 0 0 {name=Q2a
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {sky130_fd_pr/pnp_05v5.sym} 1310 700 0 0 {name=Q2b
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {sky130_fd_pr/pnp_05v5.sym} 1140 700 0 0 {name=Q2c
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {sky130_fd_pr/pnp_05v5.sym} 970 700 0 0 {name=Q2d
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {sky130_fd_pr/pnp_05v5.sym} 1310 560 0 0 {name=Q2e
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {sky130_fd_pr/pnp_05v5.sym} 1140 560 0 0 {name=Q2f
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {sky130_fd_pr/pnp_05v5.sym} 970 560 0 0 {name=Q2g
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {sky130_fd_pr/pnp_05v5.sym} 800 560 0 0 {name=Q2h
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 1500 140 0 1 {name=R1a
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 240 0 1 {name=R1b
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 340 0 1 {name=R1c
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 70 0 0 {name=MA1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 70 0 1 {name=MA2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 -110 0 1 {name=MA3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 -110 0 0 {name=MA4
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
C {sky130_fd_pr/nfet_01v8.sym} 2420 280 0 0 {name=MA5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 100 0 0 {name=MK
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2780 -110 2 0 {name=CG
model=cap_mim_m3_1 W=20 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3240 -110 0 0 {name=MC1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3240 10 0 0 {name=MCC1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3240 190 0 0 {name=MN1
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
C {sky130_fd_pr/nfet_01v8.sym} 3280 330 0 1 {name=MN2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 -110 0 1 {name=MC2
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
C {sky130_fd_pr/nfet_01v8.sym} 3060 190 0 1 {name=MN3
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
C {sky130_fd_pr/pfet_01v8.sym} 3700 -110 0 0 {name=MU1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 10 0 0 {name=MU2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 190 0 0 {name=MU3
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
C {sky130_fd_pr/nfet_01v8.sym} 3700 330 0 0 {name=MU4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4160 100 0 0 {name=MF1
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
C {sky130_fd_pr/nfet_01v8.sym} 4160 330 0 0 {name=MF2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 3940 40 2 0 {name=CD
model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4380 240 0 0 {name=MR1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4380 380 0 0 {name=MP1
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
C {sky130_fd_pr/res_high_po.sym} 4960 -130 0 1 {name=RV1
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 4960 -50 0 1 {name=RV2
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 4960 30 0 1 {name=RV3
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 4960 110 0 1 {name=RV4
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 4960 190 0 1 {name=RV5
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 4960 270 0 1 {name=RV6
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 4960 350 0 1 {name=RV7
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 4960 430 0 1 {name=RV8
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5060 430 2 1 {name=RV9
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5060 350 2 1 {name=RV10
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5060 270 2 1 {name=RV11
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5060 190 2 1 {name=RV12
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5060 110 2 1 {name=RV13
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5060 30 2 1 {name=RV14
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5060 -50 2 1 {name=RV15
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5060 -130 2 1 {name=RV16
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5280 -130 0 1 {name=RV17
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5280 -50 0 1 {name=RV18
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5280 30 0 1 {name=RV19
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5280 110 0 1 {name=RV20
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5280 190 0 1 {name=RV21
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5280 270 0 1 {name=RV22
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5280 350 0 1 {name=RV23
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5280 430 0 1 {name=RV24
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5380 430 2 1 {name=RV25
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5380 350 2 1 {name=RV26
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5380 270 2 1 {name=RV27
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5380 190 2 1 {name=RV28
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5380 110 2 1 {name=RV29
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5380 30 2 1 {name=RV30
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5380 -50 2 1 {name=RV31
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5600 -50 0 1 {name=RV32
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5600 30 0 1 {name=RV33
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5600 110 0 1 {name=RV34
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5600 190 0 1 {name=RV35
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5600 270 0 1 {name=RV36
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5600 350 0 1 {name=RV37
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 5600 430 0 1 {name=RV38
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5580 550 0 0 {name=MV1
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
C {sky130_fd_pr/nfet_01v8.sym} 5580 670 0 0 {name=MV3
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 5860 560 2 0 {name=CV
model=cap_mim_m3_1 W=20 L=20 MF=12 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6200 450 0 0 {name=MBS1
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
C {sky130_fd_pr/nfet_01v8.sym} 6200 590 0 0 {name=MBS2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6460 450 0 0 {name=MBR1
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
C {sky130_fd_pr/nfet_01v8.sym} 6460 590 0 0 {name=MBR2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -110 0 0 {name=MQ1a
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -10 0 0 {name=MQ1b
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 90 0 0 {name=MQ1c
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 190 0 0 {name=MQ1d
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 290 0 0 {name=MQ1e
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 390 0 0 {name=MQ1f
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 490 0 0 {name=MQ1g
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 590 0 0 {name=MQ1h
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
C {sky130_fd_pr/nfet_01v8.sym} 260 720 0 0 {name=MQ2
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
C {sky130_fd_pr/nfet_01v8.sym} 460 720 0 1 {name=MQ3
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
C {sky130_fd_pr/nfet_01v8.sym} 560 720 0 0 {name=MQ4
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
C {lab_pin.sym} 120 -60 0 0 {name=l1 sig_type=std_logic lab=spa}
C {lab_pin.sym} 120 40 0 0 {name=l2 sig_type=std_logic lab=spb}
C {lab_pin.sym} 120 140 0 0 {name=l3 sig_type=std_logic lab=spc}
C {lab_pin.sym} 120 240 0 0 {name=l4 sig_type=std_logic lab=spd}
C {lab_pin.sym} 120 340 0 0 {name=l5 sig_type=std_logic lab=spe}
C {lab_pin.sym} 120 440 0 0 {name=l6 sig_type=std_logic lab=spf}
C {lab_pin.sym} 120 540 0 0 {name=l7 sig_type=std_logic lab=spg}
C {lab_wire.sym} 200 650 0 0 {name=l8 sig_type=std_logic lab=su}
C {lab_pin.sym} 240 720 0 0 {name=l9 sig_type=std_logic lab=nd}
C {lab_pin.sym} 440 690 0 0 {name=l10 sig_type=std_logic lab=VGL}
C {lab_pin.sym} 580 690 0 1 {name=l11 sig_type=std_logic lab=VBC}
C {lab_wire.sym} 1620 -110 0 0 {name=l12 sig_type=std_logic lab=VGL}
C {lab_wire.sym} 1620 10 0 0 {name=l13 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1500 -50 0 0 {name=l14 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1740 -50 0 1 {name=l15 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1500 190 0 1 {name=l16 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1500 290 0 1 {name=l17 sig_type=std_logic lab=r2}
C {lab_wire.sym} 1440 500 0 0 {name=l18 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1740 400 0 1 {name=l19 sig_type=std_logic lab=e1}
C {lab_wire.sym} 1560 70 0 0 {name=l20 sig_type=std_logic lab=r1t}
C {lab_pin.sym} 1880 100 0 0 {name=l21 sig_type=std_logic lab=VGL}
C {lab_pin.sym} 2020 100 0 1 {name=l22 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1920 150 0 0 {name=l23 sig_type=std_logic lab=EAO}
C {lab_wire.sym} 2380 -50 0 0 {name=l24 sig_type=std_logic lab=dm}
C {lab_wire.sym} 2500 130 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2400 280 0 0 {name=l26 sig_type=std_logic lab=nd}
C {lab_wire.sym} 3150 -110 0 0 {name=l27 sig_type=std_logic lab=VGL}
C {lab_pin.sym} 3260 -50 0 1 {name=l28 sig_type=std_logic lab=mc}
C {lab_pin.sym} 3220 10 0 0 {name=l29 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 3260 260 0 0 {name=l30 sig_type=std_logic lab=ndx}
C {lab_pin.sym} 3360 190 0 1 {name=l31 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 3440 260 0 1 {name=l32 sig_type=std_logic lab=nd}
C {lab_wire.sym} 3180 190 0 0 {name=l33 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 3720 -50 0 0 {name=l34 sig_type=std_logic lab=xr}
C {lab_pin.sym} 3680 10 0 0 {name=l35 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 3680 190 0 0 {name=l36 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 3820 190 0 1 {name=l37 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 3720 260 0 0 {name=l38 sig_type=std_logic lab=drx}
C {lab_pin.sym} 3680 330 0 0 {name=l39 sig_type=std_logic lab=nd}
C {lab_wire.sym} 3780 100 0 0 {name=l40 sig_type=std_logic lab=dr}
C {lab_pin.sym} 4140 330 0 0 {name=l41 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4360 240 0 0 {name=l42 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4500 380 0 1 {name=l43 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4960 -90 0 1 {name=l44 sig_type=std_logic lab=rv1}
C {lab_pin.sym} 4960 -10 0 1 {name=l45 sig_type=std_logic lab=rv2}
C {lab_pin.sym} 4960 70 0 1 {name=l46 sig_type=std_logic lab=rv3}
C {lab_pin.sym} 4960 150 0 1 {name=l47 sig_type=std_logic lab=rv4}
C {lab_pin.sym} 4960 230 0 1 {name=l48 sig_type=std_logic lab=rv5}
C {lab_pin.sym} 4960 310 0 1 {name=l49 sig_type=std_logic lab=rv6}
C {lab_pin.sym} 4960 390 0 1 {name=l50 sig_type=std_logic lab=rv7}
C {lab_pin.sym} 5060 390 0 0 {name=l51 sig_type=std_logic lab=rv9}
C {lab_pin.sym} 5060 310 0 0 {name=l52 sig_type=std_logic lab=rv10}
C {lab_pin.sym} 5060 230 0 0 {name=l53 sig_type=std_logic lab=rv11}
C {lab_pin.sym} 5060 150 0 0 {name=l54 sig_type=std_logic lab=rv12}
C {lab_pin.sym} 5060 70 0 0 {name=l55 sig_type=std_logic lab=rv13}
C {lab_pin.sym} 5060 -10 0 0 {name=l56 sig_type=std_logic lab=rv14}
C {lab_pin.sym} 5060 -90 0 0 {name=l57 sig_type=std_logic lab=rv15}
C {lab_pin.sym} 5280 -90 0 1 {name=l58 sig_type=std_logic lab=rv17}
C {lab_pin.sym} 5280 -10 0 1 {name=l59 sig_type=std_logic lab=rv18}
C {lab_pin.sym} 5280 70 0 1 {name=l60 sig_type=std_logic lab=rv19}
C {lab_pin.sym} 5280 150 0 1 {name=l61 sig_type=std_logic lab=rv20}
C {lab_pin.sym} 5280 230 0 1 {name=l62 sig_type=std_logic lab=rv21}
C {lab_pin.sym} 5280 310 0 1 {name=l63 sig_type=std_logic lab=rv22}
C {lab_pin.sym} 5280 390 0 1 {name=l64 sig_type=std_logic lab=rv23}
C {lab_pin.sym} 5380 390 0 0 {name=l65 sig_type=std_logic lab=rv25}
C {lab_pin.sym} 5380 310 0 0 {name=l66 sig_type=std_logic lab=rv26}
C {lab_pin.sym} 5380 230 0 0 {name=l67 sig_type=std_logic lab=rv27}
C {lab_pin.sym} 5380 150 0 0 {name=l68 sig_type=std_logic lab=rv28}
C {lab_pin.sym} 5380 70 0 0 {name=l69 sig_type=std_logic lab=rv29}
C {lab_pin.sym} 5380 -10 0 0 {name=l70 sig_type=std_logic lab=rv30}
C {lab_pin.sym} 5600 -10 0 1 {name=l71 sig_type=std_logic lab=rv32}
C {lab_pin.sym} 5600 70 0 1 {name=l72 sig_type=std_logic lab=rv33}
C {lab_pin.sym} 5600 150 0 1 {name=l73 sig_type=std_logic lab=rv34}
C {lab_pin.sym} 5600 230 0 1 {name=l74 sig_type=std_logic lab=rv35}
C {lab_pin.sym} 5600 310 0 1 {name=l75 sig_type=std_logic lab=rv36}
C {lab_pin.sym} 5600 390 0 1 {name=l76 sig_type=std_logic lab=rv37}
C {lab_wire.sym} 5010 480 0 0 {name=l77 sig_type=std_logic lab=rv8}
C {lab_wire.sym} 5170 -180 0 0 {name=l78 sig_type=std_logic lab=rv16}
C {lab_wire.sym} 5330 480 0 0 {name=l79 sig_type=std_logic lab=rv24}
C {lab_wire.sym} 5490 -100 0 0 {name=l80 sig_type=std_logic lab=rv31}
C {lab_pin.sym} 5600 490 0 1 {name=l81 sig_type=std_logic lab=rvb}
C {lab_pin.sym} 5700 550 0 1 {name=l82 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 5560 670 0 0 {name=l83 sig_type=std_logic lab=nd}
C {lab_pin.sym} 6180 450 0 0 {name=l84 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 6320 450 0 1 {name=l85 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 6220 520 0 0 {name=l86 sig_type=std_logic lab=ibsx}
C {lab_pin.sym} 6180 590 0 0 {name=l87 sig_type=std_logic lab=nd}
C {lab_pin.sym} 6440 450 0 0 {name=l88 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 6580 450 0 1 {name=l89 sig_type=std_logic lab=AGND}
C {lab_pin.sym} 6480 520 0 0 {name=l90 sig_type=std_logic lab=ibrx}
C {lab_pin.sym} 6440 590 0 0 {name=l91 sig_type=std_logic lab=nd}
