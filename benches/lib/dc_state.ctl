* DC-STATE GUARD, after lib/guard.ctl in a bench whose sources hold their DC values from t = 0
* (kick's ADC edges and startup's ramps would move the state; startup compares each ramp with
* the operating point instead). It leaves the devices at the transient's last point: read a
* device's operating point (@dev[param]) before it.
* The operating point must be a DC state: 5 us on from it, the strip current has not moved. A
* transient operating point that stopped before the reference settled moves by percents here.
set g_opplot = $curplot
tran 100n 5u 0 500n
let g_last = i(vret)[length(i(vret)) - 1]
set g_istrip_5u = "$&g_last"
setplot $g_opplot
let g_drift = $g_istrip_5u / g_istrip - 1
if abs(g_drift) > 2m
  echo "guard: the operating point is not a DC state"
end
echo "rec dc_state $&g_drift"
