* ADC drivers' supply and the range pins, through 1 kOhm; code 8 unless a bench alters them
vdvdd dvdd 0 dc {vdd}

vr3 pr3 0 dc {vdd}
vr2 pr2 0 dc 0
vr1 pr1 0 dc 0
vr0 pr0 0 dc 0
rr3 pr3 r3 1k
rr2 pr2 r2 1k
rr1 pr1 r1 1k
rr0 pr0 r0 1k

