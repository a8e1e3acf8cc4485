* nanrtd_buf's fixture from kit devices: the reference's bias sink, the mirror's output current, the strip
* Shared by buf_kick.spice and buf.spice. One buf_bias drives any number of sinks and sources.

* PTAT CORE AND GATE LINES
* VT ln 8 across R1, the reference's law on its own devices and sizes (nanrtd_ref: MS, Q, R1, MA,
* MC, MN); the cascodes on MS are left out, as e1 and r1t sit at one voltage. ND and VNC are the
* reference's gate lines of its buffer sinks, VBP and VBC the mirror's.
.subckt buf_bias AVDD AGND ND VNC VBP VBC
* CORE, 5.5 uA at tt
xms1 e1 vg AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=8 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xms2 r1t vg AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=8 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xq1 AGND AGND e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a AGND AGND e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b AGND AGND e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c AGND AGND e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d AGND AGND e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e AGND AGND e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f AGND AGND e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g AGND AGND e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h AGND AGND e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
* R1, the strip's segment
xr1a r1 r1t AGND sky130_fd_pr__res_high_po W=1.41 L=13.1
xr1b r2 r1 AGND sky130_fd_pr__res_high_po W=1.41 L=13.1
xr1c e2 r2 AGND sky130_fd_pr__res_high_po W=1.41 L=13.1

* AMPLIFIER, output on the sources' gate
xma1 dm r1t tail tail sky130_fd_pr__nfet_01v8_lvt L=4 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xma2 vg e1 tail tail sky130_fd_pr__nfet_01v8_lvt L=4 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xma3 dm dm AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=16 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xma4 vg dm AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=16 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xma5 tail ND AGND AGND sky130_fd_pr__nfet_01v8 L=4 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* anti-latch, as MK: lifts vg when it runs away below r1t
xmk vg vg r1t AVDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcg vg AVDD sky130_fd_pr__cap_mim_m3_1 W=20 L=30 MF=1

* START-UP
* The long pull-up lifts su while the core is off, and MQ3 then pulls vg down; once the core runs,
* MQ2 holds su at AGND and MQ3 is off.
xmq1a spa AGND AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq1b su AGND spa AVDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq2 su ND AGND AGND sky130_fd_pr__nfet_01v8 L=4 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmq3 vg su AGND AGND sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SINK GATE LINES
* ND: cascoded diode of 0.8 x the core current (MC1, MN1, MN2); VNC: the cascodes' gate (MC2, MN3)
xmc1 ND vg AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=8 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmn1 ND VNC ndx AGND sky130_fd_pr__nfet_01v8_lvt L=1 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmn2 ndx ND AGND AGND sky130_fd_pr__nfet_01v8 L=4 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xmc2 VNC vg AVDD AVDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 VNC VNC AGND AGND sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MIRROR GATE LINES
* VBP: four mirror units as a diode on a sink of 64/48 x 0.8 = 16/15 of the core, four units of
* 4/15 each. A cascode would not fit under VBP (0.19 V at ss_cold), so this sink is plain.
xdp VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8 L=15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xdps VBP ND AGND AGND sky130_fd_pr__nfet_01v8 L=4 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* VBC: as the reference's, 0.8 x the core through about 125 kOhm of R1's poly and an LVT diode
* One strip for the reference's 38 segments: L 542.5, not 38 x 13.1, makes up their 37 more pairs of heads.
xrv rvb AVDD AVDD sky130_fd_pr__res_high_po W=1.41 L=542.5
xmv1 VBC VBC rvb AVDD sky130_fd_pr__pfet_01v8_lvt L=1 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmv3 VBC ND AGND AGND sky130_fd_pr__nfet_01v8 L=4 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
.ends buf_bias

* BUFFER BIAS SINK
* The reference's IBS and IBR sinks (MBS1 over MBS2): 16/15 of the core, about 5.9 uA at tt.
.subckt buf_sink IB ND VNC AGND
xmbs1 IB VNC sx AGND sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmbs2 sx ND AGND AGND sky130_fd_pr__nfet_01v8 L=4 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
.ends buf_sink

* MIRROR OUTPUT AT CODE 8
* 24 of the mirror's units (W 4, L 15) as fingers of one device, under their LVT cascodes: about
* 36 uA at tt, 0.5 to 2 % above the mirror's own output in the channel.
.subckt buf_source OUT VBP VBC AVDD
xsu so VBP AVDD AVDD sky130_fd_pr__pfet_01v8 L=15 W=96 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5
xsc OUT VBC so AVDD sky130_fd_pr__pfet_01v8_lvt L=1 W=96 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5
.ends buf_source

* STRIP OR RREF
* three segments of R1's poly, as nanrtd_rsense: about 10 kOhm at 27 C
.subckt buf_strip P M B
xr1 n1 P B sky130_fd_pr__res_high_po W=1.41 L=13.1
xr2 n2 n1 B sky130_fd_pr__res_high_po W=1.41 L=13.1
xr3 M n2 B sky130_fd_pr__res_high_po W=1.41 L=13.1
.ends buf_strip
