# GRID AND LAYERS
# um, on the 5 nm grid
proc g {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# m1 to m2
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# m2 to m3
proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# tap strip, 0.6 wide; trim keeps its contacts off crossing strips
proc tap {kind x1 y1 x2 y2 {metal 1} {trim 0}} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.135}] [expr {$y1 + 0.135}] [expr {$x2 - 0.135}] [expr {$y2 - 0.135}]
    if {$x2 - $x1 > $y2 - $y1} {
        set c [list [expr {$x1 + 0.215 + $trim}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215 - $trim}] [expr {$y2 - 0.215}]]
    } else {
        set c [list [expr {$x1 + 0.215}] [expr {$y1 + 0.215 + $trim}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215 - $trim}]]
    }
    rect $cont {*}$c
    if {$metal} {
        rect m1 $x1 $y1 $x2 $y2
        rect mcon {*}$c
    }
}

proc label_at {name layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
}

# an instance of a generated cell, named, placed by its origin
proc place {cell name x y orient} {
    box values 0 0 0 0
    set inst [getcell $cell $orient child 0 0 parent [g $x]um [g $y]um]
    select cell $inst
    identify $name
}
