nanrtd_mirror linearity: both outputs at codes 0 to 15, the mirror alone

.include mirror_fixture.spice

* loads: strip and RREF, three res_high_po segments each, as nanrtd_rsense
vms IS ns 0
vmr IR nr 0
xrs1 ns ns1 0 sky130_fd_pr__res_high_po W=1.41 L=13.1
xrs2 ns1 ns2 0 sky130_fd_pr__res_high_po W=1.41 L=13.1
xrs3 ns2 0 0 sky130_fd_pr__res_high_po W=1.41 L=13.1
xrr1 nr nr1 0 sky130_fd_pr__res_high_po W=1.41 L=13.1
xrr2 nr1 nr2 0 sky130_fd_pr__res_high_po W=1.41 L=13.1
xrr3 nr2 0 0 sky130_fd_pr__res_high_po W=1.41 L=13.1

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
let inl_s = 0
let inl_r = 0
let inl_lsb = 0

op
let vhi = v(AVDD)

* CODE STEP
while code lt 16
  let bit3 = floor(code/8)
  let bit2 = floor((code - 8*bit3)/4)
  let bit1 = floor((code - 8*bit3 - 4*bit2)/2)
  let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
  alter vr3 dc = vhi*bit3
  alter vr2 dc = vhi*bit2
  alter vr1 dc = vhi*bit1
  alter vr0 dc = vhi*bit0
  op
  let is_ua[code] = 1e6*i(vms)
  let ir_ua[code] = 1e6*i(vmr)

  * bias guard, every op: unit drain and unit current in their windows
  let vds_unit_v = v(AVDD) - v(xmir.dsb_0)
  let i_unit_ua = 1e6*(i(vms) + i(vmr))/(2*(16 + code))
  let bias_ok = bias_ok * (vds_unit_v gt 0.45) * (vds_unit_v lt 0.85)
  let bias_ok = bias_ok * (i_unit_ua gt 1.1) * (i_unit_ua lt 2.2)
  let code = code + 1
end

* INL, endpoint fit, in each output's own LSB
let inl_s = vecmax(abs(is_ua - is_ua[0] - steps*(is_ua[15] - is_ua[0])/15))/((is_ua[15] - is_ua[0])/15)
let inl_r = vecmax(abs(ir_ua - ir_ua[0] - steps*(ir_ua[15] - ir_ua[0])/15))/((ir_ua[15] - ir_ua[0])/15)
let inl_lsb = inl_s
if inl_r gt inl_s
  let inl_lsb = inl_r
end

* a failing value when the bias left its window
if bias_ok lt 0.5
  let inl_lsb = 99
end

print bias_ok
print vds_unit_v
print i_unit_ua
print inl_s
print inl_r
print inl_lsb
.endc

.end
