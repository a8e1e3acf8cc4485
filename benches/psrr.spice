nanrtd supply rejection from AVDD to each output, ADC switch closed on that output: two single points and a sweep to 1 GHz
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
alter vavdd acmag=1

* OUT_S sampled
alter vsels dc = $vd
op
.include lib/guard.ctl
.include lib/dc_state.ctl
ac lin 1 100k 100k
let h_re = real(v(out_s))
let h_im = imag(v(out_s))
echo "rec psrr strip 100k $&h_re $&h_im"
ac lin 1 1meg 1meg
let h_re = real(v(out_s))
let h_im = imag(v(out_s))
echo "rec psrr strip 1m $&h_re $&h_im"
ac dec 20 10k 1g
wrdata psrr_strip.dat v(out_s)

* OUT_R sampled
alter vsels dc = 0
alter vselr dc = $vd
op
.include lib/guard.ctl
.include lib/dc_state.ctl
ac lin 1 100k 100k
let h_re = real(v(out_r))
let h_im = imag(v(out_r))
echo "rec psrr ref 100k $&h_re $&h_im"
ac lin 1 1meg 1meg
let h_re = real(v(out_r))
let h_im = imag(v(out_r))
echo "rec psrr ref 1m $&h_re $&h_im"
ac dec 20 10k 1g
wrdata psrr_ref.dat v(out_r)
.endc
.end
