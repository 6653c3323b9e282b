# ------------------------------------------------------------------
# paint.tcl  Painting procedures shared by the JUNCO layout scripts
# ------------------------------------------------------------------

proc grid {v} { expr {round($v / 0.005) * 0.005} }

proc um {v} { format %.3fum [grid $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] \
                [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
}

# rectangles of one layer in a placed device, in the top cell's um, read
# from the .mag files that writeall leaves (top cell in units of 0.005 um)
proc contacts {instance layer} {
    global cell use shape
    if {![info exists use]} {
        set file [open $cell.mag]
        foreach line [split [read $file] \n] {
            switch [lindex $line 0] {
                use       { lassign $line - def name }
                transform { set use($name) [list $def {*}[lrange $line 1 6]] }
            }
        }
        close $file
    }
    lassign $use($instance) def a b c d e f
    if {![info exists shape($def)]} {
        # a child without magscale is in lambda, 0.01 um
        set shape($def) 2.0
        set file [open $def.mag]
        foreach line [split [read $file] \n] {
            switch -glob -- $line {
                "magscale *" { set shape($def) [expr {2.0 * [lindex $line 1] / [lindex $line 2]}] }
                "<< * >>"    { set now [lindex $line 1] }
                "rect *"     { lappend shape($def,$now) [lrange $line 1 4] }
            }
        }
        close $file
    }
    set result {}
    if {![info exists shape($def,$layer)]} { return $result }
    foreach r $shape($def,$layer) {
        lassign [lmap v $r {expr {$v * $shape($def)}}] x1 y1 x2 y2
        lassign [list [expr {($a*$x1 + $b*$y1 + $c) * 0.005}] [expr {($d*$x1 + $e*$y1 + $f) * 0.005}] \
                      [expr {($a*$x2 + $b*$y2 + $c) * 0.005}] [expr {($d*$x2 + $e*$y2 + $f) * 0.005}]] x1 y1 x2 y2
        lappend result [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
    }
    return [lsort -real -index 0 $result]
}

# half the room a track takes, at least that of a via2 pad
proc halfwidth {net} {
    expr {max([trackwidth $net] / 2.0, 0.2)}
}
