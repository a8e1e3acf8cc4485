nanrtd_mirror block bench

.include mirror_fixture.spice

* loads; vms and vmr measure current, lift the output and inject AC
vms IS ns dc 0 ac 1
vmr IR nr dc 0 ac 1
xrs ns 0 0 nanrtd_rsense
xrr nr 0 0 nanrtd_rsense

.control
set num_threads=1

let is_ua = vector(16)
let ir_ua = vector(16)
let steps = vector(16)
let vhi = 0
let code = 0
let bit3 = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let bias_ok = 1
let vds_unit_v = 0
let i_unit_ua = 0
let target = 0
let lifted_s = 0
let top = 0
let bottom = 0
let lifted_r = 0
let index = 0
let swing_s = 0
let swing_r = 0
let rout_s = 0
let rout_r = 0
let rout15_s = 0
let rout15_r = 0
let i_s_ua = 0
let i_r_ua = 0
let inl_s = 0
let inl_r = 0
let inl_lsb = 0
let ratio_pct = 0
let unit_s_ua = 0
let unit_r_ua = 0
let margin_v = 0
let need_v = 0
let rout_mohm = 0
let rout15_mohm = 0

op
let vhi = v(AVDD)

.include mirror_codes.ctl
let i_s_ua = is_ua[8]
let i_r_ua = ir_ua[8]
let ratio_pct = 100*(is_ua[8]/ir_ua[8] - 1)
let unit_s_ua = is_ua[1] - is_ua[0]
let unit_r_ua = ir_ua[1] - ir_ua[0]

* ROUT AND HEADROOM AT CODE 15
ac lin 1 1 1
let rout15_s = 1e-6*mag(v(IS))/mag(i(vms))
let rout15_r = 1e-6*mag(v(IR))/mag(i(vmr))

* Each output is lifted by its series source until its current is 1 % low. The
* search spans a need of 0.25 to 0.75 V; in HSPICE mode every dc point is a fresh op.
op
let target = 0.99*i(vms)
let lifted_s = v(IS)
let bottom = vhi - 0.75 - lifted_s
let top = vhi - 0.25 - lifted_s
dc vms $&bottom $&top 0.005
let current = i(vms)
let vout = v(IS)
let index = 1
if current[0] lt target
  let index = length(vout)
end
while index lt length(vout)
  if current[index] lt target
    let swing_s = vout[index-1] + (vout[index] - vout[index-1])*(target - current[index-1])/(current[index] - current[index-1]) - lifted_s
    break
  end
  let index = index + 1
end

op
let target = 0.99*i(vmr)
let lifted_r = v(IR)
let bottom = vhi - 0.75 - lifted_r
let top = vhi - 0.25 - lifted_r
dc vmr $&bottom $&top 0.005
let current = i(vmr)
let vout = v(IR)
let index = 1
if current[0] lt target
  let index = length(vout)
end
while index lt length(vout)
  if current[index] lt target
    let swing_r = vout[index-1] + (vout[index] - vout[index-1])*(target - current[index-1])/(current[index] - current[index-1]) - lifted_r
    break
  end
  let index = index + 1
end
let margin_v = swing_s
if swing_r lt swing_s
  let margin_v = swing_r
end
let need_v = vhi - (lifted_s + swing_s)
if vhi - (lifted_r + swing_r) gt need_v
  let need_v = vhi - (lifted_r + swing_r)
end

* ROUT AT CODE 8
alter vr3 dc = vhi
alter vr2 dc = 0
alter vr1 dc = 0
alter vr0 dc = 0
ac lin 1 1 1
let rout_s = 1e-6*mag(v(IS))/mag(i(vms))
let rout_r = 1e-6*mag(v(IR))/mag(i(vmr))
let rout_mohm = rout_s
if rout_r lt rout_s
  let rout_mohm = rout_r
end
let rout15_mohm = rout15_s
if rout15_r lt rout15_s
  let rout15_mohm = rout15_r
end

* failing values when the bias left its window
if bias_ok lt 0.5
  let inl_lsb = 99
  let ratio_pct = 99
  let margin_v = -1
  let need_v = 99
  let rout_mohm = 0
  let rout15_mohm = 0
end

print bias_ok vds_unit_v i_unit_ua
print i_s_ua i_r_ua unit_s_ua unit_r_ua
print inl_lsb inl_s inl_r ratio_pct
print margin_v need_v rout_mohm rout15_mohm
.endc

.end
