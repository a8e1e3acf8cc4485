* the probed copy must sit at the top's own operating point
if abs(v(pout_s) - v(out_s)) > 1m or abs(v(pout_r) - v(out_r)) > 1m or abs(v(pvbp) - v(xdut.vbp)) > 1m
  echo "guard: the probed copy is not at the top's operating point"
end
let pc_s = v(pout_s) - v(out_s)
let pc_r = v(pout_r) - v(out_r)
echo "rec probe $&pc_s $&pc_r"
