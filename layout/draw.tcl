# capmon layout drawing procedures

proc rect {layer x1 y1 x2 y2} {
    set corners {}
    foreach value [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]] {
        lappend corners [format %.3fum $value]
    }
    box values {*}$corners
    paint $layer
}

proc wire {layer x1 y1 x2 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}
