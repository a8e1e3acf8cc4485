nanrtd supply current at code 15, from a transient after settling
.include lib/harness.spice
.include lib/supply.spice
.include lib/nodeset_top.spice

vsels sels 0 dc 0
vselr selr 0 dc 0
vrst rst 0 dc 0

.control
set num_threads=1
op
let vd = v(avdd)
set vd = "$&vd"
set code = 15
.include lib/code.ctl
op
.include lib/guard.ctl
.include lib/dc_state.ctl
tran 10n 20u
wrdata idd.dat i(vavdd)
echo "rec idd 10e-6 20e-6"
.endc
.end
