# ------------------------------------------------------------------
# junco_capbank.tcl  Magic layout of a JUNCO capacitor bank
# ------------------------------------------------------------------
drc off
snap internal
set cell $env(CELL)
load $cell
units microns

source [file join [file dirname [info script]] paint.tcl]

# ------------------------------------------------------------------ sizes
# The three banks differ only in their sizes, which tools/capbank.tcl
# writes into each bank's netlist, so the table is read from there.
# Each device is kept as kind, W, L, nf, units and nets. MOS nets are
# drain, gate, source; MIM nets are top plate first.
set netlist ../../xschem/$cell.spice
set file [open $netlist]
foreach line [split [read $file] \n] {
    if {![string match X* $line]} continue
    set name [string range [lindex $line 0] 1 end]
    foreach pair [regexp -all -inline {\m(?:W|L|nf|m)=[^ ']+} $line] {
        lassign [split $pair =] key value
        set param($key) $value
    }
    switch -glob -- $line {
        "* sky130_fd_pr__cap_mim_m3_1 *" {
            lassign $line - top bottom
            set device($name) [list mim $param(W) $param(L) 1 $param(m) [list $top $bottom]]
        }
        "* sky130_fd_pr__nfet_01v8 *" {
            lassign $line - drain gate source body
            if {$body ne "vss" || $param(m) != 1} { error "$name: body $body, m $param(m)" }
            set device($name) [list nfet $param(W) $param(L) $param(nf) 1 [list $drain $gate $source]]
        }
        default { error "$name: no layout for this device" }
    }
}
close $file
set ports {p n code3 code2 code1 code0 vdd vss}

# ------------------------------------------------------------------ floorplan
# Columns hold the units of one top plate in the order p n n p p n n p, so
# that both sides share the centre of the array, where the spine channel
# splits it in two halves. Each group sits on pairs of slots mirrored
# through that centre: group 0 with a spare unit on the innermost pair,
# the binary groups spread over the next pairs and the fixed and grounded
# units outside them.
set columns {p n n p p n n p}
proc units {top} {
    set result {}
    foreach name [lsort -dictionary [array names ::device]] {
        lassign $::device($name) kind - - - units nets
        if {$kind eq "mim" && [lindex $nets 0] eq $top} {
            lappend result {*}[lrepeat $units [list $name [lindex $nets 1]]]
        }
    }
    return $result
}
set rows 0
foreach top {p n} {
    set rows [expr {max($rows, ([llength [units $top]] + 3) / 4)}]
}

# slot pairs of one side, nearest the centre first
proc pairs {top} {
    global columns rows
    set count [llength $columns]
    set result {}
    for {set c 0} {$c < $count / 2} {incr c} {
        if {[lindex $columns $c] ne $top} continue
        for {set r 0} {$r < $rows} {incr r} {
            set mirror [list [expr {$count - 1 - $c}] [expr {$rows - 1 - $r}]]
            set distance [expr {hypot($c - ($count - 1) / 2.0, $r - ($rows - 1) / 2.0)}]
            lappend result [list $distance [list $c $r] $mirror]
        }
    }
    return [lmap pair [lsort -real -index 0 $result] {lrange $pair 1 2}]
}

# units of one side in the order of its pairs
proc arrange {top} {
    set groups [dict create]
    foreach unit [units $top] { dict lappend groups [lindex $unit 1] $unit }
    set binary {}
    set other {}
    foreach bottom [dict keys $groups] {
        if {[string match inner_* $bottom]} { lappend binary $bottom } else { lappend other $bottom }
    }
    set binary [lsort -command [list apply {{groups a b} {
        expr {[llength [dict get $groups $a]] - [llength [dict get $groups $b]]}
    }} $groups] $binary]

    # odd units pair up, the smallest group's first
    set singles {}
    foreach bottom [concat $binary $other] {
        set members [dict get $groups $bottom]
        if {[llength $members] % 2} {
            lappend singles [lindex $members end]
            dict set groups $bottom [lrange $members 0 end-1]
        }
    }
    if {[llength $singles] % 2} { lappend singles {} }
    set mixed {}
    foreach {a b} $singles { lappend mixed [list $a $b] }

    # binary pairs spread by their place within their own group
    set spread {}
    foreach bottom $binary {
        set members [dict get $groups $bottom]
        set count [expr {[llength $members] / 2}]
        for {set i 0} {$i < $count} {incr i} {
            lappend spread [list [expr {($i + 0.5) / $count}] [expr {-$count}] [lrange $members [expr {2*$i}] [expr {2*$i+1}]]]
        }
    }
    set spread [lmap item [lsort -real -index 0 [lsort -integer -index 1 $spread]] {lindex $item 2}]

    set outer {}
    foreach bottom $other {
        foreach {a b} [dict get $groups $bottom] { lappend outer [list $a $b] }
    }
    return [concat [lrange $mixed 0 0] $spread $outer [lrange $mixed 1 end]]
}

foreach top {p n} {
    set tokens [arrange $top]
    set slots [pairs $top]
    if {[llength $tokens] > [llength $slots]} { error "$top: [llength $tokens] pairs in [llength $slots] slot pairs" }
    foreach token $tokens pair [lrange $slots 0 [expr {[llength $tokens] - 1}]] {
        foreach unit $token slot $pair {
            if {$unit ne ""} { set slot_unit($slot) $unit }
        }
    }
}

# the array in the log, top row first, each slot by its bottom-plate net
for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
    set line {}
    for {set c 0} {$c < [llength $columns]} {incr c} {
        set text .
        if {[info exists slot_unit([list $c $r])]} {
            lassign $slot_unit([list $c $r]) name bottom
            set text [string map {inner_ ""} $bottom]
        }
        append line [format %-6s $text]
    }
    puts $line
}

# ------------------------------------------------------------------ rules
# spaces and widths in um; tracks of nets not listed are 0.4 wide
set space(track)   0.8
set space(sides)   2.0
set space(column)  1.6
set space(plate)   1.4
set space(unit)    1.0
set space(spine)   0.4
set space(channel) 2.0
set space(bus)     1.5
set tapwidth       0.6
set spinewidth     0.4
set powerwidth     1.2
set strapwidth     2.0
set buswidth       2.0
set latchup        14.0
array set width {
    vdd  0.6    vss  0.6
}

# ------------------------------------------------------------------ painting

proc via1 {x y} { square via1 $x $y 0.13; square metal1 $x $y 0.16; square metal2 $x $y 0.16 }
proc via2 {x y} { square via2 $x $y 0.14; square metal2 $x $y 0.2; square metal3 $x $y 0.2 }
proc via3 {x y} { square via3 $x $y 0.16; square metal3 $x $y 0.2; square metal4 $x $y 0.21 }

# ------------------------------------------------------------------ devices
proc unit {name} {
    lassign $::device($name) kind W L nf
    switch $kind {
        nfet {
            return [list sky130_fd_pr__nfet_01v8 w [expr {double($W) / $nf}] l $L nf $nf guard 0 topc 1 botc 0]
        }
        mim {
            # Magic adds the overlap of the contact's metal4 and the bottom
            # plate to the MIM, although the top plate lies between them, so
            # the contact is narrowed to a strip under the column strap.
            set coverage [expr {100.0 * $::strapwidth / ($W - 0.4)}]
            return [list sky130_fd_pr__cap_mim_m3_1 w $W l $L ccov $coverage]
        }
    }
}

# kit device with its lower-left corner at x y; returns its bounding box
proc place {instance name x y} {
    set params [lassign [unit $name] model]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$model $instance {*}$params
    select cell $instance
    set bbox [box values]
    select clear
    return $bbox
}

# net, x, y range and side of every terminal of a placed transistor. At
# L = 0.15 um the kit puts the gate pads of a multi-finger device on both
# ends of alternate fingers, so the pads of each end are strapped on
# metal1 and the two straps joined beside the device; the sources and
# drains then leave on metal2, over the lower strap.
proc terminals {instance nets} {
    lassign $nets drain gate source
    set result {}
    set i 0
    set strips [contacts $instance ndiffc]
    foreach r $strips {
        lassign $r x1 y1 x2 y2
        lappend result [list [expr {$i % 2 ? $drain : $source}] [expr {($x1+$x2)/2}] $y1 $y2 down]
        incr i
    }
    set middle [expr {([lindex $strips 0 1] + [lindex $strips 0 3]) / 2}]
    set left [expr {[lindex $strips 0 0] - 0.55}]
    set ends {}
    foreach pad [contacts $instance polycont] {
        dict lappend ends [expr {[lindex $pad 1] > $middle ? "top" : "bottom"}] $pad
    }
    foreach end [dict keys $ends] {
        set pads [dict get $ends $end]
        set x1 [lindex $pads 0 0]
        set x2 [lindex $pads end 2]
        lassign [lindex $pads 0] - y1 - y2
        if {[dict size $ends] > 1} { set x1 [expr {$left + 0.04}] }
        rect metal1 [expr {$x1-0.04}] [expr {$y1-0.03}] [expr {$x2+0.04}] [expr {$y2+0.03}]
        set level($end) [expr {($y1 + $y2) / 2}]
        if {$end eq "top" && $gate ne $drain} { lappend result [list $gate [expr {($x1+$x2)/2}] $y1 $y2 up] }
    }
    if {[dict size $ends] > 1} {
        wire metal1 0.23 [expr {$left + 0.115}] $level(bottom) [expr {$left + 0.115}] $level(top)
    }

    # a hold's gate joins its drain strip over the strip's upper end
    if {$gate eq $drain} {
        if {[llength $strips] != 2 || [dict size $ends] != 1} { error "$instance: diode of more than one finger" }
        lassign [lindex $strips 1] x1 - x2 y2
        rect metal1 [expr {$x1 - 0.13}] [expr {$y2 - 0.1}] [expr {$x2 + 0.03}] [expr {$level(top) + 0.115}]
    }
    return $result
}

proc trackwidth {net} {
    expr {[info exists ::width($net)] ? $::width($net) : 0.4}
}

# side of the bank that a net follows, p, n or neither
proc half {net} {
    if {$net in {p n}} { return $net }
    if {[regexp {^inner_([pn])[0-9]+$} $net - which]} { return $which }
    return ""
}

# Nets of one bundle in order across it, p side first and n side last, so
# that the two sides meet only across a static net or a gap (an empty item).
proc bundle {nets} {
    set order {}
    foreach which {p {} n} {
        set members [lmap net $nets {expr {[half $net] eq $which ? $net : [continue]}}]
        lappend order {*}[lsort -dictionary [expr {$which eq "p" ? "-decreasing" : "-increasing"}] $members]
    }
    set result {}
    set last ""
    foreach net $order {
        if {$last eq "p" && [half $net] eq "n"} { lappend result {} }
        lappend result $net
        set last [half $net]
    }
    return $result
}

# tracks of one bundle from y up; returns the level of each and the top
proc stack {nets y} {
    global space
    set levels {}
    foreach net [bundle $nets] {
        if {$net eq ""} { set y [expr {$y + $space(sides)}]; continue }
        set y [expr {$y + [halfwidth $net]}]
        dict set levels $net $y
        set y [expr {$y + [halfwidth $net] + $space(track)}]
    }
    return [list $levels [expr {$y - $space(track)}]]
}

# ------------------------------------------------------------------ spine channel
# Every net runs on a metal3 spine in a channel between the two halves of
# the array, which keeps the bottom-plate tracks short, ordered as the
# tracks are, with the static nets between the two sides.
set spines $ports
foreach name [lsort -dictionary [array names device]] {
    foreach net [lindex $device($name) 5] { if {$net ni $spines} { lappend spines $net } }
}
set spines [bundle $spines]

# The kit's unit is its metal3 plate and a via3 column for the bottom
# plate, 1.86 um wider and 0.4 um taller than the MIM itself.
set first [lindex [lsort -dictionary [array names slot_unit]] 0]
set unitside [lindex $device([lindex $slot_unit($first) 0]) 1]
set unitwidth  [expr {$unitside + 1.86}]
set unitheight [expr {$unitside + 0.4}]
set pitch [expr {$unitwidth + $space(column)}]
set split [expr {[llength $columns] / 2}]

set x [expr {$split * $pitch - $space(column) + $space(channel)}]
set gapstart $x
foreach net $spines {
    if {$net eq ""} { set x [expr {$x + $space(sides)}]; continue }
    set w [expr {$net in {vdd vss} ? $powerwidth : $spinewidth}]
    set x [expr {$x + $w / 2}]
    set spine($net) [list $x $w]
    set x [expr {$x + $w / 2 + $space(spine)}]
}
set gapend [expr {$x - $space(spine) + $space(channel)}]
set spines [lsearch -all -inline -not -exact $spines {}]

# left edge of a column of units
proc column {c} {
    global pitch split gapend
    expr {$c < $split ? $c * $pitch : $gapend + ($c - $split) * $pitch}
}

# ------------------------------------------------------------------ switch row
# Each group's switch and hold sit side by side, group 3 outermost, the p
# side left of the spine channel and the n side right of it.
foreach which {p n} {
    set switches($which) {}
    foreach group [expr {$which eq "p" ? {3 2 1 0} : {0 1 2 3}}] {
        set pair [list MS[string toupper $which]$group MH[string toupper $which]$group]
        if {$which eq "n"} { set pair [lreverse $pair] }
        lappend switches($which) {*}$pair
    }
}
set switches(all) [concat $switches(p) $switches(n)]

# tracks below the row for sources and drains, above it for gates
set lower {}
set upper {}
foreach name $switches(all) {
    lassign [lindex $device($name) 5] drain gate source
    foreach net [list $source $drain] { if {$net ni $lower} { lappend lower $net } }
    if {$gate ne $drain && $gate ni $upper} { lappend upper $gate }
}

set tap 0.7
lassign [stack $lower [expr {$tap + 0.8}]] levels y
dict set tracks down $levels
set y [expr {$y + 0.5}]

set ceiling $y
foreach which {p n} {
    set x 0.0
    foreach name $switches($which) {
        if {$x > 0} { set x [expr {$x + $space(unit)}] }
        lassign [place ${name}_1 $name $x $y] x1 y1 x2 y2
        set placed($name) 1
        set x $x2
        set ceiling [expr {max($ceiling, $y2)}]
    }
    set shift [expr {$which eq "p" ? $gapstart - $space(channel) - $x : $gapend + $space(channel)}]
    foreach name $switches($which) {
        select cell ${name}_1
        move e [um $shift]
        select clear
    }
    set extent($which) [list $shift [expr {$shift + $x}]]
}
set rowstart [lindex $extent(p) 0]
set rowend [lindex $extent(n) 1]

lassign [stack $upper [expr {$ceiling + 0.25}]] levels y
dict set tracks up $levels
set y [expr {$y + $space(track)}]

# A second tap above the gate tracks keeps the tall switch fingers within
# the latch-up distance (LU.2) of a substrate tap.
set taps [list $tap]
if {$ceiling - $tap > $latchup} {
    lappend taps [expr {$y + 0.4}]
    set y [expr {$y + 0.8}]
}
set rowtop [expr {$y + 0.3}]

# ------------------------------------------------------------------ array
# a channel below each row holds one track for each bottom-plate net of the row
set y [expr {$rowtop + $space(bus) + $buswidth}]
set nbus [expr {$y - $buswidth / 2}]
for {set r 0} {$r < $rows} {incr r} {
    set nets {}
    for {set c 0} {$c < [llength $columns]} {incr c} {
        if {[info exists slot_unit([list $c $r])]} {
            set bottom [lindex $slot_unit([list $c $r]) 1]
            if {$bottom ni $nets} { lappend nets $bottom }
        }
    }
    lassign [stack $nets [expr {$y + $space(plate) + 0.3}]] levels y
    dict set channel $r $levels
    set y [expr {$y + 0.3}]
    set rowbase($r) $y
    set y [expr {$y + $unitheight}]
}
set pbus [expr {$y + $space(bus) + $buswidth / 2}]

foreach slot [lsort -dictionary [array names slot_unit]] {
    lassign $slot c r
    lassign $slot_unit($slot) name bottom
    set instance ${name}_[incr placed($name)]
    place $instance $name [column $c] $rowbase($r)
    lappend drawn [list $instance $name $slot]
}

writeall force

# ------------------------------------------------------------------ switch wiring
set pins {}
foreach name $switches(all) {
    lappend pins {*}[terminals ${name}_1 [lindex $device($name) 5]]
}

# Vias on the strips of a tall device are staggered, since adjacent strips
# of a single finger are only 0.44 um apart.
set i 0
foreach pin $pins {
    lassign $pin net x y1 y2 side
    set y [dict get $tracks $side $net]
    if {$side eq "down"} {
        set middle [expr {($y1 + $y2) / 2}]
        if {$y2 - $y1 > 1.0} { set middle [expr {$middle + ([incr i] % 2 ? -0.25 : 0.25)}] }
        via1 $x $middle
        wire metal2 0.2 $x $y $x $middle
    } else {
        wire metal1 0.23 $x $y $x [expr {($y1 + $y2) / 2}]
    }
    via1 $x $y
    lappend span($side,$net) $x
}

# Tracks run from their farthest pin to the spine: sources and drains on
# metal1 under the row, gates on metal2 above it, plates on metal2.
set wires {}
foreach {side layer} {down metal1 up metal2} {
    dict for {net y} [dict get $tracks $side] {
        lappend wires [list $net [trackwidth $net] $span($side,$net) $y $layer]
    }
}

# substrate taps along the row
foreach tap $taps {
    rect psd [expr {$rowstart - 0.3}] [expr {$tap - 0.4}] $rowend [expr {$tap + 0.4}]
    rect psc [expr {$rowstart - 0.1}] [expr {$tap - 0.2}] [expr {$rowend - 0.2}] [expr {$tap + 0.2}]
    rect locali [expr {$rowstart - 0.2}] [expr {$tap - 0.3}] [expr {$rowend - 0.1}] [expr {$tap + 0.3}]
    for {set x [expr {$rowstart + 0.1}]} {$x < $rowend - 0.3} {set x [expr {$x + 0.5}]} { square mcon $x $tap 0.085 }
    lappend wires [list vss $tapwidth [list $rowstart $rowend] $tap metal1]
}

# ------------------------------------------------------------------ array wiring
# bottom plates by a metal3 stub down to their channel track
foreach unit $drawn {
    lassign $unit instance name slot
    lassign $slot c r
    lassign [lindex $device($name) 5] top bottom
    set x [expr {[column $c] + 1.2}]
    set y [dict get $channel $r $bottom]
    wire metal3 0.6 $x $y $x [expr {$rowbase($r) + 0.5}]
    via2 $x $y
    lappend stubs($r,$bottom) $x
}
dict for {r nets} $channel {
    dict for {net y} $nets {
        lappend wires [list $net [trackwidth $net] $stubs($r,$net) $y metal2]
    }
}

foreach wire $wires {
    lassign $wire net w xs y layer
    set x [lindex $spine($net) 0]
    if {$layer eq "metal1"} { via1 $x $y }
    via2 $x $y
    lappend reach($net) $y
    set xs [lsort -real [concat $xs $x]]
    wire $layer $w [expr {[lindex $xs 0] - 0.2}] $y [expr {[lindex $xs end] + 0.2}] $y
}

# top plates by a metal4 strap along each column to the bus of its side
lassign [lindex [contacts [lindex $drawn 0 0] mimcapcontact] 0] x1 - x2
set strap [expr {($x1 + $x2) / 2 - [column [lindex $drawn 0 2 0]]}]
for {set c 0} {$c < [llength $columns]} {incr c} {
    set x [expr {[column $c] + $strap}]
    if {[lindex $columns $c] eq "p"} {
        wire metal4 $strapwidth $x [expr {$rowbase(0) + 1.0}] $x $pbus
    } else {
        wire metal4 $strapwidth $x $nbus $x [expr {$rowbase([expr {$rows - 1}]) + $unitheight - 1.0}]
    }
}

# buses of the two sides across the spine channel
foreach {net y} [list n $nbus p $pbus] {
    set x [lindex $spine($net) 0]
    set ends [list [expr {[column 0] + $strap}] [expr {[column [expr {[llength $columns] - 1}]] + $strap}]]
    wire metal4 $buswidth [lindex $ends 0] $y [lindex $ends 1] $y
    via3 $x $y
    lappend reach($net) $y
}

# ------------------------------------------------------------------ ports
foreach net $spines {
    lassign $spine($net) x w
    if {[info exists reach($net)]} {
        set ys [lsort -real $reach($net)]
    } else {
        set ys [list $rowtop]
    }
    set low [lindex $ys 0]
    set high [expr {max([lindex $ys end], $low + 1.0)}]
    wire metal3 $w $x $low $x $high
    if {$net in $ports} {
        label $net c metal3
        port make
    }
}

# ------------------------------------------------------------------ checks
foreach name [array names device] {
    set expected [lindex $device($name) 4]
    set count [expr {[info exists placed($name)] ? $placed($name) : 0}]
    if {$count != $expected} { error "$name: $count units drawn, $expected in the table" }
}

writeall force
gds write $cell.gds
quit -noprompt
