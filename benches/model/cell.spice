nanrtd model parameters: the res_high_po cell's heads and body against body temperature

* the strip's current at code 8 and 27 C
iforce 0 f dc 35u
vsense f p dc 0
xcell p 0 0 nanrtd_rsense

.control
set num_threads=1
foreach tbody 0 30 110
  alter @r.xcell.xr1.rbody[temp]=$tbody
  alter @r.xcell.xr2.rbody[temp]=$tbody
  alter @r.xcell.xr3.rbody[temp]=$tbody
  op
  let heads = abs(v(xcell.n1) - v(xcell.xr1.rb)) + abs(v(xcell.n2) - v(xcell.xr2.rb)) + abs(v(xcell.xr3.rb))
  let bodies = abs(v(xcell.xr1.rb) - v(p)) + abs(v(xcell.xr2.rb) - v(xcell.n1)) + abs(v(xcell.xr3.rb) - v(xcell.n2))
  let current = abs(i(vsense))
  echo "rec cell $tbody $&heads $&bodies $&current"
end
.endc
.end
