nanrtd mirror headroom: how far each output can rise before its current falls 1 %
.include lib/harness.spice
.include lib/supply.spice
.include lib/nodeset_top.spice
.include lib/probed.spice
.include lib/nodeset_probed.spice

vsels sels 0 dc 0
vselr selr 0 dc 0
vrst rst 0 dc 0
vpsels psels 0 dc 0
vpselr pselr 0 dc 0
vprst prst 0 dc 0

.control
set num_threads=1
* both strips at their hottest
set tstrip = 110
.include lib/strip_temp.ctl
alter @r.xprs.xr1.rbody[temp]=110
alter @r.xprs.xr2.rbody[temp]=110
alter @r.xprs.xr3.rbody[temp]=110
op
let vd = v(avdd)
set vd = "$&vd"

* Each output's return rises 1.2 V in 24 us; a dc sweep costs a full operating point a step
* here. The current is read at the mirror's outputs, so that what charges the strip's lines and
* each buffer's input filter on the way up is counted as the mirror's.
alter @vpret[pwl] = [ 0 0 2u 0 26u 1.2 ]
alter @vprr[pwl] = [ 0 0 2u 0 26u 1.2 ]
.include lib/transient.ctl
save v(pstrip_f) i(vpis) v(pir) i(vpir) v(pout_s) v(out_s) v(pout_r) v(out_r) v(pvbp) v(xdut.vbp)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  .include lib/code.ctl
  op
  .include lib/probe_check.ctl
  tran 0.1u 26u
  wrdata headroom__s_c{$code}.dat v(pstrip_f) i(vpis)
  wrdata headroom__r_c{$code}.dat v(pir) i(vpir)
  destroy $curplot
end
.endc
.end
