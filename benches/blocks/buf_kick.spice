nanrtd_buf kickback: a discharged 2 pF connects to each buffer in turn, the buffers alone
* The two buffers as the top wires them, biased, fed and loaded from kit devices (buf_fixture.spice),
* with the harness's lines and the top's wire loads; the sequence and records of benches/kick.spice.

.include buf_fixture.spice
.include ../lib/adc_load.spice

* SUPPLIES
vavdd avdd 0 dc {vdd}
vdvdd dvdd 0 dc {vdd}

* BIAS
* the reference's two sinks on one PTAT core; the ammeters read what each IB pin sinks
xbias avdd 0 nd vnc vbp vbc buf_bias
vibs ibs ibsk dc 0
vibr ibr ibrk dc 0
xsinks ibsk nd vnc 0 buf_sink
xsinkr ibrk nd vnc 0 buf_sink

* STRIP AT THE TILE
* the mirror's output at code 8 on force and sense lines of about 1 mm of met2 each, and a return
* line of its own, as lib/harness.spice
xsrcs strip_f vbp vbc avdd buf_source
rlf strip_f tf 100
clf1 strip_f 0 100f
clf2 tf 0 100f
rls tf strip_s 100
cls1 tf 0 100f
cls2 strip_s 0 100f
xrs tf tb 0 buf_strip
vret tb tr dc 0
rret tr 0 5

* LOCAL REFERENCE RESISTOR
xsrcr ir vbp vbc avdd buf_source
xrref ir 0 0 buf_strip

* BUFFERS
* INN, FBU and FBD on OUT and CCX on X, as spice/nanrtd.spice; each output stage's return on its ammeter
xbufs strip_s out_s out_s out_s xs xs out_s ibs avdd 0 ogs nanrtd_buf
xbufr ir out_r out_r out_r xr xr out_r ibr avdd 0 ogr nanrtd_buf
vogs ogs 0 dc 0
vogr ogr 0 dc 0

* ESTIMATED WIRE LOADS, as the top's
cw_ibs ibs 0 40f
cw_ibr ibr 0 40f
cw_ir ir 0 30f
cw_outs out_s 0 50f
cw_outr out_r 0 50f

* ADC INPUT
xadc out_s out_r smp sels selr rst dvdd 0 adc_load

* ADC SEQUENCE, 100 ps edges: reset, connect OUT_S, reset, connect OUT_R
* each output is tracked for 2 us so that its settled value is known
vrst rst 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0 2.34u 0 2.3401u {vdd} 2.44u {vdd} 2.4401u 0)
vsels sels 0 pwl(0 0 0.32u 0 0.3201u {vdd} 2.32u {vdd} 2.3201u 0)
vselr selr 0 pwl(0 0 2.46u 0 2.4601u {vdd} 4.46u {vdd} 4.4601u 0)

.control
set num_threads=1
op

* OPERATING-POINT GUARDS
* ngspice turns a failed operating point into a transient one and goes on; the post script fails
* every figure of a run with a trip. The fourth field is what the strip buffer's IB pin sinks.
let g_istrip = i(vret)
let g_iqs = i(vogs)
let g_iqr = i(vogr)
let g_ibs = i(vibs)
let g_ibr = i(vibr)
if g_istrip < 15u or g_istrip > 80u
  echo "guard: strip current out of its window"
end
if abs(v(out_s) - v(strip_s)) > 10m or abs(v(out_r) - v(ir)) > 10m
  echo "guard: a buffer does not follow its input"
end
if v(out_s) < 0.15 or v(out_s) > 0.8 or v(out_r) < 0.15 or v(out_r) > 0.8
  echo "guard: an output is out of its window"
end
if g_iqs < 20u or g_iqs > 200u or g_iqr < 20u or g_iqr > 200u
  echo "guard: a buffer's quiescent current is out of its window"
end
* the reference's IBS and IBR give 4.7 to 8.5 uA over the crossings
if g_ibs < 3u or g_ibs > 12u or g_ibr < 3u or g_ibr > 12u
  echo "guard: a bias sink's current is out of its window"
end
echo "rec guard $&g_istrip $&g_iqs $&g_iqr $&g_ibs"
echo "rec bias $&g_ibs $&g_ibr"

tran 0.1n 4.46u
wrdata kick.dat v(smp)
* output, connect time, settled-value window
echo "rec kick strip 0.3201e-6 2.2e-6 2.3e-6"
echo "rec kick ref 2.4601e-6 4.34e-6 4.44e-6"
.endc
.end
