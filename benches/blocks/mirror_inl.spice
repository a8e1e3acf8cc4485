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

.include mirror_codes.ctl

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
