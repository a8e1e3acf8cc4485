nanrtd model parameters: the reference and the mirror, outputs held by sources

vavdd avdd 0 dc {vdd} ac 0
xref avdd 0 vgl vgl vbp vbc ibs ibr vs vs nanrtd_ref
xmir avdd 0 vbp vbc r3 r2 r1 r0 is ir nanrtd_mirror

* OUTPUTS, held at the reference resistor's voltage at 27 C
vms is 0 dc 0.38
vmr ir 0 dc 0.38

* BUFFER BIAS LOADS
xbs bsd bsd avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vbs bsd ibs 0
xbr brd brd avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vbr brd ibr 0

* RANGE PINS through 1 kOhm
vr3 pr3 0 dc 0
vr2 pr2 0 dc 0
vr1 pr1 0 dc 0
vr0 pr0 0 dc 0
rr3 pr3 r3 1k
rr2 pr2 r2 1k
rr1 pr1 r1 1k
rr0 pr0 r0 1k

.control
set num_threads=1
op
let vd = v(avdd)
set supply = "$&vd"

* EACH GROUP ALONE, then code 8 at three output voltages and a higher supply
foreach code 0 1 2 4 8
  let bit3 = floor($code / 8)
  let bit2 = floor($code / 4) - 2 * bit3
  let bit1 = floor($code / 2) - 4 * bit3 - 2 * bit2
  let bit0 = $code - 8 * bit3 - 4 * bit2 - 2 * bit1
  let p3 = $supply * bit3
  let p2 = $supply * bit2
  let p1 = $supply * bit1
  let p0 = $supply * bit0
  alter vr3 dc = $&p3
  alter vr2 dc = $&p2
  alter vr1 dc = $&p1
  alter vr0 dc = $&p0
  op
  let core = abs(@r.xref.xr1a.rbody[i])
  let iss = abs(i(vms))
  let irr = abs(i(vmr))
  echo "rec bias $code 0.38 $supply $&core $&iss $&irr"
end
foreach vout 0.28 0.48
  alter vms dc = $vout
  alter vmr dc = $vout
  op
  let core = abs(@r.xref.xr1a.rbody[i])
  let iss = abs(i(vms))
  let irr = abs(i(vmr))
  echo "rec bias 8 $vout $supply $&core $&iss $&irr"
end
alter vms dc = 0.38
alter vmr dc = 0.38
let vhigh = $supply + 0.05
set high = "$&vhigh"
alter vavdd dc = $high
op
let core = abs(@r.xref.xr1a.rbody[i])
let iss = abs(i(vms))
let irr = abs(i(vmr))
echo "rec bias 8 0.38 $high $&core $&iss $&irr"
alter vavdd dc = $supply

* SUPPLY REJECTION OF THE OUTPUT CURRENTS, each relative to its DC value, from DC to 1 MHz
op
let dcs = i(vms)
let dcr = i(vmr)
set dc_currents = "$&dcs $&dcr"
alter vavdd acmag = 1
foreach freq 10 100k 1meg
  ac lin 1 $freq $freq
  let dc_currents = vector(2)
  compose dc_currents values $dc_currents
  let hs = i(vms) / dc_currents[0]
  let hr = i(vmr) / dc_currents[1]
  let hs_re = real(hs)
  let hs_im = imag(hs)
  let hr_re = real(hr)
  let hr_im = imag(hr)
  echo "rec supply $freq $&hs_re $&hs_im $&hr_re $&hr_im"
end
alter vavdd acmag = 0

* START: the lowest supply above which the core current stays within 1 % of its value
dc vavdd 1.0 $supply 0.01
let core = v(xref.r1t) - v(xref.e2)
let far = abs(core / core[length(core) - 1] - 1) gt 0.01
let index = vector(length(core))
let last = vecmax(index * far)
let supplies = v(avdd)
let v_on = supplies[last + 1]
echo "rec start $&v_on"
.endc
.end
