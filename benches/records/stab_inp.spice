nanrtd main-loop margin of the strip buffer with INP fed through the strip and lines, and from 0 Ohm
.include ../lib/harness.spice
.include ../lib/supply.spice
.include ../lib/nodeset_top.spice
.include ../lib/probed.spice
.include ../lib/nodeset_probed.spice

* KLU, not Sparse: with the breaks' 1 GH and 1 F in the matrix, Sparse returned the injected
* current's share quantized to 1 part in 4,000 above 100 MHz, and now and then a wild point there
.option klu

vsels sels 0 dc 0
vselr selr 0 dc 0
vrst rst 0 dc 0
vpsels psels 0 dc 0
vpselr pselr 0 dc 0
vprst prst 0 dc 0

* 0 Ohm drive of the probed strip buffer's INP, off until the second half
vinp0 pinp0 0 dc 0
rinp0 pinp0 pstrip_s 1e15

.control
set num_threads=1
op
.include ../lib/guard.ctl
.include ../lib/probe_check.ctl
let vd = v(avdd)
let vinp = v(pstrip_s)
set vd = "$&vd"
set vinp = "$&vinp"
set code = 8
.include ../lib/code.ctl
set b = s
set brk = inn_s
set na = pinn_s
set nb = b_inn_s
foreach sw 0 1
  let sel = $sw * $vd
  alter vpsels dc = $&sel
  set kind = main
  set tag = "strip_sw{$sw}"
  .include ../lib/tian.ctl
end

* INP from an ideal source at its own operating point
alter vinp0 dc = $vinp
alter rinp0 = 1m
alter rpls = 1e15
foreach sw 0 1
  let sel = $sw * $vd
  alter vpsels dc = $&sel
  set kind = main0
  set tag = "zero_ohm_sw{$sw}"
  .include ../lib/tian.ctl
end
.endc
.end
