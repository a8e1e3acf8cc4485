nanrtd_ref block bench: operating point, amplifier loop, supply rejection, start-up

* SUPPLY
* The PWL is the 1 us ramp; the 1 ms ramp is set by alter in the control block.
vsup sup 0 dc {vdd} ac 0 pwl(0 0 1n 0 1.001u {vdd})
vav sup AVDD 0

* REFERENCE, amplifier loop broken at EAO/VGL for AC only
xref AVDD 0 EAO VGL VBP VBC IBS IBR VS VS nanrtd_ref
vz VGL EAO dc 0 ac 0
iz 0 EAO dc 0 ac 0

* MIRROR STAND-IN
* Units 1 and 2 drive 0.4 V like the strip. Units 3 and 4 drive a node held 1.4 V below
* AVDD, so their current moves only with VBP and VBC: the reference's own supply rejection.
xu1 x1 VBP sup sup sky130_fd_pr__pfet_01v8 L=15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xc1 o1 VBC x1 sup sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vo1 o1 0 0.4
xu2 x2 VBP sup sup sky130_fd_pr__pfet_01v8 L=15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xc2 o2 VBC x2 sup sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vo2 o2 0 0.4
xu3 x3 VBP sup sup sky130_fd_pr__pfet_01v8 L=15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xc3 o3 VBC x3 sup sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vo3 sup o3 1.4
xu4 x4 VBP sup sup sky130_fd_pr__pfet_01v8 L=15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xc4 o4 VBC x4 sup sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vo4 sup o4 1.4

* the other 58 units as one device, gate load only
xug xg VBP sup sup sky130_fd_pr__pfet_01v8 L=15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=58 m=58
xcg og VBC xg sup sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=58 m=58
vog og 0 0.4

* 62 unit gates give about 25 pF; 5 pF more makes the 30 pF of the plan
xcl VBP sup sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4

* trim switch junctions on VBC
xcb VBC 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

* BUFFER BIAS INPUTS
xbs bsd bsd sup sup sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vbs bsd IBS 0
xbr brd brd sup sup sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vbr brd IBR 0

.control
set num_threads=1

* OPERATING POINT
op
let vd = v(sup)
set vdv = "$&vd"
let ip = @m.xref.xms2.msky130_fd_pr__pfet_01v8_lvt[id]
let vr1 = v(xref.r1t) - v(xref.e2)
let iu1 = i(vo1)
let iu3 = -i(vo3)
let i_ptat_ua = 1e6*ip
let i_unit_ua = 1e6*iu1
let vbc_drop_v = v(sup) - v(x1)
let vbc_below_avdd_v = v(sup) - v(vbc)
let ibs_ua = 1e6*i(vbs)
let ibr_ua = 1e6*i(vbr)
let idd_cell_ua = 1e6*i(vav)
let idd_ref_ua = 1e6*(i(vav) + i(vbs) + i(vbr))
let amp_vos_mv = 1000*(v(xref.r1t) - v(xref.e1))
let vgl_v = v(vgl)
let vbp_v = v(vbp)
let vbc_v = v(vbc)
let su_v = v(xref.su)
let vbr_lo = v(brd) - v(sup)
let vbr_hi = v(brd) - 0.5
set vbrlo = "$&vbr_lo"
set vbrhi = "$&vbr_hi"

* guards: a failed operating point becomes a transient one without a word
let op_ok = 1
if ip < 4e-6
  let op_ok = 0
end
if ip > 8.5e-6
  let op_ok = 0
end
if abs(amp_vos_mv) > 2
  let op_ok = 0
end
if su_v > 0.2
  let op_ok = 0
end
if abs(v(vbp) - v(vs)) > 1m
  let op_ok = 0
end
if op_ok < 0.5
  let i_ptat_ua = -1
  let i_unit_ua = -1
  let vbc_drop_v = -1
end
print op_ok i_ptat_ua i_unit_ua vbc_drop_v vbc_below_avdd_v ibs_ua ibr_ua idd_cell_ua idd_ref_ua
print amp_vos_mv vgl_v vbp_v vbc_v su_v

* VDS - VDSAT of every device. Kept out of the minimum: MU1, the replica unit at the
* mirror drain window (vbc_drop_v covers it); MR1, a resistor; the pull-up stack MQ1 and
* detector MQ2, in triode by design; MK, MP1, MQ3 and MQ4, off.
let vov_marg_min_mv = 1e9
foreach d xms1 xms2 xmsc1 xmsc2 xma3 xma4 xmc1 xmcc1 xmc2 xmu2 xmv1
  let marg = 1000*(abs(@m.xref.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo "marg_{$d}_mv = $&marg"
  if marg < vov_marg_min_mv
    let vov_marg_min_mv = marg
  end
end
foreach d xma1 xma2 xmn1 xmu3 xmf1 xmbs1 xmbr1
  let marg = 1000*(abs(@m.xref.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xref.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  echo "marg_{$d}_mv = $&marg"
  if marg < vov_marg_min_mv
    let vov_marg_min_mv = marg
  end
end
foreach d xma5 xmn2 xmn3 xmu4 xmf2 xmv3 xmbs2 xmbr2
  let marg = 1000*(abs(@m.xref.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xref.{$d}.msky130_fd_pr__nfet_01v8[vdsat]))
  echo "marg_{$d}_mv = $&marg"
  if marg < vov_marg_min_mv
    let vov_marg_min_mv = marg
  end
end
let marg_xmu1_mv = 1000*(abs(@m.xref.xmu1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xref.xmu1.msky130_fd_pr__pfet_01v8[vdsat]))
let marg_unit_mv = 1000*(abs(@m.xu1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu1.msky130_fd_pr__pfet_01v8[vdsat]))
print marg_xmu1_mv marg_unit_mv vov_marg_min_mv

* IBR COMPLIANCE, IBR from AVDD down to 0.5 V
dc vbr $vbrlo $vbrhi 0.01
let ib = i(vbr)
let ibr_top_ua = 1e6*ib[0]
let ibr_0v5_ua = 1e6*ib[length(ib)-1]
let vibr = v(ibr)
let ibr_span_lo_v = vibr[length(vibr)-1]
let ibr_span_hi_v = vibr[0]
let ibr_spread_pct = 100*(vecmax(ib) - vecmin(ib))/op1.ibr_ua*1e6
print ibr_top_ua ibr_0v5_ua ibr_span_lo_v ibr_span_hi_v ibr_spread_pct

* AMPLIFIER LOOP, Tian's method at EAO/VGL
alter vz acmag=1
ac dec 50 10 100meg
let tv = -v(EAO)/v(VGL)
alter vz acmag=0
alter iz acmag=1
ac dec 50 10 100meg
let ia = -i(vz)
let tv = ac1.tv
wrdata ref__blk.loop tv ia
let t = (tv*(1-ia)-ia)/(1+ia+tv*ia)
let tdb = db(t)
let tph = 180/pi*cph(t)
let fr = real(frequency)
let n = length(tdb)
let above = tdb gt 0
let cr = above[0,n-2]*(1-above[1,n-1])
let idx = vector(n-1)
let k = vecmin(idx + 1e9*(1-cr))
let pm_ref_deg = -999
let fu_ref_hz = -1
if k < n
  let w = tdb[k]/(tdb[k]-tdb[k+1])
  let fu_ref_hz = fr[k]*(fr[k+1]/fr[k])^w
  let pm_ref_deg = 180 + tph[k] + w*(tph[k+1]-tph[k])
end
let t0_ref_db = tdb[0]
print pm_ref_deg fu_ref_hz t0_ref_db

* SUPPLY REJECTION
alter iz acmag=0
alter vsup acmag=1
ac dec 10 1k 1meg
let didi_unit = 100*abs(i(vo3))/op1.iu3
let didi_strip = 100*abs(i(vo1))/op1.iu1
let didi_ptat = 100*abs(v(xref.r1t)-v(xref.e2))/op1.vr1
let vbc_err = 1000*abs(1 - v(vbc))
meas ac didi_unit_1k_pct find didi_unit at=1k
meas ac didi_unit_100k_pct find didi_unit at=100k
meas ac didi_strip_100k_pct find didi_strip at=100k
meas ac didi_ptat_1k_pct find didi_ptat at=1k
meas ac didi_ptat_100k_pct find didi_ptat at=100k
meas ac vbc_err_100k_mv find vbc_err at=100k

* START-UP, 1 us ramp from 0 V
* time from AVDD = 1.45 V to the last excursion outside 1 % of the operating point,
* for the core current and for the unit current of the mirror stand-in
tran 10n 61u 0 20n
let irel = (v(xref.r1t)-v(xref.e2))/op1.vr1
let urel = i(vo1)/op1.iu1
let bad = abs(irel-1) gt 0.01
let ubad = abs(urel-1) gt 0.01
let t145 = 1e-9 + 1e-6*1.45/op1.vd
let last = irel[length(irel)-1]
let ulast = urel[length(urel)-1]
let startup_1us_us = 1e6*(vecmax(time*bad) - t145)
if startup_1us_us < 0
  let startup_1us_us = 0
end
let startup_unit_1us_us = 1e6*(vecmax(time*ubad) - t145)
if startup_unit_1us_us < 0
  let startup_unit_1us_us = 0
end
let startup_1us_final_ua = 1e6*op1.ip*last
let startup_1us_err_pct = 100*(last - 1)
let startup_unit_1us_err_pct = 100*(ulast - 1)
let startup_1us_ok = (abs(startup_1us_err_pct) le 1) and (abs(startup_unit_1us_err_pct) le 1)
print startup_1us_us startup_unit_1us_us startup_1us_final_ua startup_1us_err_pct startup_unit_1us_err_pct startup_1us_ok

* START-UP, 1 ms ramp from 0 V
alter @vsup[pwl] = [ 0 0 1e-9 0 1.000001e-3 $vdv ]
tran 1u 1.06m 0 1u
let irel = (v(xref.r1t)-v(xref.e2))/op1.vr1
let urel = i(vo1)/op1.iu1
let bad = abs(irel-1) gt 0.01
let ubad = abs(urel-1) gt 0.01
let t145 = 1e-9 + 1e-3*1.45/op1.vd
let last = irel[length(irel)-1]
let ulast = urel[length(urel)-1]
let startup_1ms_us = 1e6*(vecmax(time*bad) - t145)
if startup_1ms_us < 0
  let startup_1ms_us = 0
end
let startup_unit_1ms_us = 1e6*(vecmax(time*ubad) - t145)
if startup_unit_1ms_us < 0
  let startup_unit_1ms_us = 0
end
let startup_1ms_final_ua = 1e6*op1.ip*last
let startup_1ms_err_pct = 100*(last - 1)
let startup_unit_1ms_err_pct = 100*(ulast - 1)
let startup_1ms_ok = (abs(startup_1ms_err_pct) le 1) and (abs(startup_unit_1ms_err_pct) le 1)
let low = irel lt 0.99
let m = length(irel)
let j = vector(m)
let k99 = vecmax(j*low) + 1
let vdd_99_v = -1
if k99 < m
  let vs = v(sup)
  let vdd_99_v = vs[k99]
end
print startup_1ms_us startup_unit_1ms_us startup_1ms_final_ua startup_1ms_err_pct startup_unit_1ms_err_pct startup_1ms_ok vdd_99_v

.endc
.end
