* OPERATING-POINT GUARDS
* ngspice turns a failed operating point into a short transient one and goes on, so each op
* bench checks the state it reached; the post script fails every figure of a run with a trip.
let g_istrip = i(vret)
* each buffer's class-AB current, from the ammeter on its output stage's return
let g_iqs = i(vogs)
let g_iqr = i(vogr)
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
* the strip current against the reference core's own current, (16 + code) x K x I(R1) with K the
* unit's share of the core's current (4/15): the mirror must follow the core. Mismatch and the
* units' VDS move it by 1.3 % rms about a mean of -1.4 % at ss_cold, and by -3.8 % at worst over
* 30 seeds and every code; a window of 6 % still trips on a current 10 % off, where no ratio can
* see it. The core's current itself is not held to VT ln 8 / R1 here: the amplifier's offset
* moves it by 2.5 % rms, a spread that the ratio cancels.
let g_units = 16 + 8 * (v(r3) gt v(avdd) / 2) + 4 * (v(r2) gt v(avdd) / 2) + 2 * (v(r1) gt v(avdd) / 2) + (v(r0) gt v(avdd) / 2)
let g_share = g_istrip / (g_units * abs(@r.xdut.xref.xr1a.rbody[i]))
if g_share < 0.94 * 0.2667 or g_share > 1.06 * 0.2667
  echo "guard: the strip current does not follow the reference core"
end
echo "rec guard $&g_istrip $&g_iqs $&g_iqr $&g_share"
