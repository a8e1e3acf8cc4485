* RANGE PINS for code $code, at the supply $vd
let code = $code
let b3 = floor(code / 8)
let b2 = floor(code / 4) - 2 * b3
let b1 = floor(code / 2) - 4 * b3 - 2 * b2
let b0 = code - 8 * b3 - 4 * b2 - 2 * b1
let p3 = b3 * $vd
let p2 = b2 * $vd
let p1 = b1 * $vd
let p0 = b0 * $vd
alter vr3 dc = $&p3
alter vr2 dc = $&p2
alter vr1 dc = $&p1
alter vr0 dc = $&p0
