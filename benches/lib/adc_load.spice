* ADC input: one 2 pF sampling capacitor shared by both outputs, with reset

.subckt adc_load IN_S IN_R SMP SELS SELR RST DVDD AGND

* GATE DRIVERS
xdsn SELS AGND AGND DVDD DVDD gsn sky130_fd_sc_hd__inv_2
xdsp gsn  AGND AGND DVDD DVDD gsp sky130_fd_sc_hd__inv_2
xdrn SELR AGND AGND DVDD DVDD grn sky130_fd_sc_hd__inv_2
xdrp grn  AGND AGND DVDD DVDD grp sky130_fd_sc_hd__inv_2
xdxn RST  AGND AGND DVDD DVDD gxn sky130_fd_sc_hd__inv_2
xdxp gxn  AGND AGND DVDD DVDD gxp sky130_fd_sc_hd__inv_2

* SAMPLING SWITCHES
* nfet sized for about 300 Ohm at 0.6 V; the pfet keeps the top of the range
xmsn IN_S gsp SMP AGND sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=6.58 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xmsp IN_S gsn SMP DVDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=6.58 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xmrn IN_R grp SMP AGND sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=6.58 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xmrp IN_R grn SMP DVDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=6.58 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* RESET AND CAPACITOR
xmx SMP gxp AGND AGND sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xcs SMP AGND sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1

* ROUTE TO THE ADC, about 1 mm of met2 for each output
cws IN_S AGND 0.5p
cwr IN_R AGND 0.5p
cwc SMP AGND 0.1p

.ends adc_load
