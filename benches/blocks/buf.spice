nanrtd_buf block bench: unity gain, INP through 12 kOhm, ADC load, loops broken by Tian's method

.param vin=0.35
.param rsrc=12k
.param ib27=5.8u

* SUPPLIES
* The closed-loop copy has its own supply, so that its current and PSRR are its own.
vdd avdd 0 {vdd}
vddcl avddcl 0 {vdd} ac 0

* FIXTURES
.subckt adcload o
cw o 0 1p
ra o a 500
ca a 0 2p
.ends

* source through the strip's resistance, PTAT bias sink
.subckt drive inp ib
vs s 0 {vin}
rs s inp {rsrc}
bib ib 0 i={ib27*(temper+273.15)/300.15}
.ends

* open for AC, closed for DC
.subckt hold n normal
lh n normal 1G
ch n 0 1
.ends

* CLOSED LOOP: operating point, PSRR, Zout, small step
vscl scl 0 {vin} pulse({vin} {vin+0.01} 1u 1n 1n 10u 20u)
rscl scl inp_cl {rsrc}
bibcl ib_cl 0 i={ib27*(temper+273.15)/300.15}
xcl inp_cl out_cl out_cl out_cl x_cl x_cl out_cl ib_cl avddcl 0 0 nanrtd_buf
xlcl out_cl adcload
izo 0 out_cl dc 0 ac 0

* MAIN LOOP: break between OUT and INN
xdmain inp_main ib_main drive
xmain inp_main inn_main out_main out_main x_main x_main out_main ib_main avdd 0 0 nanrtd_buf
xlmain out_main adcload
vz_main inn_main out_main dc 0 ac 1
iz_main 0 out_main dc 0 ac 0

* MILLER LOOP: break between X and CCX, INN open
xdmiller inp_miller ib_miller drive
xmiller inp_miller inn_miller out_miller out_miller ccx_miller x_miller out_miller ib_miller avdd 0 0 nanrtd_buf
xlmiller out_miller adcload
vz_miller x_miller ccx_miller dc 0 ac 1
iz_miller 0 ccx_miller dc 0 ac 0
xh1miller inn_miller out_miller hold

* UP LOOP: break between OUT and FBU, INN, Cc and FBD open
xdup inp_up ib_up drive
xup inp_up inn_up fbu_up fbd_up ccx_up x_up out_up ib_up avdd 0 0 nanrtd_buf
xlup out_up adcload
vz_up fbu_up out_up dc 0 ac 1
iz_up 0 out_up dc 0 ac 0
xh1up inn_up out_up hold
xh2up ccx_up x_up hold
xh3up fbd_up out_up hold

* DOWN LOOP: break between OUT and FBD, INN, Cc and FBU open
xddown inp_down ib_down drive
xdown inp_down inn_down fbu_down fbd_down ccx_down x_down out_down ib_down avdd 0 0 nanrtd_buf
xldown out_down adcload
vz_down fbd_down out_down dc 0 ac 1
iz_down 0 out_down dc 0 ac 0
xh1down inn_down out_down hold
xh2down ccx_down x_down hold
xh3down fbu_down out_down hold

* JOINT CLASS-AB LOOP: FBU and FBD broken together, INN and Cc open
xdboth inp_both ib_both drive
xboth inp_both inn_both fb_both fb_both ccx_both x_both out_both ib_both avdd 0 0 nanrtd_buf
xlboth out_both adcload
vz_both fb_both out_both dc 0 ac 1
iz_both 0 out_both dc 0 ac 0
xh1both inn_both out_both hold
xh2both ccx_both x_both hold

* KICK: the discharged 2 pF connects through 500 Ohm at 1 us
xdkick inp_kick ib_kick drive
xkick inp_kick out_kick out_kick out_kick x_kick x_kick out_kick ib_kick avdd 0 0 nanrtd_buf
cwkick out_kick 0 1p
vconn conn 0 pulse(0 1 1u 100p 100p 10u 20u)
vrst rst 0 pulse(1 0 0.9u 100p 100p 10u 20u)
sconn out_kick adc conn 0 swadc
srst adc 0 rst 0 swadc
cadc adc 0 2p
.model swadc sw vt=0.5 vh=0.1 ron=500 roff=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT AND GUARDS
op
let idd_buf_ua = -i(vddcl)*1e6
let iq_ua = @m.xcl.xmn.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let vos_mv = (v(out_cl)-v(inp_cl))*1000
let ikeep_p_na = abs(@m.xcl.xmkp.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let ikeep_n_na = abs(@m.xcl.xmkn.msky130_fd_pr__nfet_01v8[id])*1e9
let op_ok = 1
if (iq_ua < 20) or (iq_ua > 200)
  let op_ok = 0
  echo "guard: I_Q outside 20 to 200 uA"
end
if abs(vos_mv) > 5
  let op_ok = 0
  echo "guard: OUT more than 5 mV from INP"
end
print idd_buf_ua iq_ua vos_mv ikeep_p_na ikeep_n_na op_ok

* VDS - VDSAT of every device, least printed
let vdsm_min = 10
foreach dev mb mbn mkp mt1 m1 m2 m6 mtu mu1 mu2 mtd md1 md2
  let vdsm = abs(@m.xcl.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xcl.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if vdsm < 0.05
    echo "margin under 50 mV: $dev $&vdsm"
  end
  if vdsm < vdsm_min
    let vdsm_min = vdsm
  end
end
foreach dev mup1 mup2 mp
  let vdsm = abs(@m.xcl.x{$dev}.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xcl.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  if vdsm < 0.05
    echo "margin under 50 mV: $dev $&vdsm"
  end
  if vdsm < vdsm_min
    let vdsm_min = vdsm
  end
end
foreach dev m3 m4 m5 mun1 mun2 mun3 mun4 mn mdn1 mdn2
  let vdsm = abs(@m.xcl.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xcl.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if vdsm < 0.05
    echo "margin under 50 mV: $dev $&vdsm"
  end
  if vdsm < vdsm_min
    let vdsm_min = vdsm
  end
end
foreach dev mnb mkn
  let vdsm = abs(@m.xcl.x{$dev}.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xcl.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  if vdsm < 0.05
    echo "margin under 50 mV: $dev $&vdsm"
  end
  if vdsm < vdsm_min
    let vdsm_min = vdsm
  end
end
let vds_margin_mv = vdsm_min*1000
print vds_margin_mv

* LOOP GAINS, voltage injection
ac dec 20 10 1g
let tv_main = -v(out_main)/v(inn_main)
let tv_miller = -v(ccx_miller)/v(x_miller)
let tv_up = -v(out_up)/v(fbu_up)
let tv_down = -v(out_down)/v(fbd_down)
let tv_both = -v(out_both)/v(fb_both)

* current injection
foreach k main miller up down both
  alter vz_{$k} acmag=0
  alter iz_{$k} acmag=1
end
ac dec 20 10 1g

* T from both runs; PM is the least over the falling 0 dB crossings
foreach k main miller up down both
  let tv = ac1.tv_{$k}
  let ia = -i(vz_{$k})
  wrdata {$k}__blk.loop tv ia
  let tl = (tv*(1-ia)-ia)/(1+ia+tv*ia)
  let tdb = db(tl)
  let tph = cph(tl)*180/pi
  let fr = real(frequency)
  let nl = length(tdb)
  let pmk = 999
  let fuk = 0
  let nx = 0
  let kk = 1
  while kk < nl
    if (tdb[kk-1] >= 0) and (tdb[kk] < 0)
      let frac = tdb[kk-1]/(tdb[kk-1]-tdb[kk])
      let pmx = 180+tph[kk-1]+frac*(tph[kk]-tph[kk-1])
      if nx = 0
        let fuk = fr[kk-1]*(fr[kk]/fr[kk-1])^frac
      end
      if pmx < pmk
        let pmk = pmx
      end
      let nx = nx+1
    end
    let kk = kk+1
  end
  if (nx = 0) or (op1.op_ok = 0)
    let pmk = -999
  end
  let pm_{$k} = pmk
  let fu_{$k}_hz = fuk
  print pm_{$k} fu_{$k}_hz
  alter iz_{$k} acmag=0
end

* PSRR, AVDD to OUT
alter vddcl acmag=1
ac dec 10 1k 100meg
meas ac gain_100k find vdb(out_cl) at=100k
meas ac gain_1m find vdb(out_cl) at=1meg
let psrr_100k_db = -gain_100k
let psrr_1m_db = -gain_1m
print psrr_100k_db psrr_1m_db

* ZOUT
alter vddcl acmag=0
alter izo acmag=1
ac dec 10 1k 100meg
meas ac zout_1m_ohm find vm(out_cl) at=1meg
meas ac zout_peak_ohm max vm(out_cl) from=1k to=1.001meg

* STEP AND KICK
option reltol=1e-4
tran 0.5n 3u
meas tran out_pre find v(out_cl) at=0.99u
meas tran out_end find v(out_cl) at=2.95u
meas tran out_max max v(out_cl) from=1u to=2.95u
let overshoot_pct = 100*(out_max-out_end)/(out_end-out_pre)
print overshoot_pct
let vkick = v(out_kick)[length(v(out_kick))-1]
let adcerr = abs(v(adc)-vkick)
let adcthr = 0.001*vkick
meas tran kick_t when adcerr=adcthr cross=last
meas tran kick_pre find v(out_kick) at=0.99u
meas tran kick_min min v(out_kick) from=1u to=1.2u
let kick_settle_ns = (kick_t-1u)*1e9
let kick_dip_mv = (kick_pre-kick_min)*1000
print kick_settle_ns kick_dip_mv
.endc
.end
