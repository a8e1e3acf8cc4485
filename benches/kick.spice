nanrtd ADC kickback: a discharged 2 pF connects to each output in turn
.include lib/harness.spice
.include lib/supply.spice
.include lib/nodeset_top.spice

* ADC SEQUENCE, 100 ps edges: reset, connect OUT_S, reset, connect OUT_R
* each output is tracked for 2 us so that its settled value is known
vrst rst 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0 2.34u 0 2.3401u {vdd} 2.44u {vdd} 2.4401u 0)
vsels sels 0 pwl(0 0 0.32u 0 0.3201u {vdd} 2.32u {vdd} 2.3201u 0)
vselr selr 0 pwl(0 0 2.46u 0 2.4601u {vdd} 4.46u {vdd} 4.4601u 0)

.control
set num_threads=1
op
.include lib/guard.ctl
tran 0.1n 4.46u
wrdata kick.dat v(smp)
* output, connect time, settled-value window
echo "rec kick strip 0.3201e-6 2.2e-6 2.3e-6"
echo "rec kick ref 2.4601e-6 4.34e-6 4.44e-6"
.endc
.end
