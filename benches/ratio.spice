nanrtd ratio error at code 8, strip 0 to 110 C, with the supply-ripple term
.include lib/harness.spice
.include lib/supply.spice
.include lib/nodeset_top.spice

* ADC idle
vsels sels 0 dc 0
vselr selr 0 dc 0
vrst rst 0 dc 0

.control
set num_threads=1
foreach tstrip 0 27 55 85 110
  .include lib/strip_temp.ctl
  op
  .include lib/guard.ctl
  let rs = (v(tf) - v(tb)) / i(vret)
  let rref = v(xdut.ir) / abs(@r.xdut.xrref.xr1.rbody[i])
  .include lib/dc_state.ctl
  let vs = v(out_s)
  let vr = v(out_r)
  set oprec = "$&vs $&vr $&rs $&rref $&g_iqs $&g_iqr"
  alter vavdd acmag=1
  ac lin 1 100k 100k
  alter vavdd acmag=0
  let hs_re = real(v(out_s))
  let hs_im = imag(v(out_s))
  let hr_re = real(v(out_r))
  let hr_im = imag(v(out_r))
  echo "rec ratio $tstrip $oprec $&hs_re $&hs_im $&hr_re $&hr_im"
end
.endc
.end
