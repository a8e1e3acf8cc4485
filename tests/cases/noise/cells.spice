* The buffer's cells as a noise run simulates them, trimmed to its resistors and their capacitors
.subckt nanrtd_buf INP INN FBU FBD CCX X OUT IB AVDD AGND OGND
XRZ zc CCX AGND sky130_fd_pr__res_high_po W=1.41 L=50 mult=1 m=1
XCC zc OUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2
XRM zm gp AGND sky130_fd_pr__res_high_po W=1.41 L=12 mult=1 m=1
XCM zm AVDD sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XRF inpf INP AGND sky130_fd_pr__res_high_po W=1.41 L=3.5 mult=1 m=1
XCF inpf AGND sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
.ends
