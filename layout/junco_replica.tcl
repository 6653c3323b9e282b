# ------------------------------------------------------------------
# junco_replica.tcl  Magic layout of the JUNCO replica loop
# ------------------------------------------------------------------
drc off
snap internal
set cell junco_replica
load $cell
units microns

source [file join [file dirname [info script]] paint.tcl]

# ------------------------------------------------------------------ sizes
# MOS nets are drain, gate, source; resistor nets are top (or left) end
# first; MIM nets are top plate first. A snake's nf is its segment count.
# MR1, MR2, MTAIL, MAUXP and the resistor units keep the finger widths,
# lengths and orientation of their originals in junco_ota, because the
# kit shifts a corner's threshold by the width of each finger.
# MAUXS is two one-finger units, because the generator puts the gate
# contacts of a multi-finger device shorter than 0.26 um alternately at
# the top and the bottom, and every gate is strapped at the top.
#          kind    W      L      nf   units  nets
set table {
    MR1    nfet    360    1.5    24   24     {outn refp source}
    MR2    nfet    360    1.5    24   24     {outp refn source}
    MTAIL  nfet    72     0.5    32   4      {tailsrc tail vss}
    RSRC0A res     2.85   3.12   1    1      {srcm0 source}
    RSRC0B res     2.85   3.12   1    1      {srcm0 tailsrc}
    RSRC1A res     2.85   3.12   1    1      {srcm1 source}
    RSRC1B res     2.85   3.12   1    1      {srcm1 tailsrc}
    RSRC2A res     2.85   3.12   1    1      {srcm2 source}
    RSRC2B res     2.85   3.12   1    1      {srcm2 tailsrc}
    RSRC3A res     2.85   3.12   1    1      {srcm3 source}
    RSRC3B res     2.85   3.12   1    1      {srcm3 tailsrc}
    MAUXS  pfet    8      0.15   2    2      {auxs enb vdd}
    MAUXI  pfet    16     1      4    1      {auxx vaux auxs}
    MAUXP  pfet    160    0.15   16   16     {source source auxx}
    MLOAD  pfet    265    1      53   1      {feed rcmg vdd}
    MFF    pfet    88     1      22   1      {feed vaux vdd}
    MSINK  nfet    4      2      1    1      {feed vbn vss}
    CCMP   mim     100    100    1    1      {feed vss}
    CCMN   mim     100    100    1    1      {feed vss}
    RSP    snake   0.69   100    4    1      {outp sense}
    RSN    snake   0.69   100    4    1      {outn sense}
    MCMD   pfet    10     1      2    1      {cmdrain rcmo vdd}
    MCMF   nfet    4      0.5    1    1      {vdd cmdrain rcmo}
    MCMS   nfet    4      2      1    1      {rcmo vbn vss}
    MCM1   nfet    8      2      1    1      {cmdrain vcm cmtail}
    MCM2   nfet    8      2      1    1      {vdd sense cmtail}
    CCMD   mim     22     22     1    1      {cmdrain vss}
    MCMT   nfet    2.25   0.5    1    1      {cmtaild tail vss}
    RCMT   res     0.69   16.8   1    1      {cmtaild cmtail}
    MREFP  pfet    8      2      1    1      {ecasc vbp vdd}
    RCASC  snake   0.69   44     2    1      {ecasc cmpp}
    RXP    res     5.73   34.10  1    1      {cmpp refp}
    RREFP  res     5.73   40     1    1      {refp vcm}
    RREFN  res     5.73   40     1    1      {vcm refn}
    RXN    res     5.73   34.10  1    1      {refn cmpn}
    MREFN  nfet    4      2      1    1      {cmpn vbn vss}
    MEA1   nfet    100    8      8    4      {edrt outp etaila}
    MEA2   nfet    100    8      8    4      {edrm outn etaila}
    MEB1   nfet    100    8      8    4      {edrm cmpp etailb}
    MEB2   nfet    100    8      8    4      {edrt cmpn etailb}
    META   nfet    48     16     6    2      {etaila vbn etsa}
    METAS  nfet    48     16     6    2      {etsa vbn vss}
    METB   nfet    48     16     6    2      {etailb vbn etsb}
    METBS  nfet    48     16     6    2      {etsb vbn vss}
    MECT   nfet    40     0.5    8    2      {tailo ecasc edrt}
    MECM   nfet    40     0.5    8    2      {emirror ecasc edrm}
    MEMD   pfet    48     8      6    2      {emirror egate emsd}
    MEMO   pfet    48     8      6    2      {tailo egate emso}
    REDD   snake   5.73   180    4    1      {vdd emsd}
    REDO   snake   5.73   180    4    1      {vdd emso}
    MEMF   nfet    40     0.5    8    1      {vdd efollow egate}
    MEMS   nfet    16     2      4    1      {egate vbn vss}
    REM    res     0.69   25     1    1      {emirror emr}
    CEM    mim     20     20     1    1      {emr vss}
    MKS    pfet    1      0.15   1    1      {kickd enb vdd}
    MKICK  nfet    4      1      1    1      {kickd sense tailo}
    MAUXD  pfet    16     1      4    1      {auxd vaux vdd}
    MAUXF  nfet    16     1      4    1      {vdd auxf vaux}
    MAUXB  nfet    4      2      1    1      {vaux vbn vss}
    CAUXD  mim     22     22     1    1      {auxr vdd}
    RAUXD  res     0.69   4      1    1      {auxr auxd}
    MAUXC  nfet    90     1.5    6    1      {auxd vcm auxcs}
    MAUXT  nfet    6.69   0.5    3    1      {auxc tail vss}
    RAUXA  res     2.85   7.52   1    1      {auxcs auxcmid}
    RAUXB  res     2.85   7.52   1    1      {auxcmid auxc}
    MINVP  pfet    1      0.15   1    1      {enb en vdd}
    MINVN  nfet    0.5    0.15   1    1      {enb en vss}
    MPDT   nfet    1      0.15   1    1      {tailo enb vss}
    MPUA   pfet    0.5    0.5    1    1      {vaux en vdd}
    MPUG   pfet    0.5    0.5    1    1      {rcmg en vdd}
    MPUP   pfet    0.5    0.5    1    1      {outp en vcm}
    MPUN   pfet    0.5    0.5    1    1      {outn en vcm}
    MPUE   pfet    0.5    0.5    1    1      {egate en vdd}
    MPUD   pfet    0.5    0.5    1    1      {auxd en vdd}
}
set ports {vcm tailo tail vaux rcmo rcmg emirror efollow auxd auxf vbn vbp en vdd vss}

# load halves, eight branches of eight units from feed to each output
# Every second unit is turned over, so that neighbours share an end on
# the same side of the row.
foreach side {P N} output {outp outn} {
    for {set branch 0} {$branch < 8} {incr branch} {
        set from feed
        for {set step 0} {$step < 4} {incr step} {
            set middle h$side${branch}_${step}m
            set to [expr {$step < 3 ? "h$side${branch}_$step" : $output}]
            lappend table RH$side${branch}_${step}A res 2.85 3.12 1 1 [list $from $middle]
            lappend table RH$side${branch}_${step}B res 2.85 3.12 1 1 [list $to $middle]
            set from $to
        }
    }
}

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
proc branch {side index} {
    set result {}
    for {set step 0} {$step < 4} {incr step} {
        lappend result RH$side${index}_${step}A RH$side${index}_${step}B
    }
    return $result
}
proc loads {args} {
    set result D:RHP0_0A
    foreach token $args { lappend result {*}[branch [string index $token 0] [string index $token 1]] }
    lappend result D:RHP0_0A
}

# rows from the bottom up: name, well net (none on the substrate), units
# from the left; D:X is a dummy on the row's rail, one finger of X's width
# for a transistor and a copy of X for a resistor
set floor [list \
    loada    {} [loads P0 N0 N1 P1] \
    loadb    {} [loads N2 P2 P3 N3] \
    loadc    {} [loads P4 N4 N5 P5] \
    loadd    {} [loads N6 P6 P7 N7] \
    tail     {} {MTAIL MTAIL D:RSRC0A RSRC0A RSRC0B RSRC1A RSRC1B RSRC2A RSRC2B RSRC3A RSRC3B D:RSRC0A MTAIL MTAIL} \
    pairb    {} [concat D:MR1 [centroid MR2 MR1 [expr {[units MR1] / 2}]] D:MR1] \
    paira    {} [concat D:MR1 [centroid MR1 MR2 [expr {[units MR1] / 2}]] D:MR1] \
    auxref   {} {MAUXC MAUXT RAUXA RAUXB} \
    errora   {} {D:MEA1 MEA1 MEA2 MEB1 MEB2 MEB2 MEB1 MEA2 MEA1 D:MEA1} \
    errorb   {} {D:MEA1 MEA2 MEA1 MEB2 MEB1 MEB1 MEB2 MEA1 MEA2 D:MEA1} \
    tails    {} [centroid META METB 2] \
    stacks   {} [centroid METAS METBS 2] \
    refs     {} {D:RREFP RXP RREFP RREFN RXN D:RREFP REDD REDO} \
    dividers {} {RSP RSN RCASC REM RCMT RAUXD} \
    cascode  {} [concat [centroid MECT MECM 2] MEMF MEMS MKICK MPDT] \
    nmisc    {} {MREFN MSINK MCMS MCMF MCM1 MCM2 MCMT MAUXF MAUXB MINVN} \
    mirror   vdd [centroid MEMD MEMO 2] \
    pmisc    vdd {MREFP MCMD MAUXD MAUXI MAUXS MAUXS MKS MINVP MPUA MPUG MPUP MPUN MPUE MPUD} \
    load     vdd {MLOAD MFF} \
    aux      auxx [lrepeat [units MAUXP] MAUXP] \
]
set caps {CCMP CCMN CAUXD CEM CCMD}

# ------------------------------------------------------------------ rules
# spaces and widths in um; tracks of nets not listed are 0.3 wide
set space(track)   0.17
set space(unit)    0.4
set space(res)     1.0
set space(band)    0.6
set space(well)    1.5
set space(spine)   0.4
set space(cap)     4.0
set tapwidth       0.6
set spinewidth     0.4
set powerwidth     1.2
set latchup        14.0
array set width {
    source 0.5  tailsrc 0.5
    vdd    0.6  vss     0.6  auxx 0.5
}

# Magic extracts a snake of nx segments a + b*nx um shorter than its
# segments add up to; a and b were read from extractions of each width.
array set shortfall {
    0.35  {4.29 -0.13}
    0.69  {-1.41 0.21}
    5.73  {-6.45 5.25}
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
            lassign $::shortfall($W) a b
            set segment [expr {round(($L + $a + $b * $nf) / $nf * 100) / 100.0}]
            return [list sky130_fd_pr__res_high_po_[string map {. p} $W] l $segment nx $nf snake 1 guard 0]
        }
        mim {
            # the generator draws at most 30 um a side, so a larger
            # capacitor is an n x n array of equal units
            set n [expr {int(ceil(max($W, $L) / 30.0))}]
            return [list sky130_fd_pr__cap_mim_m3_1 w [expr {$W / double($n)}] l [expr {$L / double($n)}] nx $n ny $n]
        }
    }
}

# kit device with its lower-left corner at x y; returns its bounding box
# An array comes out of the generator off the box, so it is moved there.
proc place {instance name x y {dummy 0}} {
    set params [lassign [unit $name $dummy] model]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$model $instance {*}$params
    select cell $instance
    lassign [box values] x1 y1
    if {abs($x1 - $x) > 0.001 || abs($y1 - $y) > 0.001} {
        move to [um $x] [um $y]
        select cell $instance
    }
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

# Track levels of one side of a row, lowest first. Nets whose units do
# not overlap share a level, which keeps the many short nets of the
# resistor chains to one level; a net that leaves the row runs on to the
# channel and so keeps its level to the row's end.
proc levels {members side} {
    set spans {}
    set index 0
    foreach member $members {
        lassign $member instance name kind nets
        foreach {net way} [sides $name $nets] {
            if {$way ne $side} continue
            if {![dict exists $spans $net]} { dict set spans $net [list $index $index] }
            dict set spans $net [list [lindex [dict get $spans $net] 0] $index]
        }
        incr index
    }
    set order {}
    dict for {net span} $spans {
        lassign $span first last
        if {$net in $::spines} { set last 1e9 }
        lappend order [list $net $first $last]
    }
    set result {}
    set ends {}
    foreach span [lsort -integer -index 1 $order] {
        lassign $span net first last
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] >= $first} { incr level }
        if {$level == [llength $ends]} {
            lappend ends $last
            lappend result [list $net]
        } else {
            lset ends $level $last
            lset result $level [concat [lindex $result $level] $net]
        }
    }
    return $result
}

proc levelhalf {level} {
    ::tcl::mathfunc::max {*}[lmap net $level {halfwidth $net}]
}

# ------------------------------------------------------------------ rows
# units of every row, and the nets that leave their row for a spine
set plan {}
foreach {row well names} $floor {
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
    lappend plan [list $row $well $rail $members]
    lappend users($rail) $row,tap
    foreach member $members {
        lassign $member instance name kind nets
        foreach {net side} [sides $name $nets] {
            if {![info exists users($net)] || "$row,$side" ni $users($net)} { lappend users($net) $row,$side }
        }
    }
}

set spines $ports
foreach net [lsort [array names users]] {
    if {$net ni $spines && [llength $users($net)] > 1} { lappend spines $net }
}
foreach name $caps {
    foreach net [lindex $device($name) 5] { if {$net ni $spines} { lappend spines $net } }
}

# ------------------------------------------------------------------ placement
set top 0.0
set previous none
set right 0.0
set cover 0.0
set rows {}
foreach entry $plan next [lrange $plan 1 end] {
    lassign $entry row well rail members

    set lower [levels $members down]
    set upper [levels $members up]
    set narrowest 100.0
    foreach member $members {
        lassign $member instance name kind nets
        if {$kind in {nfet pfet}} {
            lassign $device($name) - W - nf units
            set narrowest [expr {min($narrowest, $W / max($nf, $units))}]
        } else {
            set narrowest 0.0
        }
    }
    set stack 0.0
    foreach level $lower { set stack [expr {$stack + 2 * [levelhalf $level] + $space(track)}] }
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
        foreach level $lower {
            set half [levelhalf $level]
            set y [expr {$y + $half}]
            foreach net $level { dict set tracks down $net $y }
            set y [expr {$y + $half + $space(track)}]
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
    set extent [expr {max($x, $cover)}]
    set right [expr {max($right, $extent)}]

    set y [expr {$ceiling + 0.25}]
    foreach level $upper {
        set half [levelhalf $level]
        set y [expr {$y + $half}]
        foreach net $level { dict set tracks up $net $y }
        set y [expr {$y + $half + $space(track)}]
    }

    # A row whose diffusion reaches past the latch-up distance (LU.2, LU.3)
    # from its tap gets a second tap above its gate tracks, unless the row
    # above is in the same well and its tap covers the rest. That tap then
    # runs at least as far as this row, however narrow its own row is.
    set taps [list $tap]
    set shared [expr {$next ne "" && [lindex $next 1] eq $well}]
    set cover 0.0
    if {$diffusion - $tap > $latchup} {
        if {$shared} {
            set cover $x
        } else {
            lappend taps [expr {$y + 0.4}]
            set y [expr {$y + 0.8}]
        }
    }
    set top [expr {$y + 0.3}]
    lappend rows [list $row $well $rail $members $tracks $inside $lower $bottom $taps $top $extent]
    set previous $well
}

writeall force

# ------------------------------------------------------------------ row wiring

foreach row $rows {
    lassign $row name well rail members tracks inside lower bottom taps top xend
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
        foreach level $lower {
            set half [levelhalf $level]
            set y [expr {$y + $half}]
            foreach net $level { dict set tracks down $net $y }
            set y [expr {$y + $half + $space(track)}]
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

    # a track stops at its last via, since another net may share its level
    foreach side {down up} {
        if {![dict exists $tracks $side]} continue
        dict for {net y} [dict get $tracks $side] {
            set xs [lsort -real $span($name,$side,$net)]
            dict set wires $name,$side,$net \
                [list $net [trackwidth $net] [expr {[lindex $xs 0] - 0.05}] $y [expr {[lindex $xs end] + 0.05}] $y]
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
    }
}

# ------------------------------------------------------------------ channel
# nets that leave their row get a metal3 spine in the channel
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
    set y [expr {$y2 + $space(cap)}]
}
writeall force
unset use

# top plate straight to its spine, bottom plate over the top of the cap
# The generator's metal4 joints stick out 0.6 um above and below an array,
# so the route over the top clears metal4 as well as metal3.
foreach name $caps {
    lassign [lindex $device($name) 5] plate bottom
    lassign [lindex [contacts ${name}_1 mimcapcontact] 0] x1 y1 x2 y2
    set x [lindex $spine($plate) 0]
    set y [expr {($y1 + $y2) / 2}]
    wire metal4 0.6 $x $y [expr {$x1 + 1.0}] $y
    via3 $x $y
    lappend reach($plate) $y

    set metal [concat [contacts ${name}_1 metal3] [contacts ${name}_1 metal4]]
    set ceiling [::tcl::mathfunc::max {*}[lmap r $metal {lindex $r 3}]]
    lassign [lindex [contacts ${name}_1 via3] 0] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {$ceiling + 0.8}]
    wire metal4 0.48 $x [expr {$y2 - 0.2}] $x $y
    set x2 [lindex $spine($bottom) 0]
    wire metal4 0.6 $x2 $y $x $y
    via3 $x2 $y
    lappend reach($bottom) $y
}

# The generator joins an array's units only along its columns. Bottom
# plates are joined on metal3 across the gaps between the columns, and top
# plates on a metal4 bar under the array, clear of the bottom-plate vias
# that run up the right side of every column.
foreach name $caps {
    set contacts [contacts ${name}_1 mimcapcontact]
    set columns [lsort -real -unique [lmap r $contacts {lindex $r 0}]]
    if {[llength $columns] < 2} continue
    set metal [contacts ${name}_1 metal3]
    set ceiling [::tcl::mathfunc::max {*}[lmap r $metal {lindex $r 3}]]
    set floor [::tcl::mathfunc::min {*}[lmap r [concat $metal [contacts ${name}_1 metal4]] {lindex $r 1}]]

    set base [::tcl::mathfunc::min {*}[lmap r $metal {lindex $r 1}]]
    set edge [lindex $metal 0 2]
    foreach r $metal {
        lassign $r x1 - x2
        if {$x1 > $edge} { rect metal3 $edge $base $x1 $ceiling }
        set edge [expr {max($edge, $x2)}]
    }

    set bar [expr {$floor - 1.0}]
    set centres {}
    foreach column $columns {
        set lowest [lindex [lsort -real -index 1 [lmap r $contacts {
            if {[lindex $r 0] != $column} continue
            set r
        }]] 0]
        lassign $lowest x1 y1 x2
        set x [expr {($x1 + $x2) / 2}]
        wire metal4 0.6 $x [expr {$y1 + 0.3}] $x $bar
        lappend centres $x
    }
    wire metal4 0.6 [lindex $centres 0] $bar [lindex $centres end] $bar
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
