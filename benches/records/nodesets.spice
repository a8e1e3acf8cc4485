nanrtd node voltages at code 8, as a starting point for the operating points of every bench
.include ../lib/harness.spice
.include ../lib/supply.spice
.include ../lib/probed.spice

vsels sels 0 dc 0
vselr selr 0 dc 0
vrst rst 0 dc 0
vpsels psels 0 dc 0
vpselr pselr 0 dc 0
vprst prst 0 dc 0

.control
set num_threads=1
op
.include ../lib/guard.ctl
.include ../lib/probe_check.ctl
wrnodev nodes.txt
let istrip_ua = 1e6 * i(vret)
print istrip_ua
.endc
.end
