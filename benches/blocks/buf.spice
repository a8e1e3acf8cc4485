nanrtd_buf block bench: unity gain, INP through 12 kOhm, ADC load, loops broken by Tian's method

.param vin=0.35

.include buf_fixture.spice
.include ../lib/adc_load.spice

* SUPPLIES
* The closed-loop copy has its own supply, so that its current and PSRR are its own.
vdd avdd 0 {vdd}
vddcl avddcl 0 {vdd} ac 0
vdvdd dvdd 0 {vdd}

* BIAS
* the reference's PTAT core and gate lines (buf_fixture.spice), one of its sinks on each IB pin
xbias avdd 0 nd vnc vbp vbc buf_bias

* FIXTURES
* source through about 12 kOhm of R1's poly, the strip's resistance at its hottest with margin
.subckt drive inp
vs s 0 {vin}
xrs s inp 0 sky130_fd_pr__res_high_po W=1.41 L=50.9
.ends

* the ADC's switch closed on the output, its reset open, as the channel's psrr bench samples
.subckt adcon o dvdd
xadc o 0 smp dvdd 0 0 dvdd 0 adc_load
.ends

* open for AC, closed for DC
.subckt hold n normal
lh n normal 1G
ch n 0 1
.ends

* X HELD IN THE LOCAL LOOPS
* With INN open, the extraction's wiring capacitance from OUT into X runs through the gain stage
* into the class-AB loops and turns their phase upwards from DC. 1 F holds X for AC, as the
* channel's stab bench holds it; its DC is left to the first stage.

* CLOSED LOOP: operating point, PSRR, Zout, small step
* the ammeters read what IB sinks and the output stage's current on its own return
vscl scl 0 {vin} pulse({vin} {vin+0.01} 1u 1n 1n 10u 20u)
xrscl scl inp_cl 0 sky130_fd_pr__res_high_po W=1.41 L=50.9
xcl inp_cl out_cl out_cl out_cl x_cl x_cl out_cl ib_cl avddcl 0 og_cl nanrtd_buf
vibcl ib_cl ibk_cl dc 0
xscl ibk_cl nd vnc 0 buf_sink
vogcl og_cl 0 dc 0
xlcl out_cl dvdd adcon
izo 0 out_cl dc 0 ac 0

* MAIN LOOP: break between OUT and INN
xdmain inp_main drive
xsmain ib_main nd vnc 0 buf_sink
xmain inp_main inn_main out_main out_main x_main x_main out_main ib_main avdd 0 0 nanrtd_buf
xlmain out_main dvdd adcon
vz_main inn_main out_main dc 0 ac 1
iz_main 0 out_main dc 0 ac 0

* MILLER LOOP: break between X and CCX, INN open
xdmiller inp_miller drive
xsmiller ib_miller nd vnc 0 buf_sink
xmiller inp_miller inn_miller out_miller out_miller ccx_miller x_miller out_miller ib_miller avdd 0 0 nanrtd_buf
xlmiller out_miller dvdd adcon
vz_miller x_miller ccx_miller dc 0 ac 1
iz_miller 0 ccx_miller dc 0 ac 0
xh1miller inn_miller out_miller hold

* UP LOOP: break between OUT and FBU, INN, Cc and FBD open, X held
xdup inp_up drive
xsup ib_up nd vnc 0 buf_sink
xup inp_up inn_up fbu_up fbd_up ccx_up x_up out_up ib_up avdd 0 0 nanrtd_buf
xlup out_up dvdd adcon
vz_up fbu_up out_up dc 0 ac 1
iz_up 0 out_up dc 0 ac 0
xh1up inn_up out_up hold
xh2up ccx_up x_up hold
xh3up fbd_up out_up hold
cxup x_up 0 1

* DOWN LOOP: break between OUT and FBD, INN, Cc and FBU open, X held
xddown inp_down drive
xsdown ib_down nd vnc 0 buf_sink
xdown inp_down inn_down fbu_down fbd_down ccx_down x_down out_down ib_down avdd 0 0 nanrtd_buf
xldown out_down dvdd adcon
vz_down fbd_down out_down dc 0 ac 1
iz_down 0 out_down dc 0 ac 0
xh1down inn_down out_down hold
xh2down ccx_down x_down hold
xh3down fbu_down out_down hold
cxdown x_down 0 1

* JOINT CLASS-AB LOOP: FBU and FBD broken together, INN and Cc open, X held
xdboth inp_both drive
xsboth ib_both nd vnc 0 buf_sink
xboth inp_both inn_both fb_both fb_both ccx_both x_both out_both ib_both avdd 0 0 nanrtd_buf
xlboth out_both dvdd adcon
vz_both fb_both out_both dc 0 ac 1
iz_both 0 out_both dc 0 ac 0
xh1both inn_both out_both hold
xh2both ccx_both x_both hold
cxboth x_both 0 1

* KICK: the discharged 2 pF of the ADC's input connects at 1 us
* fed as the channel feeds RREF: the mirror's output at code 8 into three segments of R1's poly
xfkick inp_kick vbp vbc avdd buf_source
xrkick inp_kick 0 0 buf_strip
xskick ib_kick nd vnc 0 buf_sink
xkick inp_kick out_kick out_kick out_kick x_kick x_kick out_kick ib_kick avdd 0 0 nanrtd_buf
* the top's estimated wire load on OUT
cwkick out_kick 0 50f
xadckick out_kick 0 adc selkick 0 rstkick dvdd 0 adc_load
vrstkick rstkick 0 pwl(0 {vdd} 0.9u {vdd} 0.9001u 0)
vselkick selkick 0 pwl(0 0 1u 0 1.0001u {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT AND GUARDS
* Every current is read on a bench ammeter at a port, so that the deck runs on the extraction too,
* where devices are renumbered. Two things cannot be read at a port and are judged elsewhere: the
* keepers' currents (15 to 32 nA), which show only as their share of I_Q, judged here and by the
* channel's quiescent_current row; and each device's VDS - VDSAT, which the channel's margins bench
* (benches/margins.py) judges in place for every device that it finds in the simulated netlist.
op
let idd_buf_ua = -i(vddcl)*1e6
let iq_ua = i(vogcl)*1e6
let ib_ua = i(vibcl)*1e6
let vos_mv = (v(out_cl)-v(inp_cl))*1000
let op_ok = 1
if (iq_ua < 20) or (iq_ua > 200)
  let op_ok = 0
  echo "guard: I_Q outside 20 to 200 uA"
end
if abs(vos_mv) > 5
  let op_ok = 0
  echo "guard: OUT more than 5 mV from INP"
end
if (ib_ua < 3) or (ib_ua > 12)
  let op_ok = 0
  echo "guard: IB outside 3 to 12 uA"
end
print idd_buf_ua iq_ua ib_ua vos_mv op_ok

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
