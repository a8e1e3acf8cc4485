* OPERATING-POINT GUARDS of the probed copy, as lib/guard.ctl for the top
let g_istrip = i(vpret)
let g_iqs = i(vpogs)
let g_iqr = i(vpogr)
if g_istrip < 15u or g_istrip > 80u
  echo "guard: strip current out of its window"
end
if abs(v(pout_s) - v(pstrip_s)) > 10m or abs(v(pout_r) - v(pir)) > 10m
  echo "guard: a buffer does not follow its input"
end
if v(pout_s) < 0.15 or v(pout_s) > 0.8 or v(pout_r) < 0.15 or v(pout_r) > 0.8
  echo "guard: an output is out of its window"
end
if g_iqs < 20u or g_iqs > 200u or g_iqr < 20u or g_iqr > 200u
  echo "guard: a buffer's quiescent current is out of its window"
end
echo "rec guard $&g_istrip $&g_iqs $&g_iqr"
