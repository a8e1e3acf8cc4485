nanrtd channel from power-up: 25 mV of 100 kHz ripple on AVDD, the ADC samples each output twice
.include lib/harness.spice

* SUPPLY: 20 us ramp with the core logic's ripple on it
vramp avdd_r 0 dc {vdd} pwl(0 0 20u {vdd})
vrip avdd avdd_r dc 0 sin(0 25m 100k)

* ADC SEQUENCE from 60 us: reset 100 ns, track 500 ns, OUT_S then OUT_R, twice
vrst rst 0 pwl(0 {vdd} 60u {vdd} 60.0001u 0
+ 60.62u 0 60.6201u {vdd} 60.72u {vdd} 60.7201u 0
+ 61.34u 0 61.3401u {vdd} 61.44u {vdd} 61.4401u 0
+ 62.06u 0 62.0601u {vdd} 62.16u {vdd} 62.1601u 0)
vsels sels 0 pwl(0 0 60.02u 0 60.0201u {vdd} 60.52u {vdd} 60.5201u 0
+ 61.46u 0 61.4601u {vdd} 61.96u {vdd} 61.9601u 0)
vselr selr 0 pwl(0 0 60.74u 0 60.7401u {vdd} 61.24u {vdd} 61.2401u 0
+ 62.18u 0 62.1801u {vdd} 62.68u {vdd} 62.6801u 0)

.control
set num_threads=1
set tstrip = 110
.include lib/strip_temp.ctl
save v(smp) v(tf) v(tb) i(vret) v(xdut.ir) @r.xdut.xrref.xr1.rbody[i]
tran 1n 62.8u uic
wrdata channel.dat v(smp) v(tf) v(tb) i(vret) v(xdut.ir) @r.xdut.xrref.xr1.rbody[i]
* sample instants: each switch has opened and the capacitor holds its sample
echo "rec channel strip 60.55e-6"
echo "rec channel ref 61.27e-6"
echo "rec channel strip 61.99e-6"
echo "rec channel ref 62.71e-6"
.endc
.end
