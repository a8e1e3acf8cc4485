nanrtd reference start-up from all-zero, AVDD ramps of 1 us and 1 ms
.include lib/harness.spice

vavdd avdd 0 dc {vdd} pwl(0 0 1u {vdd})
vsels sels 0 dc 0
vselr selr 0 dc 0
vrst rst 0 dc 0

.control
set num_threads=1
* the started state at full supply, which each ramp must reach
op
.include lib/guard.ctl
let vd = v(avdd)
let iop = i(vret)
set vd = "$&vd"
echo "rec startup_op $&iop $&vd"

save v(avdd) i(vret)
tran 5n 120u uic
wrdata startup__1us.dat v(avdd) i(vret)
echo "rec startup 1us 1e-6"

alter @vavdd[pwl] = [ 0 0 1m $vd ]
tran 100n 1.12m uic
wrdata startup__1ms.dat v(avdd) i(vret)
echo "rec startup 1ms 1e-3"
.endc
.end
