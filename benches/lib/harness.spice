* nanrtd in its application: strip at the tile on force and sense lines, code pins, ADC input.
* The bench supplies AVDD (node avdd), usually from lib/supply.spice.

.include ../../spice/nanrtd.spice
.include adc_load.spice

.include pins.spice

xdut avdd 0 r3 r2 r1 r0 strip_f strip_s out_s out_r ogs ogr nanrtd

* OUTPUT STAGES' RETURNS, joined to AGND; the ammeters read each buffer's class-AB current
vogs ogs 0 dc 0
vogr ogr 0 dc 0

* STRIP AT THE TILE
* force and sense lines of about 1 mm of met2 each, and a return line of its own
rlf strip_f tf 100
clf1 strip_f 0 100f
clf2 tf 0 100f
rls tf strip_s 100
cls1 tf 0 100f
cls2 strip_s 0 100f
xrs tf tb 0 nanrtd_rsense
vret tb tr dc 0
rret tr 0 5

* ADC INPUT
xadc out_s out_r smp sels selr rst dvdd 0 adc_load
