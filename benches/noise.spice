nanrtd output noise of OUT_S, OUT_R and OUT_S - OUT_R, each output on its own closed sampling network
.include lib/harness.spice
.include lib/supply.spice
.include lib/nodeset_top.spice
* code 8 and the strip at the die's temperature, as the harness leaves them

* the harness's ADC fixture closed on OUT_S
vsels sels 0 dc {vdd}
vselr selr 0 dc 0
vrst rst 0 dc 0

* OUT_R's own sampling network, in this bench only: a second copy of the fixture closed on OUT_R.
* Its open switch and route on OUT_S mirror the first copy's on OUT_R, so that both outputs carry
* the same load; each is sampled in the state it is in here.
xadcr out_s out_r smpr 0 selr2 rst dvdd 0 adc_load
vselr2 selr2 0 dc {vdd}

.control
set num_threads=1
op
.include lib/guard.ctl
.include lib/dc_state.ctl
let n_vs = v(out_s)
let n_vr = v(out_r)
echo "rec noise_op $&n_vs $&n_vr"

* NOISE, 10 Hz to 1 GHz, 20 points a decade; AVDD's source is only the input that .noise needs
* OUT_S, with each device's share of it
noise v(out_s) vavdd dec 20 10 1g 1
print all > noise_devices_out_s.txt
.include lib/poly_noise.ctl
setplot previous
wrdata noise_out_s.dat onoise_spectrum

* OUT_R
noise v(out_r) vavdd dec 20 10 1g
setplot previous
wrdata noise_out_r.dat onoise_spectrum

* OUT_S - OUT_R at one instant: what the two outputs do not share
noise v(out_s, out_r) vavdd dec 20 10 1g
setplot previous
wrdata noise_out_sr.dat onoise_spectrum
.endc
.end
