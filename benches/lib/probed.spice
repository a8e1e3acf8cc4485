* The top's wiring again, flat, with a break at every loop that the stability bench measures.
* A break between a driving node D and a loop input A:
*   vz A b (series injection), iz into b (shunt injection), L and rs from b to D,
*   cg and rg from A to AGND.
* closed: rs = 1m, rg = 1e15; open for AC (held at its operating point): rs = 1e15, rg = 1m.

* REFERENCE, broken between EAO and VGL, and between the follower's output VS and the replica's gate
xpref avdd 0 peao pvgl pvbp pvbc pibs pibr pvs pvsr nanrtd_ref
vz_ref pvgl b_ref dc 0 ac 0
iz_ref 0 b_ref dc 0 ac 0
l_ref b_ref peao 1g
rs_ref b_ref peao 1m
cg_ref pvgl g_ref 1
rg_ref g_ref 0 1e15
vz_vbp pvsr b_vbp dc 0 ac 0
iz_vbp 0 b_vbp dc 0 ac 0
l_vbp b_vbp pvs 1g
rs_vbp b_vbp pvs 1m
cg_vbp pvsr g_vbp 1
rg_vbp g_vbp 0 1e15

xpmir avdd 0 pvbp pvbc r3 r2 r1 r0 pmis pmir nanrtd_mirror
* the mirror's output currents, for the headroom bench
vpis pmis pstrip_f dc 0
vpir pmir pir dc 0
xprref pir prr 0 nanrtd_rsense
vprr prr 0 dc 0 pwl(0 0 1 0)

* STRIP BUFFER AND REFERENCE BUFFER
xpbufs pstrip_s pinn_s pfbu_s pfbd_s pccx_s px_s pout_s pibs avdd 0 pogs nanrtd_buf
xpbufr pir      pinn_r pfbu_r pfbd_r pccx_r px_r pout_r pibr avdd 0 pogr nanrtd_buf
* the output stages' returns, as in the harness
vpogs pogs 0 dc 0
vpogr pogr 0 dc 0

* main loop, OUT to INN
vz_inn_s pinn_s b_inn_s dc 0 ac 0
iz_inn_s 0 b_inn_s dc 0 ac 0
l_inn_s b_inn_s pout_s 1g
rs_inn_s b_inn_s pout_s 1m
cg_inn_s pinn_s g_inn_s 1
rg_inn_s g_inn_s 0 1e15
vz_inn_r pinn_r b_inn_r dc 0 ac 0
iz_inn_r 0 b_inn_r dc 0 ac 0
l_inn_r b_inn_r pout_r 1g
rs_inn_r b_inn_r pout_r 1m
cg_inn_r pinn_r g_inn_r 1
rg_inn_r g_inn_r 0 1e15

* pull-up loop, OUT to FBU
vz_fbu_s pfbu_s b_fbu_s dc 0 ac 0
iz_fbu_s 0 b_fbu_s dc 0 ac 0
l_fbu_s b_fbu_s pout_s 1g
rs_fbu_s b_fbu_s pout_s 1m
cg_fbu_s pfbu_s g_fbu_s 1
rg_fbu_s g_fbu_s 0 1e15
vz_fbu_r pfbu_r b_fbu_r dc 0 ac 0
iz_fbu_r 0 b_fbu_r dc 0 ac 0
l_fbu_r b_fbu_r pout_r 1g
rs_fbu_r b_fbu_r pout_r 1m
cg_fbu_r pfbu_r g_fbu_r 1
rg_fbu_r g_fbu_r 0 1e15

* pull-down loop, OUT to FBD
vz_fbd_s pfbd_s b_fbd_s dc 0 ac 0
iz_fbd_s 0 b_fbd_s dc 0 ac 0
l_fbd_s b_fbd_s pout_s 1g
rs_fbd_s b_fbd_s pout_s 1m
cg_fbd_s pfbd_s g_fbd_s 1
rg_fbd_s g_fbd_s 0 1e15
vz_fbd_r pfbd_r b_fbd_r dc 0 ac 0
iz_fbd_r 0 b_fbd_r dc 0 ac 0
l_fbd_r b_fbd_r pout_r 1g
rs_fbd_r b_fbd_r pout_r 1m
cg_fbd_r pfbd_r g_fbd_r 1
rg_fbd_r g_fbd_r 0 1e15

* joint class-AB loop: FBU and FBD joined at j, one break from OUT
rj_u_s pfbu_s pj_s 1e15
rj_d_s pfbd_s pj_s 1e15
vz_j_s pj_s b_j_s dc 0 ac 0
iz_j_s 0 b_j_s dc 0 ac 0
l_j_s b_j_s pout_s 1g
rs_j_s b_j_s pout_s 1e15
rj_u_r pfbu_r pj_r 1e15
rj_d_r pfbd_r pj_r 1e15
vz_j_r pj_r b_j_r dc 0 ac 0
iz_j_r 0 b_j_r dc 0 ac 0
l_j_r b_j_r pout_r 1g
rs_j_r b_j_r pout_r 1e15

* Miller loop, Cc's first-stage end CCX to X
vz_cc_s px_s b_cc_s dc 0 ac 0
iz_cc_s 0 b_cc_s dc 0 ac 0
l_cc_s b_cc_s pccx_s 1g
rs_cc_s b_cc_s pccx_s 1m
cg_cc_s pccx_s g_cc_s 1
rg_cc_s g_cc_s 0 1e15
vz_cc_r px_r b_cc_r dc 0 ac 0
iz_cc_r 0 b_cc_r dc 0 ac 0
l_cc_r b_cc_r pccx_r 1g
rs_cc_r b_cc_r pccx_r 1m
cg_cc_r pccx_r g_cc_r 1
rg_cc_r g_cc_r 0 1e15

* hold of the first stage's output X, for the class-AB loops alone
* With INN and the local loop both open, the three stages' forward gain from the pair's other input
* to OUT reaches 1e8, and the drawn buffer's 0.2 fF from OUT to inpf closes a loop around it that
* the channel never has (its main loop holds X). Holding X for AC takes the main amplifier out.
cg_x_s px_s g_x_s 1
rg_x_s g_x_s 0 1e15
cg_x_r px_r g_x_r 1
rg_x_r g_x_r 0 1e15

* WIRE LOADS, as in the top
cpw_ibs  pibs  0 40f
cpw_ibr  pibr  0 40f
cpw_ir   pir   0 30f
cpw_outs pout_s 0 50f
cpw_outr pout_r 0 50f

* STRIP AT THE TILE, as in the harness
rplf pstrip_f ptf 100
cplf1 pstrip_f 0 100f
cplf2 ptf 0 100f
rpls ptf pstrip_s 100
cpls1 ptf 0 100f
cpls2 pstrip_s 0 100f
xprs ptf ptb 0 nanrtd_rsense
vpret ptb ptr dc 0 pwl(0 0 1 0)
rpret ptr 0 5

* ADC INPUT
xpadc pout_s pout_r psmp psels pselr prst dvdd 0 adc_load
