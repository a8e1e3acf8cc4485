v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three 3.3 kOhm segments; same segment as R1 of nanrtd_ref} -240 -260 0 0 0.3 0.3 {}
C {iopin.sym} -160 -200 0 1 {name=p1 lab=P}
C {iopin.sym} -160 200 0 1 {name=p2 lab=M}
C {iopin.sym} -160 0 0 1 {name=p3 lab=B}
C {sky130_fd_pr/res_high_po.sym} 0 -120 0 0 {name=R1
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R2
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=R3
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -150 0 0 {name=l1 sig_type=std_logic lab=P}
C {lab_pin.sym} 0 -90 0 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 0 30 0 0 {name=l4 sig_type=std_logic lab=n2}
C {lab_pin.sym} 0 90 0 0 {name=l5 sig_type=std_logic lab=n2}
C {lab_pin.sym} 0 150 0 0 {name=l6 sig_type=std_logic lab=M}
C {lab_pin.sym} -20 -120 0 0 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 120 0 0 {name=l9 sig_type=std_logic lab=B}
