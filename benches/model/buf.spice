nanrtd model parameters: both buffers at unity gain, biased by the reference, inputs through 12 kOhm

vavdd avdd 0 dc {vdd} ac 0
xref avdd 0 vgl vgl vbp vbc ibs ibr vs vs nanrtd_ref

* INPUTS, through the strip's resistance
vins ins 0 dc 0.38
vinr inr 0 dc 0.38
rins ins inps 12k
rinr inr inpr 12k

* BUFFERS, wired as in the top
xbufs inps outs outs outs xs xs outs ibs avdd 0 0 nanrtd_buf
xbufr inpr outr outr outr xr xr outr ibr avdd 0 0 nanrtd_buf

* ADC INPUT, switch closed
cws outs 0 1p
ras outs as 500
cas as 0 2p
cwr outr 0 1p
rar outr ar 500
car ar 0 2p

* load current source, for the output resistance
ils outs 0 dc 0 ac 0
ilr outr 0 dc 0 ac 0

.control
set num_threads=1

* DC TRANSFER over the outputs' range at every code
foreach vin 0.25 0.28 0.31 0.34 0.37 0.40 0.43 0.46 0.49 0.52 0.55 0.58 0.61
  alter vins dc = $vin
  alter vinr dc = $vin
  op
  let inps_v = v(inps)
  let inpr_v = v(inpr)
  let errs_v = v(outs) - v(inps)
  let errr_v = v(outr) - v(inpr)
  echo "rec buf dc $&inps_v $&errs_v $&inpr_v $&errr_v"
end
alter vins dc = 0.38
alter vinr dc = 0.38

* OUTPUT RESISTANCE, 10 uA drawn
op
let outs0 = v(outs)
let outr0 = v(outr)
set unloaded = "$&outs0 $&outr0"
alter ils dc = 10u
alter ilr dc = 10u
op
let unloaded = vector(2)
compose unloaded values $unloaded
let routs = (unloaded[0] - v(outs)) / 10u
let routr = (unloaded[1] - v(outr)) / 10u
echo "rec buf rout $&routs $&routr"
alter ils dc = 0
alter ilr dc = 0

* SUPPLY REJECTION, from DC to 1 MHz
alter vavdd acmag = 1
ac lin 1 10 10
let hs_re = real(v(outs))
let hs_im = imag(v(outs))
let hr_re = real(v(outr))
let hr_im = imag(v(outr))
echo "rec buf psr 10 $&hs_re $&hs_im $&hr_re $&hr_im"
foreach freq 100k 1meg
  ac lin 1 $freq $freq
  let hs_re = real(v(outs))
  let hs_im = imag(v(outs))
  let hr_re = real(v(outr))
  let hr_im = imag(v(outr))
  echo "rec buf psr $freq $&hs_re $&hs_im $&hr_re $&hr_im"
end
.endc
.end
