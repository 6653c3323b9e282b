# ------------------------------------------------------------------
# junco_bias.tcl  Magic layout of the JUNCO bias mirror
# ------------------------------------------------------------------
drc off
snap internal
set cell junco_bias
load $cell
units microns

source [file join [file dirname [info script]] paint.tcl]

# ------------------------------------------------------------------ sizes
# nets are drain, gate, source; every pfet sits in the vdd well and
# every nfet on the substrate. MSWS is drawn as two one-finger units,
# because the kit's generator alternates the gate contacts of a short
# device with more than one finger between its top and bottom.
#          kind    W      L      nf   units  nets
set table {
    MINVP  pfet    1      0.15   1    1      {enb en vdd}
    MINVN  nfet    0.5    0.15   1    1      {enb en vss}
    MDN    nfet    4      2      1    1      {ibias vbn nsource}
    MSWS   nfet    20     0.15   2    2      {nsource en vss}
    MSGN   nfet    0.5    1      1    1      {ibias en vbn}
    MSGP   pfet    0.5    1      1    1      {vbn enb ibias}
    MDP    pfet    8      2      1    1      {vbp vbp vdd}
    MCN    nfet    4      2      1    1      {vbp vbn vss}
    MPUI   pfet    0.5    0.5    1    1      {ibias en vdd}
    MPUP   pfet    0.5    0.5    1    1      {vbp en vdd}
    MPDN   nfet    0.5    0.5    1    1      {vbn enb vss}
    MPDS   nfet    0.5    0.5    1    1      {nsource enb vss}
}
set ports {ibias en vbn vbp vdd vss}

foreach {name kind W L nf units nets} $table {
    set device($name) [list $kind $W $L $nf $units $nets]
}

# ------------------------------------------------------------------ floorplan
# rows from the bottom up: name, well net (none on the substrate), units
# from the left; D:X is a one-finger dummy of X's width on the row's rail.
# The mirror units MDN, MCN and MDP start both rows, so that they share
# one orientation and sit one above the other.
set floor {
    nmos {}  {D:MDN MDN MCN D:MDN MSGN MPDN MPDS MINVN MSWS MSWS}
    pmos vdd {D:MDP MDP D:MDP MSGP MPUI MPUP MINVP}
}

# ------------------------------------------------------------------ rules
# spaces and widths in um; tracks of nets not listed are 0.3 wide
set space(track)   0.17
set space(unit)    0.4
set space(band)    0.6
set space(well)    1.5
set space(spine)   0.4
set tapwidth       0.6
set spinewidth     0.4
set powerwidth     1.2
set latchup        14.0
array set width {
    vdd  0.6    vss  0.6
}

# ------------------------------------------------------------------ painting

# via1 on a vertical metal1 and a horizontal metal2
proc via1 {x y} {
    square via1 $x $y 0.13
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}
proc via2 {x y} { square via2 $x $y 0.14; square metal2 $x $y 0.2; square metal3 $x $y 0.2 }

# ------------------------------------------------------------------ devices
proc unit {name {dummy 0}} {
    lassign $::device($name) kind W L nf units
    set fingers [expr {$nf >= $units ? $nf / $units : 1}]
    if {$fingers * $units != max($nf, $units)} { error "$name: $nf fingers in $units units" }
    set w [expr {double($W) / ($fingers * $units)}]
    if {$dummy} { set fingers 1 }
    return [list sky130_fd_pr__${kind}_01v8 w $w l $L nf $fingers guard 0 topc 1 botc 0]
}

# kit device with its lower-left corner at x y; returns its bounding box
proc place {instance name x y {dummy 0}} {
    set params [lassign [unit $name $dummy] model]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$model $instance {*}$params
    select cell $instance
    set bbox [box values]
    select clear
    return $bbox
}

# ------------------------------------------------------------------ terminals
# net, x, y range and side of every terminal of a placed unit; gate pads
# are strapped on metal1
proc terminals {instance kind nets} {
    lassign $nets drain gate source
    set result {}
    set i 0
    foreach r [contacts $instance [string index $kind 0]diffc] {
        lassign $r x1 y1 x2 y2
        lappend result [list [expr {$i % 2 ? $drain : $source}] [expr {($x1+$x2)/2}] $y1 $y2 down]
        incr i
    }
    set pads [contacts $instance polycont]
    set x1 [lindex $pads 0 0]
    set x2 [lindex $pads end 2]
    lassign [lindex $pads 0] - y1 - y2
    rect metal1 [expr {$x1-0.04}] [expr {$y1-0.03}] [expr {$x2+0.04}] [expr {$y2+0.03}]
    lappend result [list $gate [expr {($x1+$x2)/2}] $y1 $y2 up]
    return $result
}

# sides that a unit's nets take, before the device is drawn
proc sides {nets} {
    lassign $nets drain gate source
    return [list $source down $drain down $gate up]
}

proc trackwidth {net} {
    expr {[info exists ::width($net)] ? $::width($net) : 0.3}
}

# ------------------------------------------------------------------ placement
set top 0.0
set previous none
set right 0.0
set index -3
foreach {row well names} $floor {
    incr index 3
    set rail [expr {$well eq "" ? "vss" : $well}]
    set members {}
    set count 0
    foreach token $names {
        if {[string match D:* $token]} {
            set name [string range $token 2 end]
            set kind [lindex $device($name) 0]
            set nets [lrepeat 3 $rail]
            set instance DUMMY_${row}_$count
        } else {
            set name $token
            lassign $device($name) kind - - - - nets
            set instance ${name}_[incr placed($name)]
        }
        lappend members [list $instance $name $kind $nets]
        incr count
    }

    # nets of each side in order of appearance
    set lower {}
    set upper {}
    foreach member $members {
        lassign $member instance name kind nets
        foreach {net side} [sides $nets] {
            if {$side eq "up"} { set list upper } else { set list lower }
            if {$net ni [set $list]} { lappend $list $net }
        }
    }

    # rows of one well abut so that their wells merge
    if {$previous eq "none" || ($well ne "" && $previous eq $well)} {
        set bottom $top
    } elseif {$previous eq $well} {
        set bottom [expr {$top + $space(band)}]
    } else {
        set bottom [expr {$top + $space(well)}]
    }
    set tap [expr {$bottom + 0.7}]
    set y [expr {$tap + 0.4 + 0.4}]
    set tracks {}
    foreach net $lower {
        set y [expr {$y + [halfwidth $net]}]
        dict set tracks down $net $y
        set y [expr {$y + [halfwidth $net] + $space(track)}]
    }
    set y [expr {$y + 0.5}]

    set x 0.0
    set ceiling $y
    foreach member $members {
        lassign $member instance name kind nets
        if {$x > 0.0} { set x [expr {$x + $space(unit)}] }
        lassign [place $instance $name $x $y [string match DUMMY_* $instance]] x1 y1 x2 y2
        set x $x2
        set ceiling [expr {max($ceiling, $y2)}]
    }
    set right [expr {max($right, $x)}]

    set y [expr {$ceiling + 0.25}]
    foreach net $upper {
        set y [expr {$y + [halfwidth $net]}]
        dict set tracks up $net $y
        set y [expr {$y + [halfwidth $net] + $space(track)}]
    }

    # A row whose diffusion reaches past the latch-up distance (LU.2, LU.3)
    # from its tap gets a second tap above its gate tracks.
    set taps [list $tap]
    if {$ceiling - $tap > $latchup} {
        lappend taps [expr {$y + 0.4}]
        set y [expr {$y + 0.8}]
    }
    set top [expr {$y + 0.3}]
    lappend rows [list $row $well $rail $members $tracks $bottom $taps $top $x]
    set previous $well
}

writeall force

# ------------------------------------------------------------------ row wiring
foreach row $rows {
    lassign $row name well rail members tracks bottom taps top xend
    set pins {}
    foreach member $members {
        lassign $member instance device_name kind nets
        lappend pins {*}[terminals $instance $kind $nets]
    }

    foreach pin $pins {
        lassign $pin net x y1 y2 side
        set y [dict get $tracks $side $net]
        if {$y < $y1 + 0.16 || $y > $y2 - 0.16} {
            wire metal1 0.23 $x $y $x [expr {($y1 + $y2) / 2}]
        }
        via1 $x $y
        lappend span($name,$side,$net) $x
    }
    foreach side {down up} {
        if {![dict exists $tracks $side]} continue
        dict for {net y} [dict get $tracks $side] {
            set xs [lsort -real $span($name,$side,$net)]
            dict set wires $name,$side,$net \
                [list $net [trackwidth $net] [expr {[lindex $xs 0] - 0.2}] $y [expr {[lindex $xs end] + 0.2}] $y]
            lappend rowsof($net) $name,$side
        }
    }

    # substrate or well taps along the band
    if {$well ne ""} { rect nwell -0.8 $bottom [expr {$xend + 0.5}] $top }
    set i 0
    foreach tap $taps {
        if {$well eq ""} {
            rect psd -0.3 [expr {$tap - 0.4}] $xend [expr {$tap + 0.4}]
            rect psc -0.1 [expr {$tap - 0.2}] [expr {$xend - 0.2}] [expr {$tap + 0.2}]
        } else {
            rect nsd -0.3 [expr {$tap - 0.4}] $xend [expr {$tap + 0.4}]
            rect nsc -0.1 [expr {$tap - 0.2}] [expr {$xend - 0.2}] [expr {$tap + 0.2}]
        }
        rect locali -0.2 [expr {$tap - 0.3}] [expr {$xend - 0.1}] [expr {$tap + 0.3}]
        for {set x 0.1} {$x < $xend - 0.3} {set x [expr {$x + 0.5}]} { square mcon $x $tap 0.085 }
        dict set wires $name,tap[incr i],$rail [list $rail $tapwidth -0.2 $tap $xend $tap metal1]
        lappend rowsof($rail) $name,tap$i
    }
}

# ------------------------------------------------------------------ channel
# ports and nets that leave their row get a metal3 spine in the channel
set spines $ports
foreach net [lsort [array names rowsof]] {
    if {$net ni $spines && [llength $rowsof($net)] > 1} { lappend spines $net }
}
set x [expr {$right + 2.0}]
foreach net $spines {
    set w [expr {$net in {vdd vss} ? $powerwidth : $spinewidth}]
    set x [expr {$x + $w / 2}]
    set spine($net) [list $x $w]
    set x [expr {$x + $w / 2 + $space(spine)}]
}

dict for {key wire} $wires {
    lassign $wire net w x1 y x2 - layer
    if {$layer eq ""} { set layer metal2 }
    if {[info exists spine($net)]} {
        set x [lindex $spine($net) 0]
        set x2 [expr {$x + 0.2}]
        if {$layer eq "metal1"} { via1 $x $y }
        via2 $x $y
        lappend reach($net) $y
    }
    wire $layer $w $x1 $y $x2 $y
}

# ------------------------------------------------------------------ spines and ports
foreach net $spines {
    lassign $spine($net) x w
    set ys [lsort -real $reach($net)]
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
    set drawn [expr {[info exists placed($name)] ? $placed($name) : 0}]
    if {$drawn != $expected} { error "$name: $drawn units drawn, $expected in the table" }
}

writeall force
gds write $cell.gds
quit -noprompt
