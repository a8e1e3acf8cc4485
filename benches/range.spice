nanrtd output range: codes 7 to 9, strip 0 to 110 C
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
foreach code 7 8 9
  .include lib/code.ctl
  foreach tstrip 0 27 55 85 110
    .include lib/strip_temp.ctl
    op
    .include lib/guard.ctl
    .include lib/dc_state.ctl
    let vs = v(out_s)
    let vr = v(out_r)
    echo "rec range $code $tstrip $&vs $&vr"
  end
end
.endc
.end
