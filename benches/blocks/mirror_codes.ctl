* STEPS THROUGH CODES 0 TO 15, after an op that set vhi: output currents, bias guard and INL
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
