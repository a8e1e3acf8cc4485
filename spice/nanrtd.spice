* nanrtd top level: reference, mirror array, local reference resistor and the two buffers

.subckt nanrtd AVDD AGND RANGE3 RANGE2 RANGE1 RANGE0 STRIP_F STRIP_S OUT_S OUT_R OGND_S OGND_R

* BIAS
* EAO and VS close on VGL and on the replica's gate: the two loops of the reference
xref  AVDD AGND VGL VGL VBP VBC IBS IBR VS VS nanrtd_ref
xmir  AVDD AGND VBP VBC RANGE3 RANGE2 RANGE1 RANGE0 STRIP_F IR nanrtd_mirror

* LOCAL REFERENCE RESISTOR, same geometry as the strip
xrref IR AGND AGND nanrtd_rsense

* BUFFERS
* INN, FBU and FBD close on OUT; CCX closes on X at the buffer (a strap, no wire load). Each
* class-AB output stage returns on a pin of its own, joined to AGND at the supply's entry.
xbufs STRIP_S OUT_S OUT_S OUT_S XS XS OUT_S IBS AVDD AGND OGND_S nanrtd_buf
xbufr IR      OUT_R OUT_R OUT_R XR XR OUT_R IBR AVDD AGND OGND_R nanrtd_buf

* ESTIMATED WIRE LOADS
* met2 at about 0.1 fF/um; dropped for a block once it is drawn (the mirror's gate lines VBP and
* VBC are in its extraction)
cw_ibs  IBS  AGND 40f
cw_ibr  IBR  AGND 40f
cw_ir   IR   AGND 30f
cw_outs OUT_S AGND 50f
cw_outr OUT_R AGND 50f

.ends nanrtd
