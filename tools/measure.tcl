# ------------------------------------------------------------------
# measure.tcl  Waveform and loop measurements for JUNCO benches
# ------------------------------------------------------------------

package require Tcl 8.6

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# ------------------------------------------------------------------
# tables written by ngspice wrdata
# ------------------------------------------------------------------

# Read a wrdata file written with wr_singlescale and wr_vecnames.
# Complex vectors take two columns of the same name (real, imaginary).
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no data file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "measure: $path holds fewer than two data rows"
    }
    set header [lindex $lines 0]
    set names {}
    foreach name $header {
        lappend names $name
    }
    set width [llength $names]
    if {$width < 2} {
        error "measure: $path has no vector names in its first line"
    }

    set columns [lrepeat $width {}]
    set row 0
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "measure: $path row $row has [llength $line] fields, not $width"
        }
        set index 0
        foreach field $line {
            if {![string is double -strict $field]} {
                error "measure: $path row $row field '$field' is not a number"
            }
            lset columns $index [linsert [lindex $columns $index] end $field]
            incr index
        }
    }
    return [dict create names $names columns $columns path $path]
}

# Real column by vector name; the first column is the scale.
proc measure::column {table name {part real}} {
    set names [dict get $table names]
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        error "measure: [dict get $table path] has no vector $name"
    }
    if {$part eq "imag"} {
        if {[lindex $names [expr {$index + 1}]] ne $name} {
            error "measure: vector $name in [dict get $table path] is not complex"
        }
        incr index
    }
    return [lindex [dict get $table columns] $index]
}

proc measure::scale {table} {
    return [lindex [dict get $table columns] 0]
}

# ------------------------------------------------------------------
# tones on a uniform time grid
# ------------------------------------------------------------------

# Peak amplitude of the component at frequency over [start, stop).
# The window must hold whole periods and the grid must be uniform.
proc measure::tone {time values frequency start stop} {
    variable pi
    set sumCos 0.0
    set sumSin 0.0
    set count 0
    set step {}
    set previous {}
    foreach t $time v $values {
        if {$t < $start - 1e-15 || $t >= $stop - 1e-15} {
            continue
        }
        if {$previous ne {}} {
            set delta [expr {$t - $previous}]
            if {$step eq {}} {
                set step $delta
            } elseif {abs($delta - $step) > 1e-3 * $step} {
                error "measure: time grid is not uniform near $t"
            }
        }
        set previous $t
        set phase [expr {2.0 * $pi * $frequency * $t}]
        set sumCos [expr {$sumCos + $v * cos($phase)}]
        set sumSin [expr {$sumSin + $v * sin($phase)}]
        incr count
    }
    if {$count < 16} {
        error "measure: only $count samples between $start and $stop"
    }
    set periods [expr {($stop - $start) * $frequency}]
    if {abs($periods - round($periods)) > 1e-3} {
        error "measure: window holds [format %.4f $periods] periods of $frequency Hz"
    }
    return [expr {2.0 / $count * hypot($sumCos, $sumSin)}]
}

proc measure::db {ratio} {
    if {$ratio <= 0} {
        error "measure: ratio $ratio has no decibel value"
    }
    return [expr {20.0 * log10($ratio)}]
}

# Worse of the two third-order products, each against its nearer tone.
proc measure::im3_dbc {time values low high start stop} {
    set lower [expr {2.0 * $low - $high}]
    set upper [expr {2.0 * $high - $low}]
    set aLow   [tone $time $values $low $start $stop]
    set aHigh  [tone $time $values $high $start $stop]
    set aLower [tone $time $values $lower $start $stop]
    set aUpper [tone $time $values $upper $start $stop]
    set dbLower [db [expr {$aLower / $aLow}]]
    set dbUpper [db [expr {$aUpper / $aHigh}]]
    return [expr {max($dbLower, $dbUpper)}]
}

# ------------------------------------------------------------------
# frequency responses
# ------------------------------------------------------------------

proc measure::magnitudes {reals imags} {
    set result {}
    foreach re $reals im $imags {
        lappend result [expr {hypot($re, $im)}]
    }
    return $result
}

# First frequency at which the magnitude falls 3.01 dB below its value at
# the first point, interpolated on a log-frequency, dB scale.
proc measure::f3db {frequency magnitude} {
    set reference [lindex $magnitude 0]
    if {$reference <= 0} {
        error "measure: no passband gain at the first point"
    }
    set target [expr {-10.0 * log10(2.0)}]
    set previousF {}
    foreach f $frequency m $magnitude {
        set level [expr {$m > 0 ? 20.0 * log10($m / $reference) : -400.0}]
        if {$previousF ne {} && $level <= $target} {
            set share [expr {($previousLevel - $target) / ($previousLevel - $level)}]
            return [expr {exp(log($previousF) + $share * (log($f) - log($previousF)))}]
        }
        set previousF $f
        set previousLevel $level
    }
    error "measure: response never falls 3 dB below its first point"
}

# Loop gain from a voltage and a current injection at one break point.
# Run 1 drives the series source: driven = -v(driver side) / v(load side).
# Run 2 drives the shunt source into the driver side with the series source
# at zero; split = current into the driver side / current into the load side.
# T = (driven * split - 1) / (driven + split + 2)
proc measure::loop_gain {drivenRe drivenIm splitRe splitIm} {
    set numRe [expr {$drivenRe * $splitRe - $drivenIm * $splitIm - 1.0}]
    set numIm [expr {$drivenRe * $splitIm + $drivenIm * $splitRe}]
    set denRe [expr {$drivenRe + $splitRe + 2.0}]
    set denIm [expr {$drivenIm + $splitIm}]
    set den2 [expr {$denRe * $denRe + $denIm * $denIm}]
    if {$den2 == 0} {
        error "measure: loop gain is undefined at one point"
    }
    return [list [expr {($numRe * $denRe + $numIm * $denIm) / $den2}] \
                 [expr {($numIm * $denRe - $numRe * $denIm) / $den2}]]
}

# Complex quotient a / b of two lists of (re, im) columns.
proc measure::divide {aRe aIm bRe bIm} {
    set re {}
    set im {}
    foreach ar $aRe ai $aIm br $bRe bi $bIm {
        set den [expr {$br * $br + $bi * $bi}]
        if {$den == 0} {
            error "measure: division by a zero phasor"
        }
        lappend re [expr {($ar * $br + $ai * $bi) / $den}]
        lappend im [expr {($ai * $br - $ar * $bi) / $den}]
    }
    return [list $re $im]
}

# Stability of a loop gain T that closes as 1/(1+T), from its unwrapped
# phase. The first point must be negative feedback with |T| above one. The
# result holds the unity crossing with the lowest margin 180 - |phase| (ugf,
# pm), the gain margin at every odd multiple of 180 deg (crossings, as
# frequency and dB pairs) and the net clockwise encirclements of -1 over
# positive frequencies.
#
# The reading assumes a T that is stable when opened. A T with a pole in the
# right half plane (a local positive loop left by the break) can belong to a
# stable closed loop and still read a negative margin, so such a loop must
# be broken at another point.
proc measure::phase_margin {frequency reals imags} {
    variable pi
    set count [llength $frequency]
    if {$count < 2 || [llength $reals] != $count || [llength $imags] != $count} {
        error "measure: loop gain needs equal frequency, real and imaginary lists of two or more points"
    }

    # unwrapped phase and level
    set phases {}
    set levels {}
    set previous {}
    foreach re $reals im $imags {
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0} {
            error "measure: loop gain is zero at one point"
        }
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne {}} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        lappend levels [expr {20.0 * log10($magnitude)}]
        set previous $phase
    }
    if {[lindex $levels 0] <= 0} {
        error "measure: loop gain [format %.3g [expr {pow(10, [lindex $levels 0] / 20.0)}]] is below one at the first point"
    }
    if {abs([lindex $phases 0]) >= 90.0} {
        error "measure: loop gain starts at [format %.0f [lindex $phases 0]] deg, not as negative feedback"
    }
    if {[lindex $levels end] >= 0} {
        error "measure: loop gain is above one at the last point"
    }

    set unity {}
    set crossings {}
    set encirclements 0
    for {set i 1} {$i < $count} {incr i} {
        set f0 [lindex $frequency [expr {$i - 1}]]
        set f1 [lindex $frequency $i]
        set p0 [lindex $phases [expr {$i - 1}]]
        set p1 [lindex $phases $i]
        set l0 [lindex $levels [expr {$i - 1}]]
        set l1 [lindex $levels $i]

        # unity crossings, either way
        if {($l0 > 0) != ($l1 > 0)} {
            set share [expr {$l0 / ($l0 - $l1)}]
            lappend unity [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}] \
                          [expr {$p0 + $share * ($p1 - $p0)}]
        }

        # odd multiples of 180 deg passed between the two points
        set sheet0 [expr {int(floor(($p0 + 180.0) / 360.0))}]
        set sheet1 [expr {int(floor(($p1 + 180.0) / 360.0))}]
        set direction [expr {$sheet1 > $sheet0 ? 1 : -1}]
        for {set sheet $sheet0} {$sheet != $sheet1} {incr sheet $direction} {
            set boundary [expr {360.0 * ($direction > 0 ? $sheet + 1 : $sheet) - 180.0}]
            set share [expr {($boundary - $p0) / ($p1 - $p0)}]
            set f [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set level [expr {$l0 + $share * ($l1 - $l0)}]
            lappend crossings [list $f [expr {-$level}]]
            # falling phase passes the -1 ray clockwise
            if {$level > 0} {
                incr encirclements [expr {-$direction}]
            }
        }
    }

    set ugf {}
    foreach {f phase} $unity {
        set margin [expr {180.0 - abs($phase)}]
        if {$ugf eq {} || $margin < $pm} {
            set ugf $f
            set pm $margin
        }
    }
    # Every stretch of |T| above one starts at the first point or at a unity
    # crossing, so an encirclement always leaves some unity crossing beyond
    # 180 deg, and pm is then negative.
    return [dict create ugf $ugf pm $pm crossings $crossings encirclements $encirclements]
}

# Gain margin nearest 0 dB, sign kept, from {frequency gain_margin_db} pairs.
# A negative margin is a gain reduction that would close the loop unstable.
proc measure::worst_gain_margin {crossings} {
    if {[llength $crossings] == 0} {
        error "measure: no phase crossing to take a gain margin from"
    }
    set worst {}
    foreach crossing $crossings {
        lassign $crossing f margin
        if {![string is double -strict $margin]} {
            error "measure: gain margin '$margin' is not a number"
        }
        if {$worst eq {} || abs($margin) < abs([lindex $worst 1])} {
            set worst [list $f $margin]
        }
    }
    return $worst
}

# ------------------------------------------------------------------
# worst cases
# ------------------------------------------------------------------

# Name and value of the smallest entry of a dict.
proc measure::lowest {values} {
    if {[dict size $values] == 0} {
        error "measure: nothing to compare"
    }
    set bestName {}
    dict for {name value} $values {
        if {![string is double -strict $value]} {
            error "measure: $name has no numeric value"
        }
        if {$bestName eq {} || $value < $bestValue} {
            set bestName $name
            set bestValue $value
        }
    }
    return [list $bestName $bestValue]
}

proc measure::highest {values} {
    set negated {}
    dict for {name value} $values {
        if {![string is double -strict $value]} {
            error "measure: $name has no numeric value"
        }
        dict set negated $name [expr {-$value}]
    }
    lassign [lowest $negated] name value
    return [list $name [expr {-$value}]]
}

# ------------------------------------------------------------------
# settling of a tone's envelope
# ------------------------------------------------------------------

# Envelope sqrt(v^2 + (dv/dt / w)^2) of the offset-free tone on a uniform
# grid, its final value averaged over the last whole period, and the time
# after start at which it last leaves the band final * (1 +/- tolerance),
# interpolated between samples.
proc measure::settle_time {time values frequency start tolerance} {
    variable pi
    set count [llength $time]
    if {$count != [llength $values] || $count < 64} {
        error "measure: settle_time needs equal time and value lists of 64 or more points"
    }
    set omega [expr {2.0 * $pi * $frequency}]
    set period [expr {1.0 / $frequency}]
    set stop [lindex $time end]
    if {$stop - $start < 3.0 * $period} {
        error "measure: fewer than three periods after the start"
    }
    set step [expr {([lindex $time end] - [lindex $time 0]) / ($count - 1)}]
    for {set i 1} {$i < $count} {incr i} {
        set delta [expr {[lindex $time $i] - [lindex $time [expr {$i - 1}]]}]
        if {abs($delta - $step) > 1e-3 * $step} {
            error "measure: time grid is not uniform near [lindex $time $i]"
        }
    }

    # last whole period, exactly, so that its mean holds no tone
    set perPeriod [expr {int(round($period / $step))}]
    set last [expr {$count - $perPeriod}]
    set lastStart [lindex $time $last]
    set sum 0.0
    foreach v [lrange $values $last end] {
        set sum [expr {$sum + $v}]
    }
    set offset [expr {$sum / $perPeriod}]

    set raw {}
    for {set i 0} {$i < $count} {incr i} {
        set lo [expr {max($i - 1, 0)}]
        set hi [expr {min($i + 1, $count - 1)}]
        set dt [expr {[lindex $time $hi] - [lindex $time $lo]}]
        set slope [expr {([lindex $values $hi] - [lindex $values $lo]) / $dt}]
        set v [expr {[lindex $values $i] - $offset}]
        lappend raw [expr {hypot($v, $slope / $omega)}]
    }

    # A changing amplitude leaves a ripple at twice the tone frequency in
    # the raw envelope, worth 1/(2w) of timing error; a centred average
    # over half a period removes it.
    set half [expr {int(round(0.25 * $period / $step))}]
    set envelope {}
    for {set i 0} {$i < $count} {incr i} {
        set lo [expr {max($i - $half, 0)}]
        set hi [expr {min($i + $half, $count - 1)}]
        set sum 0.0
        foreach e [lrange $raw $lo $hi] {
            set sum [expr {$sum + $e}]
        }
        lappend envelope [expr {$sum / ($hi - $lo + 1)}]
    }

    set sum 0.0
    foreach e [lrange $envelope $last end] {
        set sum [expr {$sum + $e}]
    }
    set final [expr {$sum / $perPeriod}]
    if {$final <= 0} {
        error "measure: the tone has no final amplitude"
    }
    if {$last < $perPeriod} {
        error "measure: fewer than two whole periods of data"
    }
    set sum 0.0
    foreach e [lrange $envelope [expr {$last - $perPeriod}] [expr {$last - 1}]] {
        set sum [expr {$sum + $e}]
    }
    if {abs($sum / $perPeriod / $final - 1.0) > 0.25 * $tolerance} {
        error "measure: envelope is still moving over the last two periods"
    }

    set exit [last_exit $time $envelope $final $start $tolerance]
    if {$exit >= $lastStart} {
        error "measure: envelope is still outside the band in the last period"
    }
    return [expr {$exit - $start}]
}

# Time at which values last leave final * (1 +/- tolerance) after start,
# interpolated back into the band; start itself where they never leave.
proc measure::last_exit {time values final start tolerance} {
    return [last_exit_band $time $values $final [expr {abs($final) * $tolerance}] $start]
}

proc measure::last_exit_band {time values center halfwidth start} {
    set count [llength $time]
    if {$halfwidth <= 0} {
        error "measure: settling band has no width"
    }
    set outside -1
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $time $i] < $start} {
            continue
        }
        if {abs([lindex $values $i] - $center) > $halfwidth} {
            set outside $i
        }
    }
    if {$outside < 0} {
        return $start
    }
    if {$outside >= $count - 2} {
        error "measure: still outside the band at the end of the run"
    }
    set next [expr {$outside + 1}]
    set before [expr {abs([lindex $values $outside] - $center)}]
    set after [expr {abs([lindex $values $next] - $center)}]
    set share [expr {($before - $halfwidth) / ($before - $after)}]
    set t0 [lindex $time $outside]
    return [expr {$t0 + $share * ([lindex $time $next] - $t0)}]
}

# Time after start at which a settling quantity last leaves the band
# reference * (1 +/- tolerance). The reference comes from elsewhere, never
# from the same record, so a level that stalls off target can't pass.
proc measure::settle_level {time values start reference tolerance} {
    set count [llength $time]
    if {$count != [llength $values] || $count < 8} {
        error "measure: settle_level needs equal time and value lists of 8 or more points"
    }
    if {$reference == 0} {
        error "measure: reference level is zero"
    }
    return [expr {[last_exit $time $values $reference $start $tolerance] - $start}]
}

# ------------------------------------------------------------------
# levels and steps
# ------------------------------------------------------------------

# Samples with from <= t < to.
proc measure::slice {time values from to} {
    set t {}
    set v {}
    foreach x $time y $values {
        if {$x >= $from && $x < $to} {
            lappend t $x
            lappend v $y
        }
    }
    return [list $t $v]
}

# Time average over [from, to), trapezoidal.
proc measure::average {time values from to} {
    lassign [slice $time $values $from $to] t v
    if {[llength $t] < 4} {
        error "measure: fewer than four samples between $from and $to"
    }
    set area 0.0
    for {set i 1} {$i < [llength $t]} {incr i} {
        set j [expr {$i - 1}]
        set area [expr {$area + 0.5 * ([lindex $v $i] + [lindex $v $j]) * ([lindex $t $i] - [lindex $t $j])}]
    }
    set span [expr {[lindex $t end] - [lindex $t 0]}]
    if {$span <= 0} {
        error "measure: no time span between $from and $to"
    }
    return [expr {$area / $span}]
}

# Percent by which values go past final, in the direction from initial to
# final, at or after from; zero for a monotonic approach.
proc measure::overshoot {time values from initial final} {
    set size [expr {double($final - $initial)}]
    if {$size == 0} {
        error "measure: step has no size"
    }
    set most 0.0
    set seen 0
    foreach t $time v $values {
        if {$t < $from} {
            continue
        }
        incr seen
        set most [expr {max($most, ($v - $final) / $size)}]
    }
    if {$seen < 2} {
        error "measure: no samples after $from"
    }
    return [expr {100.0 * $most}]
}

# Step at start in a record up to stop. The initial level is the average of
# the window before start, the final one that of the window before stop, and
# the window ahead of that must agree with it within a quarter of the band.
proc measure::step_response {time values start stop window tolerance} {
    lassign [slice $time $values [expr {$start - $window}] $stop] t v
    set initial [average $t $v [expr {$start - $window}] $start]
    set final [average $t $v [expr {$stop - $window}] $stop]
    set earlier [average $t $v [expr {$stop - 2 * $window}] [expr {$stop - $window}]]
    set halfwidth [expr {$tolerance * abs($final - $initial)}]
    if {abs($earlier - $final) > 0.25 * $halfwidth} {
        error "measure: step at $start is still moving at $stop"
    }
    set settle [expr {[last_exit_band $t $v $final $halfwidth $start] - $start}]
    return [dict create initial $initial final $final settle $settle \
                overshoot [overshoot $t $v $start $initial $final]]
}

# Current kick from start to start + width, after which the level must
# return to that of the window before start. The settling band is tolerance
# times the largest excursion from start on.
#
# A kick longer than the loop's response ends in a step of its own: the
# correction that the loop built up pulls the level through the baseline
# once the current stops. The overshoot is therefore taken on the return
# from the largest dip past the baseline after the kick, or, where there is
# no dip wider than the band, from the largest excursion after the kick. For
# a second-order loop either reads as its step overshoot.
proc measure::kick_response {time values start width stop window tolerance} {
    lassign [slice $time $values [expr {$start - $window}] $stop] t v
    set baseline [average $t $v [expr {$start - $window}] $start]
    set end [expr {$start + $width}]

    set peak $baseline
    foreach x $t y $v {
        if {$x >= $start && abs($y - $baseline) > abs($peak - $baseline)} {
            set peak $y
        }
    }
    if {$peak == $baseline} {
        error "measure: no excursion after the kick at $start"
    }
    set side [expr {$peak > $baseline ? 1.0 : -1.0}]
    set halfwidth [expr {$tolerance * abs($peak - $baseline)}]

    # release point: the dip, else the excursion left at the end of the kick
    set dip 0.0
    set rise 0.0
    foreach x $t y $v {
        if {$x < $end} {
            continue
        }
        set excursion [expr {($y - $baseline) * $side}]
        if {$excursion < $dip} {
            set dip $excursion
            set dipTime $x
        } elseif {$excursion > $rise} {
            set rise $excursion
            set riseTime $x
        }
    }
    if {-$dip > $halfwidth} {
        set release $dipTime
        set extreme [expr {$baseline + $side * $dip}]
    } elseif {$rise > 0} {
        set release $riseTime
        set extreme [expr {$baseline + $side * $rise}]
    } else {
        error "measure: no excursion after the end of the kick at $start"
    }

    set settle [expr {[last_exit_band $t $v $baseline $halfwidth $start] - $start}]
    return [dict create baseline $baseline peak $peak settle $settle \
                overshoot [overshoot $t $v $release $extreme $baseline]]
}

# ------------------------------------------------------------------
# odd-order fit of a transfer curve
# ------------------------------------------------------------------

# Least-squares fit of the odd part (i(v) - i(-v)) / 2 over |v| <= range
# to the sum of g_k v^k for k in orders, returned in the same order. The
# sweep must hold -v for every v in the range. The fit runs on v / range,
# so that the powers stay near one.
proc measure::odd_fit {voltage current range orders} {
    if {[llength $voltage] != [llength $current]} {
        error "measure: sweep has [llength $voltage] voltages and [llength $current] currents"
    }
    if {![string is double -strict $range] || $range <= 0} {
        error "measure: fit range '$range' is not a positive number"
    }
    foreach k $orders {
        if {![string is integer -strict $k] || $k < 1 || $k % 2 == 0} {
            error "measure: fit order '$k' is not an odd positive integer"
        }
    }

    # mirror points
    set grain [expr {1e-6 * $range}]
    set byKey {}
    foreach v $voltage i $current {
        if {![string is double -strict $v] || ![string is double -strict $i]} {
            error "measure: sweep point '$v $i' is not a pair of numbers"
        }
        dict set byKey [expr {round($v / $grain)}] $i
    }
    set points {}
    set widest 0.0
    foreach v $voltage i $current {
        if {$v <= 0 || $v > $range * (1 + 1e-9)} {
            continue
        }
        set key [expr {-round($v / $grain)}]
        if {![dict exists $byKey $key]} {
            error "measure: sweep has no point at [expr {-$v}] to mirror $v"
        }
        lappend points [expr {$v / $range}] [expr {($i - [dict get $byKey $key]) / 2.0}]
        set widest [expr {max($widest, $v)}]
    }
    set count [expr {[llength $points] / 2}]
    if {$count < [llength $orders] + 2} {
        error "measure: only $count sweep points in 0 < v <= $range for [llength $orders] terms"
    }
    if {$widest < 0.99 * $range} {
        error "measure: sweep ends at $widest, short of the fit range $range"
    }

    set basis {}
    set targets {}
    foreach {x y} $points {
        set row {}
        foreach k $orders {
            lappend row [expr {pow($x, $k)}]
        }
        lappend basis $row
        lappend targets $y
    }
    set scaled [least_squares $basis $targets]

    set result {}
    foreach k $orders c $scaled {
        lappend result [expr {$c / pow($range, $k)}]
    }
    return $result
}

# Charge terms from small-signal capacitances at DC points: for a charge
# q(v) = sum of q_k v^k over odd k, the capacitance is dq/dv = sum of
# k q_k v^(k-1), so v c(v) = sum of k q_k v^k is odd and goes through the
# odd fit, whose terms divided by k are the q_k. The even part of c(v) is
# what the fit reads; the sweep must hold -v for every v in the range.
proc measure::charge_fit {voltage capacitance range orders} {
    if {[llength $voltage] != [llength $capacitance]} {
        error "measure: sweep has [llength $voltage] voltages and [llength $capacitance] capacitances"
    }
    set product {}
    foreach v $voltage c $capacitance {
        if {![string is double -strict $v] || ![string is double -strict $c]} {
            error "measure: sweep point '$v $c' is not a pair of numbers"
        }
        lappend product [expr {$v * $c}]
    }
    set result {}
    foreach k $orders term [odd_fit $voltage $product $range $orders] {
        lappend result [expr {$term / $k}]
    }
    return $result
}

# Output terms from DC sweeps of the differential output vod at DC inputs
# vid: three lists of equal length give each point's vid, vod and current.
# For every vid the current at vod = 0 is taken off its points, and the rest
# over |vid| <= range and |vod| <= range is fitted to the sum of
# c_jk vid^j vod^k for each pair {j k} in terms, with k >= 1 and j + k odd,
# returned in the same order. The fit runs on vid / range and vod / range.
proc measure::output_fit {vid vod current range terms} {
    if {[llength $vid] != [llength $vod] || [llength $vid] != [llength $current]} {
        error "measure: output sweep has [llength $vid] inputs, [llength $vod] outputs and [llength $current] currents"
    }
    if {![string is double -strict $range] || $range <= 0} {
        error "measure: fit range '$range' is not a positive number"
    }
    foreach term $terms {
        lassign $term j k
        if {[llength $term] != 2 || ![string is integer -strict $j] || ![string is integer -strict $k]
            || $j < 0 || $k < 1 || ($j + $k) % 2 == 0} {
            error "measure: output term '$term' is not a pair j k with k >= 1 and j + k odd"
        }
    }

    # the current at vod = 0 of each input
    set grain [expr {1e-6 * $range}]
    set rest {}
    foreach x $vid y $vod i $current {
        if {![string is double -strict $x] || ![string is double -strict $y] || ![string is double -strict $i]} {
            error "measure: output sweep point '$x $y $i' is not three numbers"
        }
        if {abs($y) < $grain} {
            dict set rest [expr {round($x / $grain)}] $i
        }
    }
    set points {}
    set widestIn 0.0
    set widestOut 0.0
    set limit [expr {$range * (1 + 1e-9)}]
    foreach x $vid y $vod i $current {
        if {abs($x) > $limit || abs($y) > $limit || abs($y) < $grain} {
            continue
        }
        set key [expr {round($x / $grain)}]
        if {![dict exists $rest $key]} {
            error "measure: output sweep at vid = $x has no point at vod = 0"
        }
        lappend points [expr {$x / $range}] [expr {$y / $range}] [expr {$i - [dict get $rest $key]}]
        set widestIn [expr {max($widestIn, abs($x))}]
        set widestOut [expr {max($widestOut, abs($y))}]
    }
    set count [expr {[llength $points] / 3}]
    if {$count < [llength $terms] + 2} {
        error "measure: only $count output sweep points within $range for [llength $terms] terms"
    }
    if {$widestIn < 0.99 * $range || $widestOut < 0.99 * $range} {
        error "measure: output sweep ends at vid $widestIn and vod $widestOut, short of the fit range $range"
    }

    set basis {}
    set targets {}
    foreach {x y z} $points {
        set row {}
        foreach term $terms {
            lassign $term j k
            lappend row [expr {pow($x, $j) * pow($y, $k)}]
        }
        lappend basis $row
        lappend targets $z
    }
    set scaled [least_squares $basis $targets]

    set result {}
    foreach term $terms c $scaled {
        lassign $term j k
        lappend result [expr {$c / pow($range, $j + $k)}]
    }
    return $result
}

# Least-squares coefficients of the basis functions, one row of their
# values for each point, against the targets, by the normal equations.
proc measure::least_squares {basis targets} {
    set size [llength [lindex $basis 0]]
    set matrix {}
    set vector {}
    for {set r 0} {$r < $size} {incr r} {
        set line {}
        for {set c 0} {$c < $size} {incr c} {
            set sum 0.0
            foreach row $basis {
                set sum [expr {$sum + [lindex $row $r] * [lindex $row $c]}]
            }
            lappend line $sum
        }
        lappend matrix $line
        set sum 0.0
        foreach row $basis target $targets {
            set sum [expr {$sum + [lindex $row $r] * $target}]
        }
        lappend vector $sum
    }
    return [solve $matrix $vector]
}

# Gaussian elimination with partial pivoting.
proc measure::solve {matrix vector} {
    set size [llength $vector]
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-300} {
            error "measure: singular fit"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $col]
            lset vector $col [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $col]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Largest deviation of the odd part from the fitted terms over the range,
# relative to the fitted current at the range's end.
proc measure::fit_error {voltage current range orders terms} {
    set grain [expr {1e-6 * $range}]
    set byKey {}
    foreach v $voltage i $current {
        dict set byKey [expr {round($v / $grain)}] $i
    }
    set worst 0.0
    set end 0.0
    foreach k $orders g $terms {
        set end [expr {$end + $g * pow($range, $k)}]
    }
    if {$end == 0} {
        error "measure: fitted current vanishes at the end of the range"
    }
    foreach v $voltage i $current {
        if {$v <= 0 || $v > $range * (1 + 1e-9)} {
            continue
        }
        set odd [expr {($i - [dict get $byKey [expr {-round($v / $grain)}]]) / 2.0}]
        set fitted 0.0
        foreach k $orders g $terms {
            set fitted [expr {$fitted + $g * pow($v, $k)}]
        }
        set worst [expr {max($worst, abs($odd - $fitted))}]
    }
    return [expr {$worst / abs($end)}]
}
