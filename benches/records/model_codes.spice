nanrtd ratio error at codes 0 and 15, strip 0 and 110 C: transistors for the model's sweep
.include ../lib/harness.spice
.include ../lib/supply.spice
.include ../lib/nodeset_top.spice

* ADC idle
vsels sels 0 dc 0
vselr selr 0 dc 0
vrst rst 0 dc 0

.control
set num_threads=1
op
let supply = v(avdd)
set vd = "$&supply"
foreach code 0 15
  .include ../lib/code.ctl
  foreach tstrip 0 110
    .include ../lib/strip_temp.ctl
    op
    .include ../lib/guard.ctl
    let rs = (v(tf) - v(tb)) / i(vret)
    let rref = v(xdut.ir) / abs(@r.xdut.xrref.xr1.rbody[i])
    let err = 100 * ((v(out_s) / v(out_r)) / (rs / rref) - 1)
    echo "err_code{$code}_{$tstrip}c_pct = $&err"
  end
end
.endc
.end
