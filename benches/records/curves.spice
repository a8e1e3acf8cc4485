nanrtd datasheet curves: supply rejection and output impedance of each buffer, ADC switch closed on it
.include ../lib/harness.spice
.include ../lib/supply.spice
.include ../lib/nodeset_top.spice

vsels sels 0 dc 0
vselr selr 0 dc 0
vrst rst 0 dc 0

* TEST CURRENTS into each output, off until its turn
izs 0 out_s dc 0 ac 0
izr 0 out_r dc 0 ac 0

.control
set num_threads=1
op
let vd = v(avdd)
set vd = "$&vd"

foreach side s r
  alter vsel{$side} dc = $vd
  op
  .include ../lib/guard.ctl
  .include ../lib/dc_state.ctl

  * supply to output: 1 V on AVDD
  alter vavdd acmag=1
  ac dec 20 10k 1g
  alter vavdd acmag=0
  wrdata psrr_out_{$side}.dat v(out_{$side})

  * output impedance: 1 A into the output
  alter iz{$side} acmag=1
  ac dec 20 10k 1g
  alter iz{$side} acmag=0
  wrdata zout_out_{$side}.dat v(out_{$side})

  alter vsel{$side} dc = 0
end
.endc
.end
