nanrtd mirror-array linearity: both output currents at codes 0 to 15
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
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  .include lib/code.ctl
  op
  .include lib/guard.ctl
  let is = i(vret)
  let ir = @r.xdut.xrref.xr1.rbody[i]
  .include lib/dc_state.ctl
  echo "rec inl $code $&is $&ir"
end
.endc
.end
