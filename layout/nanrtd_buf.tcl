# GRID, LAYERS, VIAS, TAPS AND LABELS
source layout/procs.tcl

# m3 to m4; m4 pad at its minimum area
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# li to m1, onto a tap strip drawn in li alone
proc mcon {x y} {
    rect li [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# tap ring inside the box, with its well for n; metal per side (bottom top left right):
# a side in li alone lets m1 cross it
proc ring {kind x1 y1 x2 y2 {metal {1 1 1 1}}} {
    lassign $metal mb mt ml mr
    tap $kind $x1 $y1 $x2 [expr {$y1 + 0.6}] $mb 0.6
    tap $kind $x1 [expr {$y2 - 0.6}] $x2 $y2 $mt 0.6
    tap $kind $x1 $y1 [expr {$x1 + 0.6}] $y2 $ml
    tap $kind [expr {$x2 - 0.6}] $y1 $x2 $y2 $mr
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    }
}

# m2 bus along x, 0.44 wide
proc hbus {y x1 x2} {rect m2 $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]}
# m1 strap along y, 0.3 wide
proc vstrap {x y1 y2} {rect m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}

# DEVICES
# one generated cell per device type, placed many times
cellname create nanrtd_buf_devices
load nanrtd_buf_devices
set nproto 0
proc gen {type args} {
    set p [sky130::${type}_defaults]
    foreach {k v} $args {dict set p $k $v}
    box values 0 0 0 0
    set proto proto_[incr ::nproto]
    magic::gencell sky130::$type $proto {*}$p
    return [instance list celldef $proto]
}
# finger: gate contact on one side; source and drain are m1 stripes
proc unit {name type w l} {
    set cell [gen $type w $w l $l guard 0 topc 1 botc 0]
    set kind [expr {[string match *pfet* $type] ? "p" : "n"}]
    dict set ::U $name [dict create cell $cell w $w l $l k $kind]
}
# fingers keep the schematic's W/nf: the kit's models bin on it
unit PIN sky130_fd_pr__pfet_01v8_lvt 10 6
unit NLD sky130_fd_pr__nfet_01v8_lvt 15 15
unit N5 sky130_fd_pr__nfet_01v8_lvt 8 2
unit PB sky130_fd_pr__pfet_01v8_lvt 2.5 2
unit PKP sky130_fd_pr__pfet_01v8_lvt 0.42 20
unit PU sky130_fd_pr__pfet_01v8_lvt 10 1
unit NUN sky130_fd_pr__nfet_01v8_lvt 8 1
unit PUP sky130_fd_pr__pfet_01v8 10 1
# MD1 and MD2 stay one W 6 finger each: W 3 halves fall in another bin, 20 to 40 % off in current
unit PD sky130_fd_pr__pfet_01v8_lvt 6 0.8
unit NDN sky130_fd_pr__nfet_01v8_lvt 6 0.5
unit NB sky130_fd_pr__nfet_01v8 3 1
unit NK sky130_fd_pr__nfet_01v8 0.5 20
# output devices as drawn whole by the generator; their gate contacts alternate top and bottom
set MPC [gen sky130_fd_pr__pfet_01v8 w 10 l 0.25 nf 20 guard 0 topc 1 botc 1]
set MNC [gen sky130_fd_pr__nfet_01v8_lvt w 8 l 0.5 nf 12 guard 0 topc 1 botc 1]
# poly resistors, one contacted segment each
proc rescell {l} {gen sky130_fd_pr__res_high_po_1p41 w 1.41 l $l guard 0}
set RZC [rescell 50]
set RMC [rescell 12]
set RFC [rescell 3.5]
# MIMs: the generator stops at 30 um a side, the kit's rules do not
proc capcell {w l {ny 1}} {gen sky130_fd_pr__cap_mim_m3_1 w $w l $l ny $ny wmax 100 lmax 100}
set CAP40 [capcell 40 40]
set CAP28 [capcell 28 28]
set CAP100 [capcell 100 100]
set CAP30X2 [capcell 30 30 2]
set CAP20 [capcell 20 20]

cellname create nanrtd_buf
load nanrtd_buf
drc off


# FINGER GEOMETRY
# about the diffusion's centre (x, yc): diffusion x +-(L/2 + 0.29), y +-W/2; stripes at
# x +-(L/2 + 0.145); gate strip (m1 0.23, x +-(L/2 - 0.02)) 0.205 (p) or 0.16 (n) beyond the
# diffusion, above it, or below it when flipped. Neighbours at L + 0.29 share a stripe.
proc ug {u key} {dict get $::U $u $key}
proc pitch {u} {expr {[ug $u l] + 0.29}}
proc half {u} {expr {[ug $u l] / 2.0 + 0.145}}
proc finger {u name x yc flip} {
    set off [expr {[ug $u k] eq "p" ? 0.18 : 0.155}]
    if {$flip} {
        place [ug $u cell] $name $x [expr {$yc - $off}] v
    } else {
        place [ug $u cell] $name $x [expr {$yc + $off}] 0
    }
}
# a row of fingers at one pitch, each named after its device and its count from first
proc finger_row {u devices x0 yc flip {first 0}} {
    set count {}
    for {set i 0} {$i < [llength $devices]} {incr i} {
        set dev [lindex $devices $i]
        set n [expr {[dict exists $count $dev] ? [dict get $count $dev] : $first}]
        finger $u ${dev}_$n [expr {$x0 + $i * [pitch $u]}] $yc $flip
        dict set count $dev [expr {$n + 1}]
    }
}
proc gate_y {u yc flip} {
    set ge [expr {[ug $u k] eq "p" ? 0.205 : 0.16}]
    set d [expr {[ug $u w] / 2.0 + $ge + 0.115}]
    expr {$flip ? $yc - $d : $yc + $d}
}
# stripe k of a row whose finger 0 sits at x0
proc stripe_x {u x0 k} {expr {$x0 + ($k - 0.5) * [pitch $u]}}
# stripe from the diffusion's edge to a bus, and its via
proc sd {x y_edge y_bus} {
    rect m1 [expr {$x - 0.115}] $y_edge [expr {$x + 0.115}] $y_bus
    via1 $x $y_bus
}
# isolated dummy left (-1) or right (1) of a row of n fingers, its diffusion 0.27 from the row's
proc dummy_x {u x0 n side} {
    set d [expr {[ug $u l] + 0.58 + 0.27}]
    expr {$side < 0 ? $x0 - $d : $x0 + ($n - 1) * [pitch $u] + $d}
}
# dummy: stripes and gate tied in m1 on the gate side; returns the tie's y range
proc dummy {u name x yc flip} {
    finger $u $name $x $yc $flip
    set hw [expr {[ug $u l] / 2.0 + 0.26}]
    set gy [gate_y $u $yc $flip]
    set ye [expr {$flip ? $yc - [ug $u w] / 2.0 + 0.1 : $yc + [ug $u w] / 2.0 - 0.1}]
    rect m1 [expr {$x - $hw}] [expr {$gy - 0.115}] [expr {$x + $hw}] $ye
    return [list [expr {$gy - 0.115}] [expr {$gy + 0.115}]]
}
# gate strap over the strips of fingers i1..i2
proc strap {u x0 i1 i2 gy} {
    set hw [expr {[ug $u l] / 2.0 - 0.02}]
    rect m1 [expr {$x0 + $i1 * [pitch $u] - $hw}] [expr {$gy - 0.115}] [expr {$x0 + $i2 * [pitch $u] + $hw}] [expr {$gy + 0.115}]
}

# MAP CHECKS
# each listed device's fingers centre on the row's middle
proc centroid {name map devices} {
    set n [llength $map]
    foreach dev $devices {
        set s 0.0
        set c 0
        for {set i 0} {$i < $n} {incr i} {
            if {[lindex $map $i] eq $dev} {set s [expr {$s + $i}]; incr c}
        }
        if {$c == 0} {error "$name: no finger of $dev"}
        if {abs($s / $c - ($n - 1) / 2.0) > 1e-9} {error "$name: $dev is off centre"}
    }
}
# a pair of one finger each can only mirror about the row's middle
proc mirrored {name map a b} {
    set n [llength $map]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $map $i] eq $a && [lindex $map [expr {$n - 1 - $i}]] ne $b} {error "$name: $a and $b do not mirror"}
    }
}
# fingers 2i and 2i+1 share a drain, so they must be one device
proc shared_drains {name map} {
    for {set k 1} {$k < [llength $map]} {incr k 2} {
        if {[lindex $map [expr {$k - 1}]] ne [lindex $map $k]} {error "$name: stripe [expr {$k + 1}] joins two drains"}
    }
}

# FLOORPLAN
# band B, bottom: the input pair, the first stage's load and M5 under CF, CY and CO, whose bottom
# plates are AGND. Band T: CM (bottom plate AVDD) over the bias bank, MP and the EAU mirror; right
# of a channel, CC (bottom plate OUT) over MN and the error amplifiers, CB (AVDD) above it and
# EAD's tail MTD above CB, under no plate. RZ stands right of CC, RF left of CF, RM in the channel.

# INPUT PAIR
# 20 fingers W 10 L 6 in one row: A = M1 (inpf, X), B = M2 (INN, xd). Gates face down to their
# lines, split by a t1 shield; drains and sources rise to the buses, X's and xd's split by a
# second t1 bus (X to xd cost 0.1 dB of PSRR at 10 MHz). Well and ring on t1.
set PAIR {A B B A A B B A A B B A A B B A A B B A}
centroid pair $PAIR {A B}
shared_drains pair [lrange $PAIR 1 end-1]
set XP0 11.32
set YP 9.0
set PP [pitch PIN]
set Y_T1 [expr {$YP + 5.75}]
set Y_XP [expr {$YP + 6.55}]
set Y_T1B [expr {$YP + 7.35}]
set Y_XDP [expr {$YP + 8.15}]
set Y_INPF [expr {$YP - 6.15}]
set Y_SH [expr {$YP - 6.95}]
set Y_INN [expr {$YP - 7.75}]
set cnt {A 0 B 0}
for {set i 0} {$i < 20} {incr i} {
    set t [lindex $PAIR $i]
    set x [expr {$XP0 + $i * $PP}]
    set dev [expr {$t eq "A" ? "M1" : "M2"}]
    finger PIN ${dev}_[dict get $cnt $t] $x $YP 1
    dict incr cnt $t
    set yl [expr {$t eq "A" ? $Y_INPF : $Y_INN}]
    vstrap $x [gate_y PIN $YP 1] $yl
    via1 $x $yl
}
for {set k 0} {$k <= 20} {incr k} {
    set x [stripe_x PIN $XP0 $k]
    if {$k % 2} {
        sd $x [expr {$YP + 5.0}] $Y_T1B
        via1 $x $Y_T1
    } else {
        set t [lindex $PAIR [expr {min($k, 19)}]]
        sd $x [expr {$YP + 5.0}] [expr {$t eq "A" ? $Y_XP : $Y_XDP}]
    }
}
hbus $Y_XP [stripe_x PIN $XP0 0] [stripe_x PIN $XP0 20]
hbus $Y_T1B [stripe_x PIN $XP0 1] [stripe_x PIN $XP0 19]
hbus $Y_XDP [stripe_x PIN $XP0 2] [stripe_x PIN $XP0 18]
hbus $Y_INPF -2.0 [expr {$XP0 + 19 * $PP}]
hbus $Y_INN -2.0 [expr {$XP0 + 18 * $PP}]
set xdl [dummy_x PIN $XP0 20 -1]
set xdr [dummy_x PIN $XP0 20 1]
dummy PIN MXP_L $xdl $YP 1
set tie [dummy PIN MXP_R $xdr $YP 1]
# ring in li alone on top, where the load's jumpers cross
set PR1 [list 0.18 [expr {$YP - 9.1}] 141.97 [expr {$YP + 8.3}]]
ring n {*}$PR1 {1 0 1 1}
rect m1 [lindex $PR1 0] [lindex $tie 0] [expr {$xdl - 3.0}] [lindex $tie 1]
rect m1 [expr {$xdr + 3.0}] [lindex $tie 0] [lindex $PR1 2] [lindex $tie 1]
foreach y [list $Y_T1 $Y_SH] {
    hbus $y [lindex $PR1 0] [lindex $PR1 2]
    via1 0.48 $y
    via1 141.67 $y
}
label_at inpf m2 -1.0 $Y_INPF
label_at INN m2 -1.5 $Y_INN
label_at xd m2 50.0 $Y_XDP

# FIRST-STAGE LOAD
# four W 15 L 15 fingers: A = M4 (drain X), B = M3 (diode, drain xd). Gate strap (xd) below,
# drains up to X's bus, sources straight on into the ring's top, so that no AGND bus runs beside
# X's; isolated dummies on AGND; M5 at the ring's right end.
set LOAD {A B B A}
centroid load $LOAD {A B}
set XL0 27.64
set YL 27.0
set PL [pitch NLD]
set Y_XL [expr {$YL + 8.25}]
set Y_LT [expr {$YL + 9.95}]
finger_row NLD [lmap t $LOAD {expr {$t eq "A" ? "M4" : "M3"}}] $XL0 $YL 1
set gy [gate_y NLD $YL 1]
strap NLD $XL0 0 3 $gy
foreach k {0 1 3 4} {
    set x [stripe_x NLD $XL0 $k]
    if {$k % 2} {
        rect m1 [expr {$x - 0.115}] [expr {$YL + 7.5}] [expr {$x + 0.115}] $Y_LT
    } else {
        sd $x [expr {$YL + 7.5}] $Y_XL
    }
}
set x [stripe_x NLD $XL0 2]
rect m1 [expr {$x - 0.115}] [expr {$gy - 0.115}] [expr {$x + 0.115}] [expr {$YL - 7.5}]
foreach {name side} {MXL_L -1 MXL_R 1} {
    set x [dummy_x NLD $XL0 4 $side]
    dummy NLD $name $x $YL 1
    set x [expr {$x + [half NLD]}]
    rect m1 [expr {$x - 0.115}] [expr {$YL + 7.5}] [expr {$x + 0.115}] $Y_LT
}
# M5: gate up to X, source down to the ring, drain out to y
set X5 102.0
set Y5 27.5
finger N5 M5 $X5 $Y5 0
vstrap $X5 [gate_y N5 $Y5 0] $Y_XL
via1 $X5 $Y_XL
set LR1 [list 3.0 18.0 110.8 [expr {$YL + 10.25}]]
set x [expr {$X5 - [half N5]}]
rect m1 [expr {$x - 0.115}] [expr {[lindex $LR1 1] + 0.3}] [expr {$x + 0.115}] [expr {$Y5 - 4.0}]
mcon $x [expr {[lindex $LR1 1] + 0.3}]
set x [expr {$X5 + [half N5]}]
set Y_Y5 20.5
rect m1 [expr {$x - 0.115}] $Y_Y5 [expr {$x + 0.115}] [expr {$Y5 - 4.0}]
via1 $x $Y_Y5
hbus $Y_Y5 $x 114.5
ring p {*}$LR1 {0 1 1 1}
# jumpers down to the pair's buses, each along a pair drain stripe of its own net
set kxd 6
set kx 16
if {[lindex $PAIR $kxd] ne "B" || [lindex $PAIR $kx] ne "A"} {error "jumper stripes are on the wrong drains"}
set x [stripe_x PIN $XP0 $kxd]
if {$x < $XL0 || $x > $XL0 + 3 * $PL} {error "xd jumper misses the load's strap"}
rect m1 [expr {$x - 0.15}] $Y_XDP [expr {$x + 0.15}] $gy
set x [stripe_x PIN $XP0 $kx]
hbus $Y_XL [stripe_x NLD $XL0 0] $x
rect m1 [expr {$x - 0.15}] $Y_XP [expr {$x + 0.15}] $Y_XL
via1 $x $Y_XL
label_at X m2 [expr {$x - 1.0}] $Y_XL

# BAND B CAPACITORS
# bottom plates joined by m3 bridges, onto the load's ring
proc cap_at {cell name w l x1 y1 orient} {
    place $cell $name [expr {$x1 + ($w + 1.86) / 2.0}] [expr {$y1 + ($l + 0.4) / 2.0}] $orient
}
cap_at $CAP40 CF 40 40 0.0 0.0 0
cap_at $CAP28 CY 28 28 43.86 12.0 0
cap_at $CAP40 CO 40 40 75.72 0.0 0
rect m3 41.8 37.0 43.9 40.4
rect m3 73.6 37.0 75.8 40.4
via2 42.86 38.5
rect m2 42.6 36.7 43.1 38.7
via1 42.86 36.95

# BAND T CAPACITORS
# CM and CC turned: their bottom plates' contacts on their left, so that CM's top plate reaches the
# channel and CC's the column's right edge. CM's and CB's bottom plates join across the channel.
set YT 45.4
cap_at $CAP100 CM 100 100 0.0 $YT h
place $CAP30X2 CC 123.79 [expr {$YT + 31.0}] h
# CB 5 um above CC, clear of the joint of CC's top plates (zc)
cap_at $CAP20 CB 20 20 107.86 112.4 0
rect m3 101.8 125.0 107.9 127.0
# channel lanes, m1
set X_GP 101.3
set X_IB 102.6
set X_AG 106.4

# BIAS BANK
# 20 fingers W 2.5 L 2 on IB's gate strap: MTU 10, MT1 6, MB 4 (diode); MTD, the fifth mirror,
# stands above CB. Even stripes on AVDD; each odd one is the drain of the fingers beside it.
set BANK [concat [lrepeat 10 MTU] [lrepeat 6 MT1] [lrepeat 4 MB]]
shared_drains bank $BANK
set XB0 6.5
set YB 52.65
set PBP [pitch PB]
set NB [llength $BANK]
set Y_BAV 50.6
set BUSB [dict create MT1 49.8 MTU 49.0]
finger_row PB $BANK $XB0 $YB 0 1
set gyb [gate_y PB $YB 0]
strap PB $XB0 0 [expr {$NB - 1}] $gyb
for {set k 0} {$k <= $NB} {incr k} {
    set x [stripe_x PB $XB0 $k]
    if {$k % 2 == 0} {
        sd $x [expr {$YB - 1.25}] $Y_BAV
    } elseif {[lindex $BANK [expr {$k - 1}]] eq "MB"} {
        rect m1 [expr {$x - 0.115}] [expr {$YB + 1.25}] [expr {$x + 0.115}] [expr {$gyb + 0.115}]
    } else {
        sd $x [expr {$YB - 1.25}] [dict get $BUSB [lindex $BANK [expr {$k - 1}]]]
    }
}
foreach {name side} {MXB_L -1 MXB_R 1} {
    set x [dummy_x PB $XB0 $NB $side]
    dummy PB $name $x $YB 0
    sd [expr {$x - [half PB]}] [expr {$YB - 1.25}] $Y_BAV
}
set BR [list 1.36 46.2 56.1 57.1]
ring n {*}$BR
hbus $Y_BAV [lindex $BR 0] [lindex $BR 2]
via1 1.66 $Y_BAV
via1 55.8 $Y_BAV
# the well runs on to MP's, under the lines to the channel
rect nwell 56.0 46.02 86.2 57.28
# t1 down the left edge to the pair's bus
hbus 49.8 0.68 [stripe_x PB $XB0 15]
rect m2 0.68 $Y_T1 1.12 49.8
hbus 49.0 [stripe_x PB $XB0 1] 131.45
label_at t1 m2 30.0 49.8
label_at tu m2 90.0 49.0
# CM's bottom plate onto the ring, beside its contact on the left edge
via2 1.1 56.5
via1 1.66 56.5
rect m2 1.1 56.34 1.66 56.66
label_at AVDD m1 1.66 52.0
# MKP above the strap, its gate strip joined to it
set YKP 55.35
finger PKP MKP 30.0 $YKP 1
rect m1 20.02 [expr {$gyb - 0.115}] 39.98 [expr {[gate_y PKP $YKP 1] + 0.115}]
rect m1 19.74 [expr {$YKP - 0.21}] 19.97 [lindex $BR 3]
rect m1 40.03 [expr {$YKP - 0.21}] 40.26 55.9
via1 40.145 55.9
hbus 55.9 40.145 87.1
# IB from the channel onto the strap
set x [expr {$XB0 + 18 * $PBP}]
hbus 55.1 $x $X_IB
via1 $x 55.1
vstrap $x $gyb 55.1
via1 $X_IB 55.1

# OUTPUT STAGE
# MP (20 fingers W 10) and MN (12 fingers W 8) side by side across the channel under one OUT
# bus, each with its other bus (AVDD, OGND) beside it; gates joined by straps and a side bar
set XMP 93.0
set XMN 116.0
set YO 59.0
place $MPC MP $XMP $YO 0
place $MNC MN $XMN $YO 0
rect m2 [expr {$XMP - 5.6}] [expr {$YO + 0.5}] [expr {$XMN + 4.9}] [expr {$YO + 2.5}]
rect m2 84.3 [expr {$YO - 2.5}] [expr {$XMP + 5.6}] [expr {$YO - 0.5}]
rect m2 [expr {$XMN - 4.9}] [expr {$YO - 2.5}] [expr {$XMN + 4.9}] [expr {$YO - 0.5}]
foreach {xc n p} [list $XMP 20 0.54 $XMN 12 0.79] {
    for {set j 0} {$j <= $n} {incr j} {
        set x [expr {$xc + ($j - $n / 2.0) * $p}]
        foreach dy [expr {$j % 2 ? {1.1 1.9} : {-1.9 -1.1}}] {via1 $x [expr {$YO + $dy}]}
    }
}
# gp: MP's straps and bar, out along the top strap to the channel
rect m1 [expr {$XMP - 6.05}] [expr {$YO + 5.205}] $X_GP [expr {$YO + 5.435}]
rect m1 [expr {$XMP - 6.05}] [expr {$YO - 5.435}] [expr {$XMP + 5.3}] [expr {$YO - 5.205}]
rect m1 [expr {$XMP - 6.05}] [expr {$YO - 5.435}] [expr {$XMP - 5.75}] [expr {$YO + 5.435}]
via1 87.1 55.9
vstrap $X_GP [expr {$YO + 5.205}] 101.5
set MPR [list 86.17 52.6 99.55 65.4]
ring n {*}$MPR {1 0 1 0}
via1 86.47 57.5
# MP's AVDD bus on to the bank's ring
rect m2 55.64 [expr {$YO - 2.5}] 84.3 [expr {$YO - 0.5}]
via1 55.8 56.8
# gn: MN's straps and bar
rect m1 [expr {$XMN - 5.0}] [expr {$YO + 4.16}] [expr {$XMN + 5.4}] [expr {$YO + 4.39}]
rect m1 [expr {$XMN - 4.6}] [expr {$YO - 4.39}] [expr {$XMN + 5.4}] [expr {$YO - 4.16}]
rect m1 [expr {$XMN + 5.1}] [expr {$YO - 4.39}] [expr {$XMN + 5.4}] [expr {$YO + 4.39}]
set X_GN [expr {$XMN + 5.25}]
label_at OUT m2 [expr {$XMP + 8.0}] [expr {$YO + 1.5}]
label_at OGND m2 $XMN [expr {$YO - 1.5}]
# OUT onto CC's bottom plate through a tab into the channel
rect m3 106.6 59.6 107.9 61.4
via2 107.0 60.5

# EAD LOADS
# MDN1 (gn) and MDN2 (dd) diodes, two fingers each sharing a drain; sources down to the ring,
# each gate strap up to a line and back down to its drain's bus
set MDN {A A B B}
set XD0 125.0
set YD 59.0
set PDN [pitch NDN]
finger_row NDN [lmap t $MDN {expr {$t eq "A" ? "MDN1" : "MDN2"}}] $XD0 $YD 0
set gyd [gate_y NDN $YD 0]
strap NDN $XD0 0 1 $gyd
strap NDN $XD0 2 3 $gyd
set RC [list 109.9 52.4 130.9 64.5]
set Y_GN 55.2
set Y_DD 54.4
set ysrc [expr {[lindex $RC 1] + 0.3}]
foreach k {0 2 4} {
    set x [stripe_x NDN $XD0 $k]
    rect m1 [expr {$x - 0.115}] $ysrc [expr {$x + 0.115}] [expr {$YD - 3.0}]
}
sd [stripe_x NDN $XD0 1] [expr {$YD - 3.0}] $Y_GN
sd [stripe_x NDN $XD0 3] [expr {$YD - 3.0}] $Y_DD
foreach {name side} {MXD_L -1 MXD_R 1} {
    set x [dummy_x NDN $XD0 4 $side]
    dummy NDN $name $x $YD 0
    set xs [expr {$x + $side * [half NDN]}]
    rect m1 [expr {$xs - 0.115}] $ysrc [expr {$xs + 0.115}] [expr {$YD - 3.0}]
}
vstrap $XD0 $gyd 63.3
via1 $XD0 63.3
hbus 63.3 $X_GN $XD0
via1 $X_GN 63.3
set x3 [expr {$XD0 + 3 * $PDN}]
vstrap $x3 $gyd 63.3
via1 $x3 63.3
hbus 63.3 $x3 129.8
via1 129.8 63.3
vstrap 129.8 $Y_DD 63.3
via1 129.8 $Y_DD
ring p {*}$RC {1 0 1 1}
via1 $X_GN $Y_GN
label_at gn m2 123.0 $Y_GN
label_at dd m2 130.5 $Y_DD

# EAD PAIR
# one W 6 finger each, sharing their source: A = MD1 (y, gn), B = MD2 (FBD, dd), a dummy at each
# end. Well and ring on td.
set MDP {A B}
mirrored ead_pair $MDP A B
set XE0 135.3
set PDD [pitch PD]
finger PD MD1 $XE0 $YD 0
finger PD MD2 [expr {$XE0 + $PDD}] $YD 0
set gye [gate_y PD $YD 0]
vstrap $XE0 $gye 63.2
via1 $XE0 63.2
vstrap [expr {$XE0 + $PDD}] $gye 64.0
via1 [expr {$XE0 + $PDD}] 64.0
set Y_TD 53.6
sd [stripe_x PD $XE0 0] [expr {$YD - 3.0}] $Y_GN
sd [stripe_x PD $XE0 1] [expr {$YD - 3.0}] $Y_TD
sd [stripe_x PD $XE0 2] [expr {$YD - 3.0}] $Y_DD
foreach {name side} {MXE_L -1 MXE_R 1} {
    set x [dummy_x PD $XE0 2 $side]
    dummy PD $name $x $YD 0
    sd [expr {$x + $side * [half PD]}] [expr {$YD - 3.0}] $Y_TD
}
set MDR [list 131.96 52.4 139.73 65.1]
ring n {*}$MDR
hbus $Y_TD [lindex $MDR 0] [lindex $MDR 2]
via1 132.26 $Y_TD
via1 139.43 $Y_TD
hbus $Y_GN $X_GN [stripe_x PD $XE0 0]
hbus $Y_DD [stripe_x NDN $XD0 3] [stripe_x PD $XE0 2]
hbus 63.2 $XE0 141.22
hbus 64.0 [expr {$XE0 + $PDD}] 140.3
label_at FBD m2 140.1 64.0

# EAU PAIR
# four W 10 L 1 fingers: A = MU1 (y, u1), B = MU2 (FBU, u2). Gates face down to their lines,
# drains and sources rise to the buses. Well and ring on tu.
set MUPAIR {A B B A}
centroid eau_pair $MUPAIR {A B}
set XU0 131.7
set YU 74.9
set PUU [pitch PU]
set cnt {A 0 B 0}
for {set i 0} {$i < 4} {incr i} {
    set t [lindex $MUPAIR $i]
    set dev [expr {$t eq "A" ? "MU1" : "MU2"}]
    set x [expr {$XU0 + $i * $PUU}]
    finger PU ${dev}_[dict get $cnt $t] $x $YU 1
    dict incr cnt $t
    set yl [expr {$t eq "A" ? 68.9 : 68.1}]
    vstrap $x [gate_y PU $YU 1] $yl
    via1 $x $yl
}
set Y_TU 80.7
set Y_U1 81.5
set Y_U2 82.3
foreach {k yb} [list 0 $Y_U1 1 $Y_TU 2 $Y_U2 3 $Y_TU 4 $Y_U1] {
    sd [stripe_x PU $XU0 $k] [expr {$YU + 5.0}] $yb
}
foreach {name side} {MXU_L -1 MXU_R 1} {
    set x [dummy_x PU $XU0 4 $side]
    dummy PU $name $x $YU 1
    sd [expr {$x + $side * [half PU]}] [expr {$YU + 5.0}] $Y_TU
}
set MUR [list 128.06 66.8 139.21 83.4]
ring n {*}$MUR
hbus $Y_TU [lindex $MUR 0] [lindex $MUR 2]
via1 128.36 $Y_TU
via1 138.91 $Y_TU
hbus 68.9 $XU0 141.22
hbus 68.1 [expr {$XU0 + $PUU}] 140.3
label_at FBU m2 140.1 68.1
vstrap 131.3 49.0 [expr {[lindex $MUR 1] + 0.3}]
via1 131.3 49.0

# EAU LOADS
# MUN1 (u1 diode), MUN3 x2 (pd), MUN4 x2 (gp), MUN2 (u2 diode) in a row under CC, not under
# CM: u1 and u2 are AGND-referred. The diodes' drains, at the ends, join their gate straps.
set MUNROW {1 3 3 4 4 2}
set XN0 117.11
set YN 73.8
set PNU [pitch NUN]
finger_row NUN [lmap k $MUNROW {string cat MUN $k}] $XN0 $YN 0 1
set gyn [gate_y NUN $YN 0]
rect m1 [expr {$XN0 - 0.76}] [expr {$gyn - 0.115}] [expr {$XN0 + 2 * $PNU + 0.48}] [expr {$gyn + 0.115}]
rect m1 [expr {$XN0 + 3 * $PNU - 0.48}] [expr {$gyn - 0.115}] [expr {$XN0 + 5 * $PNU + 0.76}] [expr {$gyn + 0.115}]
foreach k {0 6} {
    set x [stripe_x NUN $XN0 $k]
    rect m1 [expr {$x - 0.115}] [expr {$YN + 4.0}] [expr {$x + 0.115}] [expr {$gyn + 0.115}]
}
set Y_NGP 67.4
set Y_PD 68.2
set Y_NAG 69.0
foreach {k yb} [list 1 $Y_NAG 2 $Y_PD 3 $Y_NAG 4 $Y_NGP 5 $Y_NAG] {
    sd [stripe_x NUN $XN0 $k] [expr {$YN - 4.0}] $yb
}
foreach {name side} {MXN_L -1 MXN_R 1} {
    set x [dummy_x NUN $XN0 6 $side]
    dummy NUN $name $x $YN 0
    sd [expr {$x + $side * [half NUN]}] [expr {$YN - 4.0}] $Y_NAG
}
set x1 [expr {$XN0 + $PNU}]
vstrap $x1 $gyn $Y_U1
via1 $x1 $Y_U1
set x2 [expr {$XN0 + 4 * $PNU}]
vstrap $x2 $gyn $Y_U2
via1 $x2 $Y_U2
hbus $Y_U1 $x1 [stripe_x PU $XU0 4]
hbus $Y_U2 $x2 [stripe_x PU $XU0 2]
label_at u1 m2 126.0 $Y_U1
label_at u2 m2 126.0 $Y_U2
set MUNR [list 113.47 66.1 127.2 83.4]
ring p {*}$MUNR
hbus $Y_NAG [lindex $MUNR 0] [lindex $MUNR 2]
via1 [expr {[lindex $MUNR 0] + 0.3}] $Y_NAG
via1 [expr {[lindex $MUNR 2] - 0.3}] $Y_NAG

# EAU MIRROR
# MUP1 (pd, diode) and MUP2 (gp), pairs of fingers sharing a drain, interleaved; pd drains rise
# into the gate strap, gp and AVDD fall to the buses
set MUPROW {A A B B A A B B A A B B}
shared_drains eau_mirror $MUPROW
set XM0 68.34
set YM 74.8
set PMU [pitch PUP]
finger_row PUP [lmap t $MUPROW {expr {$t eq "A" ? "MUP1" : "MUP2"}}] $XM0 $YM 0
set gym [gate_y PUP $YM 0]
strap PUP $XM0 0 11 $gym
set Y_MAV 69.0
for {set k 0} {$k <= 12} {incr k} {
    set x [stripe_x PUP $XM0 $k]
    if {$k % 2 == 0} {
        sd $x [expr {$YM - 5.0}] $Y_MAV
    } elseif {[lindex $MUPROW $k] eq "A"} {
        rect m1 [expr {$x - 0.115}] [expr {$YM + 5.0}] [expr {$x + 0.115}] [expr {$gym + 0.115}]
    } else {
        sd $x [expr {$YM - 5.0}] $Y_NGP
    }
}
foreach {name side} {MXM_L -1 MXM_R 1} {
    set x [dummy_x PUP $XM0 12 $side]
    dummy PUP $name $x $YM 0
    sd [expr {$x + $side * [half PUP]}] [expr {$YM - 5.0}] $Y_MAV
}
set MUPR [list 64.7 64.8 86.17 81.3]
ring n {*}$MUPR {1 0 1 1}
hbus $Y_MAV [lindex $MUPR 0] [lindex $MUPR 2]
via1 65.0 $Y_MAV
via1 85.87 $Y_MAV
# gp along both rows' feet, met by the channel's lane; pd from MUN3 round the left end
hbus $Y_NGP [stripe_x PUP $XM0 3] [stripe_x NUN $XN0 4]
via1 $X_GP $Y_NGP
label_at gp m2 88.0 $Y_NGP
hbus $Y_PD 63.85 [stripe_x NUN $XN0 2]
via1 64.0 $Y_PD
vstrap 64.0 $Y_PD 82.0
via1 64.0 82.0
set xs [expr {$XM0 + $PMU}]
hbus 82.0 64.0 $xs
via1 $xs 82.0
vstrap $xs $gym 82.0
label_at pd m2 66.0 $Y_PD

# KEEPERS
# MKN (gn keeper, gate nb) and MNB (nb diode) in a p ring under M6; gn runs straight down to
# MN's top strap
set RN [list 110.0 85.6 136.5 93.0]
set YK 88.0
set XK 121.3
set XNB 134.7
finger NK MKN $XK $YK 0
finger NB MNB $XNB 88.5 0
set gyk [gate_y NK $YK 0]
set gyn5 [gate_y NB 88.5 0]
rect m1 [expr {$XNB - 0.76}] 90.0 [expr {$XNB - 0.4}] [expr {$gyn5 + 0.115}]
vstrap $XK $gyk 92.0
via1 $XK 92.0
vstrap $XNB $gyn5 92.0
via1 $XNB 92.0
label_at nb m2 128.0 92.0
set x [expr {$XK - [half NK]}]
rect m1 [expr {$x - 0.115}] [expr {$YO + 4.16}] [expr {$x + 0.115}] [expr {$YK + 0.25}]
set ysrc [expr {[lindex $RN 1] + 0.3}]
set x [expr {$XK + [half NK]}]
rect m1 [expr {$x - 0.115}] $ysrc [expr {$x + 0.115}] [expr {$YK + 0.25}]
mcon $x $ysrc
set x [expr {$XNB + [half NB]}]
rect m1 [expr {$x - 0.115}] $ysrc [expr {$x + 0.115}] 87.0
mcon $x $ysrc
ring p {*}$RN {0 0 1 1}

# M6 AND MBN
# MBN's finger (drain nb) and M6's four (drains y), W 2.5 L 2 mirrors of MB in their own AVDD
# well, fed from CB's bottom plate. Sources go down to the ring's li, which sits close to the
# fingers; y's drains drop through it to a bus in the keepers' ring, off the AVDD well: y has
# 0.7 fF less to AVDD than with its bus inside the well.
set ROW6 {MBN M6 M6 M6 M6}
set X60 115.14
set Y6 97.85
finger_row PB $ROW6 $X60 $Y6 0 1
set gy6 [gate_y PB $Y6 0]
strap PB $X60 0 4 $gy6
set M6R [list 110.0 95.3 129.44 101.4]
set Y_6Y 91.2
set y6d [expr {$Y6 - 1.25}]
set ysrc [expr {[lindex $M6R 1] + 0.3}]
foreach k {1 3 5} {
    set x [stripe_x PB $X60 $k]
    rect m1 [expr {$x - 0.115}] $ysrc [expr {$x + 0.115}] $y6d
    mcon $x $ysrc
}
foreach k {2 4} {sd [stripe_x PB $X60 $k] $y6d $Y_6Y}
# MBN's drain straight down to nb in the keepers' ring
set x [stripe_x PB $X60 0]
rect m1 [expr {$x - 0.115}] 92.0 [expr {$x + 0.115}] $y6d
via1 $x 92.0
hbus 92.0 $x $XNB
foreach {name side} {MX6_L -1 MX6_R 1} {
    set x [dummy_x PB $X60 5 $side]
    dummy PB $name $x $Y6 0
    set xs [expr {$x + $side * [half PB]}]
    rect m1 [expr {$xs - 0.115}] $ysrc [expr {$xs + 0.115}] $y6d
    mcon $xs $ysrc
}
ring n {*}$M6R {0 1 1 1}
vstrap 118.4 $gy6 100.3
via1 118.4 100.3
hbus 100.3 $X_IB 118.4
hbus $Y_6Y [stripe_x PB $X60 2] 141.22
rect m3 129.6 113.0 131.0 114.0
via2 130.6 113.5
rect m2 130.415 97.0 130.785 113.5
hbus 97.0 129.14 130.785
via1 129.14 97.0

# THE y NET
# M5, M6, both pairs' gates and CY on an m2 spine right of the CC column, under no plate
rect m2 140.78 $Y_Y5 141.22 $Y_6Y
hbus $Y_Y5 114.5 141.22
label_at y m2 141.0 30.0
# CY's top plate up into the gap between the bands; y runs low in the gap, under an m3 strip of
# the AGND plates, and an AGND m4 strip stands between CY's top plate and CM's: each fF from y to
# AVDD or zm costs 0.2 dB of PSRR at 10 MHz. The m4 strip keeps 2 um from CM's top plate (zm),
# which must not see AGND either.
rect m4 59.5 39.9 60.5 42.15
rect m3 59.75 41.6 61.0 42.2
via3 60.0 41.9
via2 60.65 41.9
rect m2 60.465 40.85 60.835 41.9
hbus 41.05 60.465 141.22
rect m3 61.4 40.2 141.5 41.75
rect m3 61.4 41.75 72.0 43.6
rect m4 44.0 42.45 72.0 43.6
foreach x {62.5 66.5 71.0} {via3 $x 43.1}

# OUT BETWEEN CO AND CC
# CO's top plate up the gap to a via on a tab of CC's bottom plate
rect m3 112.0 43.6 114.0 45.45
via3 113.0 44.0
rect m4 112.7 39.9 113.3 44.25

# AGND LANE
# from CO's bottom plate through a tab into the gap, up the channel to the rings of band T
rect m3 106.1 40.3 106.7 42.05
via2 $X_AG 41.8
via1 $X_AG 41.8
vstrap $X_AG 41.8 87.0
foreach {y x} {57.0 110.2 75.0 113.77 87.0 110.3} {
    hbus $y $X_AG $x
    via1 $X_AG $y
    via1 $x $y
}
label_at AGND m1 3.3 30.0

# IB LANE
# from CB's top plate in the channel down to M6's and the bank's straps, over an n-well that joins
# MP's and M6's: over bare substrate the lane had 4.6 fF to AGND, which IB must not see. The well
# keeps 0.7 um from RM.
vstrap $X_IB 55.1 122.0
rect nwell 99.5 52.42 103.4 123.0
rect nwell 99.5 52.42 105.6 100.0
rect nwell 103.4 99.0 109.9 100.55
via1 $X_IB 100.3
rect m4 104.35 121.75 108.4 122.25
via3 104.6 122.0
rect m3 104.35 121.75 105.4 122.25
via2 105.2 122.0
hbus 122.0 $X_IB 105.2
via1 $X_IB 122.0
label_at IB m2 103.5 122.0

# EAD TAIL
# MTD, 12 fingers W 2.5 L 2 (mirrors of MB), above CB under no plate: under CM's AVDD plate its
# drains and bus gave td 11 fF to AVDD, and every fF of it cost 0.04 dB of PSRR at 10 MHz. Gate
# strap below, fed from the IB lane; sources straight up into the ring, which is joined to CB's
# bottom plate: no AVDD bus runs beside td's. td goes down the column's right edge to the EAD
# pair's ring.
set XT0 111.5
set YT 139.0
set NT 12
for {set i 0} {$i < $NT} {incr i} {
    finger PB MTD_[expr {$i + 1}] [expr {$XT0 + $i * $PBP}] $YT 1
}
set gyt [gate_y PB $YT 1]
strap PB $XT0 0 [expr {$NT - 1}] $gyt
set Y_TDT 141.5
set TR [list 106.35 135.7 141.85 143.4]
set ytop [expr {[lindex $TR 3] - 0.3}]
for {set k 0} {$k <= $NT} {incr k} {
    set x [stripe_x PB $XT0 $k]
    if {$k % 2} {
        sd $x [expr {$YT + 1.25}] $Y_TDT
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$YT + 1.25}] [expr {$x + 0.115}] $ytop
    }
}
foreach {name side} {MXT_L -1 MXT_R 1} {
    set x [dummy_x PB $XT0 $NT $side]
    dummy PB $name $x $YT 1
    set xs [expr {$x - [half PB]}]
    rect m1 [expr {$xs - 0.115}] [expr {$YT + 1.25}] [expr {$xs + 0.115}] $ytop
}
ring n {*}$TR
rect m3 120.0 132.6 121.0 136.2
via2 120.5 136.0
via1 120.5 136.0
# IB: the lane on up, over the channel's well, which joins this one
vstrap $X_IB 122.0 $gyt
via1 $X_IB $gyt
hbus $gyt $X_IB $XT0
via1 $XT0 $gyt
rect nwell 99.5 118.0 107.0 143.58
# and under CB, whose top plate is IB
rect nwell 106.6 111.0 130.0 135.6
# td
hbus $Y_TDT [stripe_x PB $XT0 1] 142.6
via1 142.6 $Y_TDT
vstrap 142.6 59.85 $Y_TDT
rect m1 [expr {[lindex $MDR 2] - 0.3}] 59.85 142.75 60.15
label_at td m2 130.0 $Y_TDT

# RM
# in the channel, clear of every plate; gp below, CM's top plate (zm) above
set XRM 105.0
set YRM 109.0
place $RMC RM $XRM $YRM 0
via1 $XRM [expr {$YRM - 7.5}]
hbus [expr {$YRM - 7.5}] $X_GP $XRM
via1 $X_GP [expr {$YRM - 7.5}]
rect m4 101.3 117.95 105.25 118.45
via3 105.0 118.2
via2 105.0 117.6
rect m3 104.75 117.4 105.25 118.45
rect m2 104.815 116.5 105.185 117.6
via1 $XRM 116.5
label_at zm m2 105.0 117.2

# RZ
# right of CC, clear of every plate; CC's top plate (zc) above, CCX below
set XRZ 143.8
set YRZ 74.0
place $RZC RZ $XRZ $YRZ 0
rect m4 139.0 99.75 142.05 100.25
via3 141.8 100.0
rect m3 141.55 99.75 142.6 100.25
via2 142.4 100.0
hbus 100.0 142.4 $XRZ
via1 $XRZ 100.0
label_at zc m2 143.0 100.0
rect m1 [expr {$XRZ - 0.5}] [expr {$YRZ - 26.8}] [expr {$XRZ + 0.5}] [expr {$YRZ - 25.2}]
label_at CCX m1 $XRZ [expr {$YRZ - 26.0}]

# RF
# left of CF; CF's top plate and the pair's inpf line below, INP above
place $RFC RF -4.6 6.2 0
rect m4 -1.55 2.6 0.5 3.1
via3 -1.8 2.85
rect m3 -2.7 2.6 -1.55 3.1
via2 -2.4 2.85
hbus $Y_INPF -4.6 -1.9
via1 -4.6 $Y_INPF
rect m1 -5.1 8.2 -4.1 9.8
label_at INP m1 -4.6 9.0

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/nanrtd_buf.gds
quit -noprompt
