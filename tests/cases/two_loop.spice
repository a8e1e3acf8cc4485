two-loop netlist with margins known by hand
* Outer: T = gm1/(s C1) * K2/(1 + K2 + s tau2) * Ra/(Ra + Rb), K2 = 9, tau2 = R2 C2 = 1.59 us,
* gm1/C1 = 1.08603e7: crossover 1 MHz, PM 45.0 deg.
* Inner, outer opened: T = K2/(1 + s tau2): crossover 894 kHz, PM 96.4 deg.
.param gm1=10.8603m sign=1

* OUTER LOOP INPUT, loaded by Ra
ra fa 0 10k
g1 n1 0 fa 0 {sign*gm1}
c1 n1 0 1n
r1 n1 0 100meg

* INNER LOOP
e2 n2i 0 n1 fb2 9
r2 n2i n2 1k
c2 n2 0 1.59155n
e3 o2 0 n2 0 1
rb o2 out 1k

* BREAKS: outer between out (B) and fa (A), inner between o2 (B) and fb2 (A)
vzo fa bo dc 0 ac 1
izo 0 bo dc 0 ac 0
lo bo out 1g
rso bo out 1m
co bo co0 1
rco co0 0 1e15
vzi fb2 o2 dc 0 ac 0
izi 0 o2 dc 0 ac 0

.control
set num_threads=1
ac dec 40 1 1g
let tv = -v(bo)/v(fa)
alter vzo acmag=0
alter izo acmag=1
ac dec 40 1 1g
let ia = -i(vzo)
let tv = ac1.tv
wrdata main__outer.loop tv ia

* inner loop, outer loop opened for AC
alter izo acmag=0
alter rso r=1e15
alter rco r=1m
alter vzi acmag=1
ac dec 40 1 1g
let tv = -v(o2)/v(fb2)
alter vzi acmag=0
alter izi acmag=1
ac dec 40 1 1g
let ia = -i(vzi)
let tv = ac3.tv
wrdata up__inner.loop tv ia
.endc
.end
