# GRID, LAYERS, VIAS, TAPS AND LABELS
source layout/procs.tcl

proc unpaint {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    erase $layer
}

# DEVICES
# one generated cell per type, placed many times
cellname create nanrtd_mirror_devices
load nanrtd_mirror_devices
proc devcell {type w l topc botc} {
    set p [sky130::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p guard 0
    dict set p topc $topc
    dict set p botc $botc
    box values 0 0 0 0
    set proto proto_[incr ::nproto]
    magic::gencell sky130::$type $proto {*}$p
    return [instance list celldef $proto]
}
set nproto 0
# unit: gate contact on one side, so source and drain leave up and down
set UNIT [devcell sky130_fd_pr__pfet_01v8 4 15 1 0]
# cascode: gate contact below, towards its gate line
set CASC [devcell sky130_fd_pr__pfet_01v8_lvt 4 1 0 1]
set PINV2 [devcell sky130_fd_pr__pfet_01v8 2 0.5 1 0]
set PINV1 [devcell sky130_fd_pr__pfet_01v8 1 0.5 1 0]
set NINV [devcell sky130_fd_pr__nfet_01v8 1 0.5 1 0]

cellname create nanrtd_mirror
load nanrtd_mirror
drc off


# generated geometry, about the point placed:
# unit turned 90: diffusion x -2.18..1.82, y +-7.79; gate poly y +-7.5; source bar on top,
#   drain bar below (li y +-7.56..7.73, m1 y +-7.53..7.76); gate strip on the right
#   (li x 2.055..2.225, m1 x 2.025..2.255, y +-7.48)
# cascode upright: diffusion x +-0.79, y -1.82..2.18; s/d m1 x +-0.53..0.76;
#   gate strip m1 y -2.255..-2.025
# inverter devices turned 90: bars y +-0.28..0.51; gate strip m1 x 1.025..1.255 (pfet W 2),
#   0.525..0.755 (pfet W 1), 0.505..0.735 (nfet W 1)

# FLOORPLAN
# units stand upright: ten make a 51 um row, and a row's twelve cascodes
# fit under its eight core units at 2/3 of their pitch
set PU 5.1
set PC [expr {2.0 * $PU / 3.0}]
proc xu {c} {expr {($c + 0.5) * $::PU}}
proc xc {q} {expr {($q + 0.5) * $::PC}}
set ROW 28.0
proc yu {r} {expr {-$r * $::ROW}}
set TOP_ROW 17.0
# m2 lines start right of the VBP jog
set XL 0.75
set XR 44.0
# AVDD plate over each row of units, 0.28 off other m2 (wide metal);
# VBP jog from its trunk to the m1 strap
set PL 0.75
set PR 46.0
set VJ 0.3

# CORE MAP, row 0 on top
# pairs (r,c) and (7-r,7-c) hold one group: each group's centroid is the centre
# S on squares with r+c even, R on odd ones: outputs interleave
# one pair holds S0 and R0; F: filler pair
# each group of 8: one pair in each pair of rows
# trims in columns 0,3,4,7 or 1,2,5,6: four a row (or three and F),
# so every cascode stays under its unit
set MAP {
    {S3 RB SB R2 S2 RB SB R3}
    {RB S1 R3 SB RB S3 R1 SB}
    {SB R3 S0 RB SB F  S3 RB}
    {R3 SB RB S2 R2 SB RB S3}
    {S3 RB SB R2 S2 RB SB R3}
    {RB S3 F  SB RB R0 R3 SB}
    {SB R1 S3 RB SB R3 S1 RB}
    {R3 SB RB S2 R2 SB RB S3}
}

# centroid check
set groups {}
for {set r 0} {$r < 8} {incr r} {
    for {set c 0} {$c < 8} {incr c} {
        set tag [lindex $MAP $r $c]
        dict lappend groups $tag [list $r $c]
    }
}
foreach {tag cells} $groups {
    set want [dict get {SB 16 RB 16 S3 8 R3 8 S2 4 R2 4 S1 2 R1 2 S0 1 R0 1 F 2} $tag]
    if {[llength $cells] != $want} {error "group $tag has [llength $cells] units, not $want"}
    if {$tag in {S0 R0}} continue
    set sr 0.0
    set sc 0.0
    foreach cell $cells {
        set sr [expr {$sr + [lindex $cell 0]}]
        set sc [expr {$sc + [lindex $cell 1]}]
    }
    if {$sr / [llength $cells] != 3.5 || $sc / [llength $cells] != 3.5} {
        error "group $tag is off centre"
    }
}

# TRUNKS
# m3 over the array, each above the inverter column that drives it; VBP over the left
# dummies, with an AVDD m3 shield between it and r3
set TRUNK {VBP -1 r3 3 go3 7 IS 11 r2 15 go2 19 VBC 21 IR 23 r1 27 go1 31 AGND 35 r0 39 go0 43}

# ROW PIECES
# n tap and AVDD rail
proc rail {y} {
    tap n -6.0 [expr {$y - 0.3}] 47.0 [expr {$y + 0.3}] 1 0.6
}

# dummy unit, all to the rail above
proc dummy_unit {name c y} {
    set x [xu $c]
    place $::UNIT $name [expr {$x + 0.18}] $y 90
    rect m1 [expr {$x - 1.8}] [expr {$y + 7.53}] [expr {$x + 1.8}] [expr {$y + 8.5}]
    rect m1 [expr {$x + 2.205}] [expr {$y + 7.4}] [expr {$x + 2.435}] [expr {$y + 8.5}]
    rect m1 [expr {$x - 2.0}] [expr {$y - 7.76}] [expr {$x + 2.435}] [expr {$y - 7.3}]
}

# dummy cascode, all to the rail below
proc dummy_casc {name q yc} {
    set x [xc $q]
    place $::CASC $name $x [expr {$yc - 0.18}] 0
    rect m1 [expr {$x - 0.76}] [expr {$yc - 2.435}] [expr {$x + 0.76}] [expr {$yc - 1.8}]
    rect m1 [expr {$x - 0.15}] [expr {$yc - 2.4}] [expr {$x + 0.15}] [expr {$yc - 7.0}]
}

# cascode: drain up to its bus, gate down to its line
proc cascode {name q yc flip drain_y gate_y} {
    set x [xc $q]
    place $::CASC $name $x [expr {$yc - 0.18}] [expr {$flip ? "h" : "0"}]
    set xd [expr {$flip ? $x - 0.645 : $x + 0.645}]
    rect m1 [expr {$xd - 0.115}] [expr {$yc + 1.9}] [expr {$xd + 0.115}] $drain_y
    via1 $xd $drain_y
    rect m1 [expr {$x - 0.15}] [expr {$yc - 2.3}] [expr {$x + 0.15}] $gate_y
    via1 $x $gate_y
}

# CORE ROWS
set count {}
for {set r 0} {$r < 8} {incr r} {
    set y [yu $r]
    set yc [expr {$y - 12.5}]
    rail [expr {$y + 8.5}]

    # output buses under the units
    set bus [dict create IS [expr {$y - 8.5}] IR [expr {$y - 9.3}] AGND [expr {$y - 10.1}]]
    # gate lines under the cascodes: VBC, then the row's trim bits
    set bits {}
    foreach tag [lindex $MAP $r] {
        set bit [string index $tag 1]
        if {$bit ne "B" && $tag ne "F" && $bit ni $bits} {lappend bits $bit}
    }
    set line [dict create VBC [expr {$yc - 3.0}]]
    set k 1
    foreach bit [lsort -decreasing $bits] {
        dict set line go$bit [expr {$yc - 3.0 - 0.8 * $k}]
        dict set line r$bit [expr {$yc - 3.0 - 0.8 * ($k + 1)}]
        incr k 2
    }
    if {$k > 5} {error "row $r needs [expr {$k - 1}] gate lines"}

    # VBP: m1 strap across the gates, under an AVDD m2 plate on the rail.
    # VBP follows AVDD through a weak feed, so the plate, the trunk's shield and the drain
    # shields keep its capacitance on AVDD; any to another net costs supply rejection.
    rect m2 $::PL [expr {$y - 7.65}] $::PR [expr {$y + 8.75}]
    for {set c 0} {$c < 8} {incr c} {
        via1 [xu $c] [expr {$y + 8.5}]
    }
    via2 [dict get $TRUNK VBP] $y
    rect m2 [dict get $TRUNK VBP] [expr {$y - 0.185}] $::VJ [expr {$y + 0.185}]
    via1 $::VJ $y
    via2 1.2 [expr {$y + 4.0}]
    via2 1.2 [expr {$y - 4.0}]
    set xe [expr {[xu 7] + 2.435}]
    set fc [lsearch [lindex $MAP $r] F]
    if {$fc < 0} {
        rect m1 [expr {$::VJ - 0.16}] [expr {$y - 0.22}] $xe [expr {$y + 0.22}]
    } else {
        # over a filler's gate strip in m2, through a hole in the plate
        set xf [xu $fc]
        rect m1 [expr {$::VJ - 0.16}] [expr {$y - 0.22}] [expr {$xf + 2.065}] [expr {$y + 0.22}]
        rect m1 [expr {$xf + 2.575}] [expr {$y - 0.22}] $xe [expr {$y + 0.22}]
        unpaint m2 [expr {$xf + 1.465}] [expr {$y - 0.44}] [expr {$xf + 3.175}] [expr {$y + 0.44}]
        via1 [expr {$xf + 1.905}] $y
        via1 [expr {$xf + 2.735}] $y
        rect m2 [expr {$xf + 1.905}] [expr {$y - 0.16}] [expr {$xf + 2.735}] [expr {$y + 0.16}]
    }

    foreach {net yb} $bus {
        rect m2 $::XL [expr {$yb - 0.22}] $::XR [expr {$yb + 0.22}]
    }
    foreach {net yl} $line {
        rect m2 $::XL [expr {$yl - 0.22}] $::XR [expr {$yl + 0.22}]
    }
    foreach {net yl} [dict merge $bus $line] {
        via2 [dict get $TRUNK $net] $yl
    }

    # ring dummies and row-end cascode dummies
    dummy_unit MXU_L$r -1 $y
    dummy_unit MXU_R$r 8 $y
    dummy_casc MXC_L$r -1 $yc
    dummy_casc MXC_R$r 12 $yc

    set q 0
    for {set c 0} {$c < 8} {incr c} {
        set tag [lindex $MAP $r $c]
        set x [xu $c]
        if {$tag eq "F"} {
            # filler unit and its two cascode places
            dummy_unit MXU_F$r $c $y
            dummy_casc MXC_F${r}a $q $yc
            dummy_casc MXC_F${r}b [expr {$q + 1}] $yc
            incr q 2
            continue
        }
        set out [string index $tag 0]
        set group [string index $tag 1]
        set i [expr {[dict exists $count $tag] ? [dict get $count $tag] : 0}]
        dict set count $tag [expr {$i + 1}]
        set net [string tolower "d$out${group}_$i"]
        set outnet I$out

        place $::UNIT MU$out${group}_$i [expr {$x + 0.18}] $y 90
        # source to rail; drain shield in li and m1 over the gate's drain edge, to the plate
        rect m1 [expr {$x - 1.8}] [expr {$y + 7.53}] [expr {$x + 1.8}] [expr {$y + 8.5}]
        rect li [expr {$x - 2.02}] [expr {$y - 7.39}] [expr {$x + 2.02}] [expr {$y - 7.0}]
        rect mcon [expr {$x - 1.8}] [expr {$y - 7.28}] [expr {$x + 1.8}] [expr {$y - 7.11}]
        rect m1 [expr {$x - 2.0}] [expr {$y - 7.39}] [expr {$x + 2.0}] [expr {$y - 7.0}]
        via1 $x [expr {$y - 7.195}]

        if {$group eq "B"} {
            cascode MC$out${group}_$i $q $yc 0 [dict get $bus $outnet] [dict get $line VBC]
            set xs [expr {[xc $q] - 0.645}]
            set ys [expr {$yc + 1.9}]
            incr q
        } else {
            # output cascode flipped, sources joined with the dump cascode
            cascode MC$out${group}_$i $q $yc 1 [dict get $bus $outnet] [dict get $line go$group]
            cascode MD$out${group}_$i [expr {$q + 1}] $yc 0 [dict get $bus AGND] [dict get $line r$group]
            set xs [expr {0.5 * ([xc $q] + [xc [expr {$q + 1}]])}]
            set ys [expr {$yc + 1.7}]
            rect m1 [expr {[xc $q] + 0.53}] [expr {$yc + 1.5}] [expr {[xc [expr {$q + 1}]] - 0.53}] [expr {$yc + 2.0}]
            incr q 2
        }
        # drain strap, straight down
        if {abs($xs - $x) > 1.6} {error "strap of $net is [expr {$xs - $x}] um off its unit"}
        rect m1 [expr {$xs - 0.15}] [expr {$y - 7.6}] [expr {$xs + 0.15}] $ys
        label_at $net m1 $xs [expr {$y - 9.0}]
    }
    if {$q != 12} {error "row $r fills $q cascode places"}
}

# RING ROWS
set yt [expr {[yu 0] + $TOP_ROW}]
rail [expr {$yt + 8.5}]
set yb [yu 8]
rail [expr {$yb + 8.5}]
for {set c -1} {$c < 9} {incr c} {
    dummy_unit MXU_T$c $c $yt
    dummy_unit MXU_B$c $c $yb
}
set ybot [expr {$yb - 8.5}]
rail $ybot

# n tap ring sides; one n-well for all PMOS
tap n -6.0 $ybot -5.4 [expr {$yt + 8.5}]
tap n 46.4 $ybot 47.0 [expr {$yt + 8.5}]
rect nwell -6.4 [expr {$ybot - 2.3}] 47.4 [expr {$yt + 9.2}]

# RANGE INVERTERS
# per bit, columns a (RANGE to rNb), b (rNb to rN), g (rN to goN, low rail VBC);
# pfet under the bottom rail, nfet below it, gates joined on the right
set yp [expr {$ybot - 1.5}]
set yn [expr {$ybot - 4.7}]
set yl1 [expr {$ybot - 2.45}]
set yl2 [expr {$ybot - 3.6}]
set yv [expr {$yn - 1.2}]
set yg [expr {$yn - 2.2}]
set ytrunk [expr {[yu 0] + 1.0}]

proc inverter {pname nname wide o rail_n} {
    set pcell [expr {$wide ? $::PINV2 : $::PINV1}]
    place $pcell $pname $o $::yp 90
    place $::NINV $nname $o $::yn 90
    # source to AVDD
    set half [expr {$wide ? 0.9 : 0.4}]
    rect m1 [expr {$o - 0.18 - $half}] [expr {$::yp + 0.28}] [expr {$o - 0.18 + $half}] $::ybot
    # output
    rect m1 [expr {$o - 0.32}] [expr {$::yn + 0.28}] [expr {$o - 0.02}] [expr {$::yp - 0.28}]
    # gate
    if {$wide} {
        rect m1 [expr {$o + 1.025}] [expr {$::yn}] [expr {$o + 1.255}] $::yp
        rect m1 [expr {$o + 0.505}] [expr {$::yn - 0.23}] [expr {$o + 1.255}] [expr {$::yn + 0.23}]
    } else {
        rect m1 [expr {$o + 0.505}] [expr {$::yn - 0.23}] [expr {$o + 0.755}] [expr {$::yp + 0.23}]
    }
    # nfet source: AGND or VBC
    if {$rail_n eq "AGND"} {
        rect m1 [expr {$o - 0.5}] [expr {$::yn - 0.28}] [expr {$o + 0.2}] [expr {$::yg}]
    } else {
        rect m1 [expr {$o - 0.32}] [expr {$::yn - 0.28}] [expr {$o - 0.02}] $::yv
        via1 [expr {$o - 0.17}] $::yv
    }
}

set col 0
foreach bit {3 2 1 0} {
    set oa [expr {-0.83 + 4.0 * $col}]
    set ob [expr {$oa + 4.0}]
    set og [expr {$oa + 8.0}]
    inverter MIP${bit}a MIN${bit}a 1 $oa AGND
    inverter MIP${bit}b MIN${bit}b 1 $ob AGND
    inverter MGP$bit MGN$bit 0 $og VBC
    # a out to b in
    via1 [expr {$oa - 0.17}] $yl1
    via1 [expr {$ob + 1.14}] $yl1
    rect m2 [expr {$oa - 0.17}] [expr {$yl1 - 0.22}] [expr {$ob + 1.14}] [expr {$yl1 + 0.22}]
    # b out to g in and rN trunk
    via1 [expr {$ob - 0.17}] $yl2
    via1 [expr {$og + 0.63}] $yl2
    rect m2 [expr {$ob - 0.17}] [expr {$yl2 - 0.22}] [expr {$og + 0.63}] [expr {$yl2 + 0.22}]
    via2 [expr {$ob - 0.17}] $yl2
    rect m3 [expr {$ob - 0.57}] $yl2 [expr {$ob + 0.23}] $ytrunk
    label_at r${bit}b m1 [expr {$oa - 0.17}] [expr {$yp - 0.5}]
    # g out to goN trunk
    via1 [expr {$og - 0.17}] $yl1
    via2 [expr {$og - 0.17}] $yl1
    rect m3 [expr {$og - 0.57}] $yl1 [expr {$og + 0.23}] $ytrunk
    # RANGE in, m3 to the bottom edge
    via1 [expr {$oa + 1.14}] $yl2
    via2 [expr {$oa + 1.14}] $yl2
    rect m3 [expr {$oa + 0.99}] [expr {$yg - 0.3}] [expr {$oa + 1.29}] $yl2
    label_at RANGE$bit m3 [expr {$oa + 1.14}] [expr {$yg - 0.15}]
    incr col 3
}

# VBC to the g columns' nfets
rect m2 [expr {[dict get $TRUNK go3] - 0.4}] [expr {$yv - 0.22}] [expr {[dict get $TRUNK go0] + 0.4}] [expr {$yv + 0.22}]
via2 [dict get $TRUNK VBC] $yv

# p tap ring on AGND; top side li only, under the columns
tap p -4.0 [expr {$yg - 0.3}] 46.2 [expr {$yg + 0.3}] 1 0.6
tap p -4.0 [expr {$yg - 0.3}] -3.4 [expr {$ybot - 2.8}]
tap p 45.6 [expr {$yg - 0.3}] 46.2 [expr {$ybot - 2.8}]
tap p -4.0 [expr {$ybot - 3.4}] 46.2 [expr {$ybot - 2.8}] 0 0.6

# VBP down the left column to the bottom ring row, out on the left edge; its shield
set x [dict get $TRUNK VBP]
rect m3 [expr {$x - 0.3}] [expr {$yb - 0.3}] [expr {$x + 0.3}] $ytrunk
rect m3 -6.2 [expr {$yb - 0.3}] [expr {$x + 0.3}] [expr {$yb + 0.3}]
label_at VBP m3 -5.9 $yb
rect m3 -0.3 [expr {$yb - 1.0}] 2.3 [expr {[yu 0] + 4.5}]

# trunks to the bottom edge; AGND onto the p tap ring
foreach net {IS IR VBC} {
    set x [dict get $TRUNK $net]
    rect m3 [expr {$x - 0.4}] [expr {$yg - 0.3}] [expr {$x + 0.4}] $ytrunk
    label_at $net m3 $x [expr {$yg - 0.15}]
}
set x [dict get $TRUNK AGND]
rect m3 [expr {$x - 0.4}] $yg [expr {$x + 0.4}] $ytrunk
via2 $x $yg
via1 $x $yg
label_at AGND m1 -3.7 [expr {$yg - 0.15}]
label_at AVDD m1 -5.7 [expr {$yt + 8.75}]

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/nanrtd_mirror.gds
quit -noprompt
