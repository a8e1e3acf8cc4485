nanrtd model agreement: the channel's outputs at code 8, strip 0 to 110 C
.include ../lib/harness.spice
.include ../lib/supply.spice
.include ../lib/nodeset_top.spice

* ADC idle
vsels sels 0 dc 0
vselr selr 0 dc 0
vrst rst 0 dc 0

.control
set num_threads=1
foreach tstrip 0 10 20 27 30 40 50 60 70 80 90 100 110
  .include ../lib/strip_temp.ctl
  op
  .include ../lib/guard.ctl
  let rs = (v(tf) - v(tb)) / i(vret)
  let rref = v(xdut.ir) / abs(@r.xdut.xrref.xr1.rbody[i])
  .include ../lib/dc_state.ctl
  let vs = v(out_s)
  let vr = v(out_r)
  echo "rec channel $tstrip $&vs $&vr $&rs $&rref"
end
.endc
.end
