# ------------------------------------------------------------------
# junco_ota.tcl  Magic layout of the JUNCO transconductor
# ------------------------------------------------------------------
drc off
snap internal
set cell junco_ota
load $cell
units microns

source [file join [file dirname [info script]] paint.tcl]

# ------------------------------------------------------------------ sizes
# MOS nets are drain, gate, source; resistor nets are top (or left) end
# first; MIM nets are top plate first. A snake's nf is its segment count.
# M3 keeps the 2.25 um fingers of its replica copy MTAIL, because a wider
# finger carries more current at the same vtail and moves N.
#          kind    W      L      nf   units  nets
set table {
    M1     nfet    180    1.5    12   12     {outn inp sa}
    M2     nfet    180    1.5    12   12     {outp inn sb}
    M3     nfet    36     0.5    16   2      {mid vtail vss}
    C5     mim     10     10     1    1      {vtail vss}
    R1A    res     2.85   3.12   1    1      {r1m sa}
    R1B    res     2.85   3.12   1    1      {r1m mid}
    R2A    res     2.85   3.12   1    1      {r2m mid}
    R2B    res     2.85   3.12   1    1      {r2m sb}
    M5     pfet    40     0.15   4    4      {sb sa xa}
    M6     pfet    40     0.15   4    4      {sa sb xa}
    M7     pfet    8      1      2    1      {xa vaux xs}
    M8     pfet    4      0.15   1    1      {xs auxoff vdd}
    M9     pfet    1      0.15   1    1      {auxoff auxen vdd}
    M10    nfet    0.42   0.15   1    1      {auxoff auxen vss}
    M11    pfet    120    1.5    12   12     {outp cmg vdd}
    M12    pfet    120    1.5    12   12     {outn cmg vdd}
    R3     snake   0.35   200    6    1      {sns outp}
    R4     snake   0.35   200    6    1      {sns outn}
    R5     snake   0.35   200    6    1      {snsd1 sns}
    R6     snake   0.35   200    6    1      {snsb snsd1}
    R8     snake   0.35   200    6    1      {ref vcm}
    R9     snake   0.35   200    6    1      {ref vcm}
    R10    snake   0.35   200    6    1      {refd1 ref}
    R11    snake   0.35   200    6    1      {refb refd1}
    C1     mim     8      8      1    1      {outp sns}
    C2     mim     8      8      1    1      {outn sns}
    M13    nfet    24     1      4    2      {cmd sns cmt}
    M14    nfet    24     1      4    2      {cmo ref cmt}
    M15    pfet    16     1      2    2      {cmd cmd vdd}
    M16    pfet    16     1      2    2      {cmo cmd vdd}
    M17    nfet    4      2      1    1      {cmt vbn vss}
    C3     mim     27     27     1    1      {outp cmg}
    C4     mim     27     27     1    1      {outn cmg}
    M18    pfet    1      0.15   1    1      {cmg en vdd}
    M19    pfet    1      0.15   1    1      {outp en vcm}
    M20    pfet    1      0.15   1    1      {outn en vcm}
    M21    nfet    2      0.15   1    1      {snsb en vss}
    M22    nfet    2      0.15   1    1      {refb en vss}
}
set ports {inp inn outp outn vcm cmo cmg vtail vaux vbn en auxen vdd vss}

foreach {name kind W L nf units nets} $table {
    set device($name) [list $kind $W $L $nf $units $nets]
}

# ------------------------------------------------------------------ floorplan
proc centroid {a b n} {
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        if {$i % 2} { lappend result $b $a } else { lappend result $a $b }
    }
    return $result
}
proc units {name} { lindex $::device($name) 4 }
proc alternate {first second} {
    set result {}
    foreach a $first b $second { lappend result $a $b }
    return $result
}

# rows from the bottom up: name, well net (none on the substrate), units
# from the left; D:X is a dummy on the row's rail, one finger of X's width
# for a transistor and a copy of X for a resistor
set floor [list \
    dividers {} [concat D:R3 [alternate {R3 R4 R5 R6} {R8 R9 R10 R11}] D:R3] \
    cmfb     {} [concat M17 [centroid M13 M14 [units M13]] M21 M22 M10] \
    tail     {} [list M3 D:R1A R1A R2A R2B R1B D:R1A M3] \
    pairb    {} [concat D:M1 [centroid M2 M1 [expr {[units M1] / 2}]] D:M1] \
    paira    {} [concat D:M1 [centroid M1 M2 [expr {[units M1] / 2}]] D:M1] \
    aux      xa [centroid M5 M6 [units M5]] \
    misc     vdd [concat [centroid M15 M16 [units M15]] M18 M19 M20 M7 M8 M9] \
    loadb    vdd [concat D:M11 [centroid M12 M11 [expr {[units M11] / 2}]] D:M11] \
    loada    vdd [concat D:M11 [centroid M11 M12 [expr {[units M11] / 2}]] D:M11] \
]
set caps {C3 C4 C1 C2 C5}

# ------------------------------------------------------------------ rules
# spaces and widths in um; tracks of nets not listed are 0.3 wide
set space(track)   0.17
set space(unit)    0.4
set space(res)     1.0
set space(band)    0.6
set space(well)    1.5
set space(spine)   0.4
set tapwidth       0.6
set spinewidth     0.4
set powerwidth     1.2
set latchup        14.0
array set width {
    sa   0.5    sb   0.5    mid  0.5
    vdd  0.6    vss  0.6    xa   0.5
}

# ------------------------------------------------------------------ painting

# via1 on a vertical metal1 and a horizontal metal2
proc via1 {x y} {
    square via1 $x $y 0.13
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}
proc via2 {x y} { square via2 $x $y 0.14; square metal2 $x $y 0.2; square metal3 $x $y 0.2 }
proc via3 {x y} { square via3 $x $y 0.16; square metal3 $x $y 0.2; square metal4 $x $y 0.21 }
proc mcon {x y} { square mcon $x $y 0.085; square locali $x $y 0.145; square metal1 $x $y 0.145 }

# ------------------------------------------------------------------ devices
proc unit {name {dummy 0}} {
    lassign $::device($name) kind W L nf units
    switch $kind {
        nfet - pfet {
            set fingers [expr {$nf >= $units ? $nf / $units : 1}]
            if {$fingers * $units != max($nf, $units)} { error "$name: $nf fingers in $units units" }
            set w [expr {double($W) / ($fingers * $units)}]
            if {$dummy} { set fingers 1 }
            return [list sky130_fd_pr__${kind}_01v8 w $w l $L nf $fingers guard 0 topc 1 botc 0]
        }
        res {
            return [list sky130_fd_pr__res_high_po_[string map {. p} $W] l $L guard 0]
        }
        snake {
            # Magic extracts a snake nx*l - (4.29 - 0.13*nx) long, so each
            # segment is stretched to make the extracted length the schematic's
            set segment [expr {round(($L + 4.29 - 0.13 * $nf) / $nf * 100) / 100.0}]
            return [list sky130_fd_pr__res_high_po_[string map {. p} $W] l $segment nx $nf snake 1 guard 0]
        }
        mim {
            return [list sky130_fd_pr__cap_mim_m3_1 w $W l $L]
        }
    }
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
# are strapped on metal1 and snake ends get mcon
proc terminals {instance kind nets} {
    set result {}
    switch $kind {
        nfet - pfet {
            lassign $nets drain gate source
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
        }
        res - snake {
            set ends [lsort -real -decreasing -index 1 [contacts $instance xpolycontact]]
            if {[lindex $ends 0 1] == [lindex $ends 1 1]} {
                set ends [lsort -real -index 0 $ends]
                set sides {down down}
            } else {
                set sides {up down}
            }
            foreach r $ends net $nets side $sides {
                lassign $r x1 y1 x2 y2
                set x [expr {($x1+$x2)/2}]
                if {$kind eq "snake"} { mcon $x [expr {($y1+$y2)/2}] }
                lappend result [list $net $x $y1 $y2 $side]
            }
        }
    }
    return $result
}

# sides that a unit's nets take, before the device is drawn
proc sides {name nets} {
    lassign $::device($name) kind W L nf
    switch $kind {
        nfet - pfet { lassign $nets d g s; return [list $s down $d down $g up] }
        res         { return [list [lindex $nets 0] up [lindex $nets 1] down] }
        snake       {
            if {$nf % 2} { return [list [lindex $nets 0] up [lindex $nets 1] down] }
            return [list [lindex $nets 0] down [lindex $nets 1] down]
        }
    }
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
            set nets [lrepeat [expr {$kind in {nfet pfet} ? 3 : 2}] $rail]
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
    set narrowest 100.0
    foreach member $members {
        lassign $member instance name kind nets
        foreach {net side} [sides $name $nets] {
            if {$side eq "up"} { set list upper } else { set list lower }
            if {$net ni [set $list]} { lappend $list $net }
        }
        if {$kind in {nfet pfet}} {
            lassign $device($name) - W - nf units
            set narrowest [expr {min($narrowest, $W / max($nf, $units))}]
        } else {
            set narrowest 0.0
        }
    }
    set stack 0.0
    foreach net $lower { set stack [expr {$stack + 2 * [halfwidth $net] + $space(track)}] }
    set inside [expr {$narrowest - 0.6 > $stack}]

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
    if {!$inside} {
        foreach net $lower {
            set y [expr {$y + [halfwidth $net]}]
            dict set tracks down $net $y
            set y [expr {$y + [halfwidth $net] + $space(track)}]
        }
        set y [expr {$y + 0.5}]
    }

    set x 0.0
    set ceiling $y
    set diffusion $y
    set last ""
    foreach member $members {
        lassign $member instance name kind nets
        if {$last ne ""} {
            set x [expr {$x + ($kind in {nfet pfet} && $last in {nfet pfet} ? $space(unit) : $space(res))}]
        }
        lassign [place $instance $name $x $y [string match DUMMY_* $instance]] x1 y1 x2 y2
        set x $x2
        set ceiling [expr {max($ceiling, $y2)}]
        if {$kind in {nfet pfet}} { set diffusion [expr {max($diffusion, $y2)}] }
        set last $kind
    }
    set right [expr {max($right, $x)}]

    set y [expr {$ceiling + 0.25}]
    foreach net $upper {
        set y [expr {$y + [halfwidth $net]}]
        dict set tracks up $net $y
        set y [expr {$y + [halfwidth $net] + $space(track)}]
    }

    # A row whose diffusion reaches past the latch-up distance (LU.2, LU.3)
    # from its tap gets a second tap above its gate tracks, unless the row
    # above is in the same well and its tap covers the rest.
    set taps [list $tap]
    set shared [expr {$index + 3 < [llength $floor] && [lindex $floor $index+4] eq $well}]
    if {$diffusion - $tap > $latchup && !$shared} {
        lappend taps [expr {$y + 0.4}]
        set y [expr {$y + 0.8}]
    }
    set top [expr {$y + 0.3}]
    lappend rows [list $row $well $rail $members $tracks $inside $bottom $taps $top $x]
    set previous $well
}

writeall force

# ------------------------------------------------------------------ row wiring

foreach row $rows {
    lassign $row name well rail members tracks inside bottom taps top xend
    set pins {}
    foreach member $members {
        lassign $member instance device_name kind nets
        lappend pins {*}[terminals $instance $kind $nets]
    }

    # tracks across the source and drain strips
    if {$inside} {
        set low -1e9
        set high 1e9
        foreach pin $pins {
            lassign $pin net x y1 y2 side
            if {$side eq "down"} { set low [expr {max($low, $y1)}]; set high [expr {min($high, $y2)}] }
        }
        set y [expr {$low + 0.15}]
        foreach pin $pins {
            lassign $pin net x y1 y2 side
            if {$side eq "down" && ![dict exists $tracks down $net]} {
                set y [expr {$y + [halfwidth $net]}]
                dict set tracks down $net $y
                set y [expr {$y + [halfwidth $net] + $space(track)}]
            }
        }
        if {$y > $high} { error "$name: tracks do not fit inside the strips" }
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
# nets that leave their row get a metal3 spine in the channel
set spines $ports
foreach net [lsort [array names rowsof]] {
    if {$net ni $spines && [llength $rowsof($net)] > 1} { lappend spines $net }
}
foreach name $caps {
    foreach net [lindex $device($name) 5] { if {$net ni $spines} { lappend spines $net } }
}
set x [expr {$right + 2.0}]
foreach net $spines {
    set w [expr {$net in {vdd vss} ? $powerwidth : $spinewidth}]
    set x [expr {$x + $w / 2}]
    set spine($net) [list $x $w]
    set x [expr {$x + $w / 2 + $space(spine)}]
}
set channel $x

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

# ------------------------------------------------------------------ caps
set y 0.0
foreach name $caps {
    lassign [place ${name}_1 $name [expr {$channel + 3.0}] $y] x1 y1 x2 y2
    set y [expr {$y2 + 2.4}]
}
writeall force
unset use

# top plate straight to its spine, bottom plate over the top of the cap
foreach name $caps {
    lassign [lindex $device($name) 5] plate bottom
    lassign [lindex [contacts ${name}_1 mimcapcontact] 0] x1 y1 x2 y2
    set x [lindex $spine($plate) 0]
    set y [expr {($y1 + $y2) / 2}]
    wire metal4 0.6 $x $y [expr {$x1 + 1.0}] $y
    via3 $x $y
    lappend reach($plate) $y

    set ceiling [::tcl::mathfunc::max {*}[lmap r [contacts ${name}_1 metal3] {lindex $r 3}]]
    lassign [lindex [contacts ${name}_1 via3] 0] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {$ceiling + 0.8}]
    wire metal4 0.48 $x [expr {$y2 - 0.2}] $x $y
    set x2 [lindex $spine($bottom) 0]
    wire metal4 0.6 $x2 $y $x $y
    via3 $x2 $y
    lappend reach($bottom) $y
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
    set drawn [expr {[info exists placed($name)] ? $placed($name) : ($name in $caps)}]
    if {$drawn != $expected} { error "$name: $drawn units drawn, $expected in the table" }
}

writeall force
gds write $cell.gds
quit -noprompt
