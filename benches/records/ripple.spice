nanrtd supply ripple inside each buffer: share of 1 V on AVDD at MP's VSG, MN's VGS, Y, X, INP and OUT, ADC switch closed on that output
.include ../lib/harness.spice
.include ../lib/supply.spice
.include ../lib/nodeset_top.spice

vsels sels 0 dc 0
vselr selr 0 dc 0
vrst rst 0 dc 0

.control
set num_threads=1
op
let vd = v(avdd)
set vd = "$&vd"
alter vavdd acmag=1
echo "* share of AVDD's ripple in %, magnitude: rec ripple BUFFER MHZ MP_VSG MN_VGS Y X INP OUT"

* STRIP BUFFER, OUT_S sampled
alter vsels dc = $vd
op
.include ../lib/guard.ctl
.include ../lib/dc_state.ctl
foreach mhz 1 3 10 30 100
  ac lin 1 {$mhz}meg {$mhz}meg
  let vsg = 100 * mag(v(avdd) - v(xdut.xbufs.gp))
  let vgs = 100 * mag(v(xdut.xbufs.gn))
  let y = 100 * mag(v(xdut.xbufs.y))
  let x = 100 * mag(v(xdut.xs))
  let inp = 100 * mag(v(strip_s))
  let out = 100 * mag(v(out_s))
  echo "rec ripple strip $mhz $&vsg $&vgs $&y $&x $&inp $&out"
end

* REFERENCE BUFFER, OUT_R sampled
alter vsels dc = 0
alter vselr dc = $vd
op
.include ../lib/guard.ctl
.include ../lib/dc_state.ctl
foreach mhz 1 3 10 30 100
  ac lin 1 {$mhz}meg {$mhz}meg
  let vsg = 100 * mag(v(avdd) - v(xdut.xbufr.gp))
  let vgs = 100 * mag(v(xdut.xbufr.gn))
  let y = 100 * mag(v(xdut.xbufr.y))
  let x = 100 * mag(v(xdut.xr))
  let inp = 100 * mag(v(xdut.ir))
  let out = 100 * mag(v(out_r))
  echo "rec ripple ref $mhz $&vsg $&vgs $&y $&x $&inp $&out"
end
.endc
.end
