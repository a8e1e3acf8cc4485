* nanrtd_mirror biased through kit-device replicas, range pins through 1 kOhm

vavdd AVDD 0 {vdd}

* VBP replica: four units as diodes, PTAT sink of four unit currents
xdp1 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8 L=15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp2 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8 L=15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp3 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8 L=15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp4 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8 L=15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
bvbp VBP 0 i=4*1.46u*(temper+273.15)/300.15

* VBC replica: the cascode's twin under a PTAT drop of 400k x 1.46 uA
* The unit's VDSAT is 0.32 to 0.43 V, so its drain is held 0.53 to 0.74 V below AVDD.
rvbc AVDD vbcs 400k
xdc VBC VBC vbcs AVDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
bvbc VBC 0 i=1.46u*(temper+273.15)/300.15

* range pins through 1k
vr3 r3s 0 dc 0
vr2 r2s 0 dc 0
vr1 r1s 0 dc 0
vr0 r0s 0 dc 0
rr3 r3s RANGE3 1k
rr2 r2s RANGE2 1k
rr1 r1s RANGE1 1k
rr0 r0s RANGE0 1k

xmir AVDD 0 VBP VBC RANGE3 RANGE2 RANGE1 RANGE0 IS IR nanrtd_mirror
