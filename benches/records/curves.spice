nanrtd datasheet curves: supply rejection, output impedance and output noise of each buffer, ADC switch closed on it
.include ../lib/harness.spice
.include ../lib/supply.spice
.include ../lib/nodeset_top.spice

vsels sels 0 dc 0
vselr selr 0 dc 0
vrst rst 0 dc 0

* TEST CURRENTS into each output, off until its turn
izs 0 out_s dc 0 ac 0
izr 0 out_r dc 0 ac 0

* No .option klu: ngspice's .noise does not run under KLU.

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

  * output noise; the input source only names the input-referred figure, which is not used
  noise v(out_{$side}) vavdd dec 20 10 1g
  setplot previous
  wrdata noise_out_{$side}.dat onoise_spectrum
  setplot next
  let total = onoise_total
  let total_uv = 1e6 * total
  echo "rec noise out_{$side} $&total"
  echo "noise_out_{$side}_uv = $&total_uv"

  alter vsel{$side} dc = 0
end
.endc
.end
