* OPERATING-POINT GUARDS
* ngspice turns a failed operating point into a short transient one and goes on, so each op
* bench checks the state it reached; the post script fails every figure of a run with a trip.
let g_istrip = i(vret)
let g_iqs = @m.xdut.xbufs.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
let g_iqr = @m.xdut.xbufr.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
if g_istrip < 15u or g_istrip > 80u
  echo "guard: strip current out of its window"
end
if abs(v(out_s) - v(strip_s)) > 10m or abs(v(out_r) - v(xdut.ir)) > 10m
  echo "guard: a buffer does not follow its input"
end
if v(out_s) < 0.15 or v(out_s) > 0.8 or v(out_r) < 0.15 or v(out_r) > 0.8
  echo "guard: an output is out of its window"
end
if g_iqs < 20u or g_iqs > 200u or g_iqr < 20u or g_iqr > 200u
  echo "guard: a buffer's quiescent current is out of its window"
end
* the strip current against the reference's own law, (16 + code) x K x VT ln 8 / RREF, with K the
* unit's share of VT ln 8 / R1; a current 10 % off trips it where no ratio can see it
let g_units = 16 + 8 * (v(r3) gt v(avdd) / 2) + 4 * (v(r2) gt v(avdd) / 2) + 2 * (v(r1) gt v(avdd) / 2) + (v(r0) gt v(avdd) / 2)
let g_rref = v(xdut.ir) / abs(@r.xdut.xrref.xr1.rbody[i])
let g_share = g_istrip * g_rref / (g_units * (v(thm8) - v(thm1)))
if g_share < 0.96 * 0.2667 or g_share > 1.04 * 0.2667
  echo "guard: the strip current is off the reference's law"
end
echo "rec guard $&g_istrip $&g_iqs $&g_iqr $&g_share"
