# ------------------------------------------------------------------
# measure.test  Known-answer tests of the bench measurements
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools measure.tcl]
set pi [expr {acos(-1.0)}]
set scratch [file join [temporaryDirectory] junco-measure-[pid]]
file mkdir $scratch

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------

# uniform grid from 0 to stop (exclusive) and a sum of sines
proc tones {step stop components} {
    global pi
    set time {}
    set values {}
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * $step}]
        set v 0.0
        foreach {amplitude frequency phase} $components {
            set v [expr {$v + $amplitude * sin(2 * $pi * $frequency * $t + $phase)}]
        }
        lappend time $t
        lappend values $v
    }
    return [list $time $values]
}

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Files of the two injection runs for a loop gain T, as the post reads them:
# with the load side at 1 V and the driver side at -T, and the shunt run
# split equally, the post's formula gives back T.
proc write_loop_files {name loop} {
    lassign $loop frequency reals imags
    set voltages " frequency v(x) v(x) v(y) v(y)\n"
    set currents " frequency i(vloop) i(vloop)\n"
    foreach f $frequency re $reals im $imags {
        lassign [driven_for $re $im] dr di
        append voltages " $f [expr {-$dr}] [expr {-$di}] 1.0 0.0\n"
        append currents " $f -0.5 0.0\n"
    }
    write_file ${name}_v.txt $voltages
    write_file ${name}_i.txt $currents
}

# With split = 1, T = (d - 1) / (d + 3), so d = (1 + 3T) / (1 - T).
proc driven_for {re im} {
    set numRe [expr {1.0 + 3.0 * $re}]
    set numIm [expr {3.0 * $im}]
    set denRe [expr {1.0 - $re}]
    set denIm [expr {-$im}]
    set den2 [expr {$denRe * $denRe + $denIm * $denIm}]
    return [list [expr {($numRe * $denRe + $numIm * $denIm) / $den2}] \
                 [expr {($numIm * $denRe - $numRe * $denIm) / $den2}]]
}

proc run_ngspice {deck} {
    global scratch root
    set text [read [set channel [open [file join $root tests cases $deck]]]]
    close $channel
    set text [string map [list ../../benches/lib/ [file join $root benches lib]/] $text]
    set path [write_file $deck $text]
    set log [exec -ignorestderr sh -c "cd [list $scratch] && ngspice -b [list $path] 2>&1"]
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^([a-z_0-9]+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# ------------------------------------------------------------------
# tones
# ------------------------------------------------------------------

test tone-1 {amplitude of each of two tones} -body {
    lassign [tones 1e-9 2e-6 {0.3 1e6 0.4 0.05 3e6 1.1}] time values
    list [format %.5f [measure::tone $time $values 1e6 0 2e-6]] \
         [format %.5f [measure::tone $time $values 3e6 0 2e-6]]
} -result {0.30000 0.05000}

test tone-2 {a window of broken periods is refused} -body {
    lassign [tones 1e-9 2e-6 {0.3 1e6 0}] time values
    measure::tone $time $values 1e6 0 1.5e-6
} -returnCodes error -match glob -result {*periods*}

test tone-3 {a grid that is not uniform is refused} -body {
    lassign [tones 1e-9 1e-6 {0.3 1e6 0}] time values
    lset time 10 [expr {[lindex $time 10] + 0.3e-9}]
    measure::tone $time $values 1e6 0 1e-6
} -returnCodes error -match glob -result {*not uniform*}

test im3-1 {upper product worse than the lower} -body {
    lassign [tones 1e-9 2.5e-6 {0.1 4.0e6 0 0.1 4.4e6 0.3 1e-4 3.6e6 0.7 3e-4 4.8e6 1.9}] time values
    format %.2f [measure::im3_dbc $time $values 4.0e6 4.4e6 0 2.5e-6]
} -result -50.46

test im3-2 {lower product worse than the upper} -body {
    lassign [tones 1e-9 2.5e-6 {0.1 4.0e6 0 0.1 4.4e6 0.3 3e-4 3.6e6 0.7 1e-4 4.8e6 1.9}] time values
    format %.2f [measure::im3_dbc $time $values 4.0e6 4.4e6 0 2.5e-6]
} -result -50.46

test im3-3 {each product is taken against its own tone} -body {
    lassign [tones 1e-9 2.5e-6 {0.2 4.0e6 0 0.1 4.4e6 0 2e-4 3.6e6 0 1e-4 4.8e6 0}] time values
    format %.2f [measure::im3_dbc $time $values 4.0e6 4.4e6 0 2.5e-6]
} -result -60.00

# ------------------------------------------------------------------
# frequency response
# ------------------------------------------------------------------

test f3db-1 {first-order low-pass at 10 MHz} -body {
    set frequency {}
    set magnitude {}
    for {set i 0} {$i <= 150} {incr i} {
        set f [expr {1e5 * pow(10, $i / 50.0)}]
        lappend frequency $f
        lappend magnitude [expr {0.5 / sqrt(1 + pow($f / 1e7, 2))}]
    }
    format %.3g [measure::f3db $frequency $magnitude]
} -result 1e+07

test f3db-2 {a response that never falls is refused} -body {
    measure::f3db {1e5 1e6 1e7} {1 1 0.9}
} -returnCodes error -match glob -result {*never falls*}

# ------------------------------------------------------------------
# loop gain
# ------------------------------------------------------------------

# loop gain on a log grid from a rational function of f (Hz): gain, and
# lists of zero and pole frequencies, each factor (1 + jf/fk)
proc rational_loop {gain zeros poles start stop perDecade} {
    set frequency {}
    set reals {}
    set imags {}
    set count [expr {int(round(log10($stop / $start) * $perDecade))}]
    for {set i 0} {$i <= $count} {incr i} {
        set f [expr {$start * pow(10, double($i) / $perDecade)}]
        set magnitude $gain
        set phase 0.0
        foreach zero $zeros {
            set magnitude [expr {$magnitude * hypot(1.0, $f / $zero)}]
            set phase [expr {$phase + atan($f / $zero)}]
        }
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1.0, $f / $pole)}]
            set phase [expr {$phase - atan($f / $pole)}]
        }
        lappend frequency $f
        lappend reals [expr {$magnitude * cos($phase)}]
        lappend imags [expr {$magnitude * sin($phase)}]
    }
    return [list $frequency $reals $imags]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) < $tolerance}
}

test loop-1 {two-pole loop of known phase margin, 66.16 deg at 144.85 MHz} -body {
    run_ngspice loop_known.sp
    set text [exec tclsh [file join $root tools post.tcl] loop_known $scratch]
    regexp {loop_known_pm_deg = ([-0-9.e+]+)} $text -> margin
    regexp {loop_known_ugf_mhz = ([-0-9.e+]+)} $text -> crossing
    regexp {loop_known_encirclements = ([-0-9]+)} $text -> turns
    list [near $margin 66.16 0.2] [near $crossing 144.85 1.0] $turns [regexp {_gm} $text]
} -result {1 1 0 0}

# 57.5 / (1 + jf/1 MHz)^3 reaches unity at 3.728 MHz and -224.95 deg, and
# passes -180 deg at 1.732 MHz with |T| = 57.5/8 (17.13 dB).
test loop-third {third-order loop past -180 deg above unity reads -44.95 deg} -body {
    set loop [rational_loop 57.5 {} {1e6 1e6 1e6} 1e3 1e10 50]
    set stability [measure::phase_margin {*}$loop]
    lassign [lindex [dict get $stability crossings] 0] f margin
    list [near [dict get $stability pm] -44.95 0.3] [near [dict get $stability ugf] 3.728e6 0.03e6] \
         [dict get $stability encirclements] [near $f 1.732e6 0.02e6] [near $margin -17.13 0.1]
} -result {1 1 1 1 1}

test loop-third-post {the third-order loop fails in the bench post} -body {
    set loop [rational_loop 57.5 {} {1e6 1e6 1e6} 1e3 1e10 50]
    write_loop_files loop_known $loop
    set text [exec tclsh [file join $root tools post.tcl] loop_known $scratch]
    regexp {loop_known_pm_deg = ([-0-9.e+]+)} $text -> margin
    regexp {loop_known_gm1_db = ([-0-9.e+]+)} $text -> gain
    list [near $margin -44.95 0.3] [near $gain -17.13 0.1]
} -result {1 1}

# 1000 (1 + jf/5 MHz)^3 / ((1 + jf/1 MHz)^4 (1 + jf/1 GHz)^2) passes -180 deg
# at 1.633 MHz and again at 5.040 MHz with |T| above one, reaches unity at
# 10.61 MHz with 34.64 deg, and passes -180 deg at 989 MHz 47.77 dB below one.
test loop-conditional {conditionally stable loop: margins and gain margins} -body {
    set loop [rational_loop 1000 {5e6 5e6 5e6} {1e6 1e6 1e6 1e6 1e9 1e9} 1e3 1e11 50]
    set stability [measure::phase_margin {*}$loop]
    set result [list [near [dict get $stability pm] 34.64 0.3] [dict get $stability encirclements]]
    foreach crossing [dict get $stability crossings] {f0 gm0} {1.633e6 -38.75 5.040e6 -12.27 989e6 47.77} {
        lassign $crossing f gm
        lappend result [near [expr {$f / $f0}] 1.0 0.01] [near $gm $gm0 0.2]
    }
    lappend result [near [lindex [measure::worst_gain_margin [dict get $stability crossings]] 1] -12.27 0.2]
} -result {1 0 1 1 1 1 1 1 1}

# |T| = 1e8 Hz / f with a phase that rises as 260 deg * f / (f + 3 MHz), as
# a loop with a pole in the right half plane does, is 252.4 deg at unity.
test loop-rhp {phase rising past +180 deg reads negative and counts back} -body {
    global pi
    set frequency {}
    set reals {}
    set imags {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {1e3 * pow(10, $i / 50.0)}]
        set phase [expr {260.0 * $f / ($f + 3e6) * $pi / 180}]
        set magnitude [expr {1e8 / $f}]
        lappend frequency $f
        lappend reals [expr {$magnitude * cos($phase)}]
        lappend imags [expr {$magnitude * sin($phase)}]
    }
    set stability [measure::phase_margin $frequency $reals $imags]
    list [format %.1f [dict get $stability pm]] [dict get $stability encirclements]
} -result {-72.4 -1}

test loop-2 {a first point of positive feedback is refused} -body {
    set frequency {1e3 1e4 1e5 1e6}
    measure::phase_margin $frequency {-100 -90 -10 -0.1} {0 -5 -20 -0.5}
} -returnCodes error -match glob -result {*not as negative feedback*}

test loop-3 {a loop gain that never reaches one is refused} -body {
    measure::phase_margin {1e3 1e4 1e5} {100 50 20} {0 -10 -30}
} -returnCodes error -match glob -result {*above one at the last point*}

test loop-4 {missing data of one run fails the post} -body {
    file delete [file join $scratch loop_known_i.txt]
    exec tclsh [file join $root tools post.tcl] loop_known $scratch
} -returnCodes error -match glob -result {*no data file*}

test loop-5 {a garbled loop file fails the post} -body {
    set loop [rational_loop 57.5 {} {1e6 1e6} 1e3 1e10 20]
    write_loop_files loop_known $loop
    set path [file join $scratch loop_known_v.txt]
    set text [read [set channel [open $path]]]
    close $channel
    write_file loop_known_v.txt [regsub {(\n\s*\S+\s+)\S+} $text {\10.5x}]
    exec tclsh [file join $root tools post.tcl] loop_known $scratch
} -returnCodes error -match glob -result {*not a number*}

test gm-1 {worst gain margin is the one nearest 0 dB, in both orders} -body {
    list [measure::worst_gain_margin {{1e6 -12} {1e8 8}}] \
         [measure::worst_gain_margin {{1e8 8} {1e6 -12}}] \
         [measure::worst_gain_margin {{1e6 12} {1e8 -8}}] \
         [measure::worst_gain_margin {{1e8 -8} {1e6 12}}]
} -result {{1e8 8} {1e8 8} {1e8 -8} {1e8 -8}}

test gm-2 {no phase crossing gives no gain margin} -body {
    measure::worst_gain_margin {}
} -returnCodes error -match glob -result {*no phase crossing*}

# ------------------------------------------------------------------
# worst cases
# ------------------------------------------------------------------

test worst-1 {lowest in both orders} -body {
    list [measure::lowest {a 50 b 40}] [measure::lowest {a 40 b 50}]
} -result {{b 40} {a 40}}

test worst-2 {highest in both orders} -body {
    list [measure::highest {a 1.5 b 0.7}] [measure::highest {a 0.7 b 1.5}]
} -result {{a 1.5} {b 1.5}}

test worst-3 {a missing value is refused} -body {
    measure::lowest {a 50 b {}}
} -returnCodes error -match glob -result {*no numeric value*}

# ------------------------------------------------------------------
# settling
# ------------------------------------------------------------------

# A 1 MHz tone, offset 20 mV, whose envelope 1 + 0.1*exp(-(t - 0.2 us)/tau)
# with tau = 1 us enters the 1 % band at 0.2 us + tau*ln(10) = 2.503 us.
proc settling_tone {phase tau stop} {
    global pi
    set time {}
    set values {}
    set count [expr {int(round($stop / 1e-9))}]
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * 1e-9}]
        set envelope [expr {$t < 0.2e-6 ? 0.0 : 1.0 + 0.1 * exp(-($t - 0.2e-6) / $tau)}]
        lappend time $t
        lappend values [expr {0.02 + 0.3 * $envelope * sin(2 * $pi * 1e6 * $t + $phase)}]
    }
    return [list $time $values]
}

foreach phase {0.0 0.785 1.571 2.356} {
    test settle-$phase "envelope settles at 2.503 us, phase $phase" -body {
        lassign [settling_tone $phase 1e-6 7e-6] time values
        set settle [measure::settle_time $time $values 1e6 0.0 0.01]
        expr {abs($settle - 2.503e-6) < 0.02e-6}
    } -result 1
}

test settle-ramp {envelope ramping down by 5 % over 2 us enters the band at 1.6 us} -body {
    global pi
    set time {}
    set values {}
    for {set i 0} {$i < 5000} {incr i} {
        set t [expr {$i * 1e-9}]
        set envelope [expr {$t < 2e-6 ? 1.05 - 0.025e6 * $t : 1.0}]
        lappend time $t
        lappend values [expr {0.3 * $envelope * sin(2 * $pi * 1e6 * $t + 0.4)}]
    }
    set settle [measure::settle_time $time $values 1e6 0.0 0.01]
    expr {abs($settle - 1.6e-6) < 0.02e-6}
} -result 1

test settle-late {a tone still settling at the end is refused} -body {
    lassign [settling_tone 0.0 10e-6 5e-6] time values
    measure::settle_time $time $values 1e6 0.0 0.01
} -returnCodes error -match glob -result {*still*}

test level-1 {exponential approach reaches 1 % of the reference at tau*ln(100)} -body {
    set time {}
    set values {}
    for {set i 0} {$i < 3000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend time $t
        lappend values [expr {$t < 0.1e-6 ? 0.0 : 2e-4 * (1 - exp(-($t - 0.1e-6) / 0.2e-6))}]
    }
    set settle [measure::settle_level $time $values 0.1e-6 2e-4 0.01]
    expr {abs($settle - 0.2e-6 * log(100)) < 0.01e-6}
} -result 1

test level-2 {a level that stalls 5 % low never settles to the reference} -body {
    set time {}
    set values {}
    for {set i 0} {$i < 3000} {incr i} {
        lappend time [expr {$i * 1e-9}]
        lappend values 1.9e-4
    }
    measure::settle_level $time $values 0.0 2e-4 0.01
} -returnCodes error -match glob -result {*still outside the band*}

# ------------------------------------------------------------------
# steps and kicks
# ------------------------------------------------------------------

# unit step response of a second-order loop, natural frequency omega
proc second_order {t zeta omega} {
    if {$t <= 0} {
        return 0.0
    }
    set root [expr {sqrt(1.0 - $zeta * $zeta)}]
    set damped [expr {$omega * $root}]
    return [expr {1.0 - exp(-$zeta * $omega * $t) * (cos($damped * $t) + $zeta / $root * sin($damped * $t))}]
}

# zeta 0 stands for a first-order response with tau = 20 ns
proc response {t zeta} {
    global pi
    if {$zeta == 0} {
        return [expr {$t <= 0 ? 0.0 : 1.0 - exp(-$t / 20e-9)}]
    }
    return [second_order $t $zeta [expr {2 * $pi * 10e6}]]
}

# 5 mV kick that ramps up over 21 ns from start and is then released
proc kick_level {start zeta t} {
    set end [expr {$start + 21e-9}]
    if {$t < $start} {
        return 0.0
    } elseif {$t < $end} {
        return [expr {5e-3 * ($t - $start) / 21e-9}]
    }
    return [expr {5e-3 * (1.0 - [response [expr {$t - $end}] $zeta])}]
}

proc step_level {start zeta t} {
    return [expr {10e-3 * [response [expr {$t - $start}] $zeta]}]
}

proc sampled {command start stop} {
    set time {}
    set values {}
    for {set i 0} {$i < int(round($stop / 1e-9))} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend time $t
        lappend values [expr {1.2 + [{*}$command $t]}]
    }
    return [list $time $values]
}

test step-1 {second-order step, zeta 0.5, overshoots 16.30 %} -body {
    lassign [sampled {step_level 1e-6 0.5} 0 2e-6] time values
    set response [measure::step_response $time $values 1e-6 2e-6 100e-9 0.02]
    list [near [dict get $response overshoot] 16.30 0.1] [near [dict get $response final] 1.21 1e-6]
} -result {1 1}

test step-2 {first-order step reads 0 % and settles to 2 % at tau*ln(50)} -body {
    lassign [sampled {step_level 1e-6 0} 0 2e-6] time values
    set response [measure::step_response $time $values 1e-6 2e-6 100e-9 0.02]
    list [format %.3f [dict get $response overshoot]] [near [dict get $response settle] [expr {20e-9 * log(50)}] 0.5e-9]
} -result {0.000 1}

test step-3 {a step still moving at the end is refused} -body {
    lassign [sampled {step_level 1e-6 0} 0 1.1e-6] time values
    measure::step_response $time $values 1e-6 1.1e-6 40e-9 0.02
} -returnCodes error -match glob -result {*still moving*}

test kick-1 {kick released as a second-order loop, zeta 0.5, overshoots 16.30 %} -body {
    lassign [sampled {kick_level 1e-6 0.5} 0 2e-6] time values
    set response [measure::kick_response $time $values 1e-6 21e-9 2e-6 100e-9 0.02]
    near [dict get $response overshoot] 16.30 0.1
} -result 1

test kick-2 {kick released first-order reads 0 % and settles 21 ns + tau*ln(50) after it starts} -body {
    lassign [sampled {kick_level 1e-6 0} 0 2e-6] time values
    set response [measure::kick_response $time $values 1e-6 21e-9 2e-6 100e-9 0.02]
    list [format %.3f [dict get $response overshoot]] [near [dict get $response settle] [expr {21e-9 + 20e-9 * log(50)}] 0.5e-9]
} -result {0.000 1}

# 5 mV kick whose end pulls the level 3 mV below the baseline within 2 ns,
# from where a loop with zeta 0.6 returns with 9.48 % overshoot.
proc dipped_kick {start t} {
    set end [expr {$start + 21e-9}]
    if {$t < $end} {
        return [kick_level $start 0.6 $t]
    } elseif {$t < $end + 2e-9} {
        return [expr {5e-3 - 8e-3 * ($t - $end) / 2e-9}]
    }
    return [expr {-3e-3 * (1.0 - [response [expr {$t - $end - 2e-9}] 0.6])}]
}

test kick-dip {kick that ends in a dip overshoots on the return from the dip, 9.48 %} -body {
    lassign [sampled {dipped_kick 1e-6} 0 2e-6] time values
    set response [measure::kick_response $time $values 1e-6 21e-9 2e-6 100e-9 0.02]
    near [dict get $response overshoot] 9.48 0.1
} -result 1

test kick-3 {a kick that leaves the level moved is refused} -body {
    lassign [sampled {step_level 1e-6 0} 0 2e-6] time values
    measure::kick_response $time $values 1e-6 21e-9 2e-6 100e-9 0.02
} -returnCodes error -match glob -result {*still outside the band*}

# ------------------------------------------------------------------
# data files
# ------------------------------------------------------------------

test table-1 {a missing file is refused} -body {
    measure::read_table [file join $scratch none.txt]
} -returnCodes error -match glob -result {*no data file*}

test table-2 {a garbled field is refused} -body {
    set path [write_file garbled.txt " time v(a)\n 0 1\n 1e-9 1.x\n 2e-9 1\n"]
    measure::read_table $path
} -returnCodes error -match glob -result {*not a number*}

test table-3 {a short row is refused} -body {
    set path [write_file short.txt " time v(a)\n 0 1\n 1e-9\n 2e-9 1\n"]
    measure::read_table $path
} -returnCodes error -match glob -result {*fields*}

test table-4 {complex columns by name} -body {
    set path [write_file complex.txt " frequency v(x) v(x)\n 1 0.5 -0.25\n 2 0.4 -0.3\n"]
    set table [measure::read_table $path]
    list [measure::column $table v(x)] [measure::column $table v(x) imag]
} -result {{0.5 0.4} {-0.25 -0.3}}

# ------------------------------------------------------------------
# capacitor code search
# ------------------------------------------------------------------

test code-1 {uniform bank: code 7 at 10.20 MHz, largest step 8.0 % at the first code} -body {
    set text [read [set channel [open [file join $root tests cases choose_code_rc.sp]]]]
    close $channel
    write_file choose_code_uniform.sp [string map {{msb*cunit} {8*cunit}} $text]
    file copy -force [file join $scratch choose_code_uniform.sp] [file join $root tests cases choose_code_uniform.sp]
    set figures [run_ngspice choose_code_uniform.sp]
    file delete [file join $root tests cases choose_code_uniform.sp]
    list [dict get $figures code] [format %.2f [dict get $figures f3db_mhz]] \
         [format %.1f [dict get $figures error_pct]] [format %.1f [dict get $figures step_max_pct]]
} -result {7 10.20 2.0 8.0}

test code-2 {oversized MSB: largest step 15.4 % at the MSB} -body {
    set text [read [set channel [open [file join $root tests cases choose_code_rc.sp]]]]
    close $channel
    write_file choose_code_msb.sp [string map {{msb*cunit} {10*cunit}} $text]
    file copy -force [file join $scratch choose_code_msb.sp] [file join $root tests cases choose_code_msb.sp]
    set figures [run_ngspice choose_code_msb.sp]
    file delete [file join $root tests cases choose_code_msb.sp]
    list [dict get $figures code] [format %.1f [dict get $figures step_max_pct]]
} -result {7 15.4}

# ------------------------------------------------------------------
# bench posts on written data
# ------------------------------------------------------------------

# a wrdata table with one vector named name
proc write_tone_table {file name time values} {
    set text " time $name\n"
    foreach t $time v $values {
        append text " $t $v\n"
    }
    write_file $file $text
}

test post-cell-1 {gain is IM3 off minus IM3 on: -50 dBc off, -70 dBc on reads +20 dB} -body {
    global scratch root
    lassign [tones 1e-9 4.6e-6 {0.1 4.0e6 0 0.1 4.4e6 0.3 3.1623e-5 3.6e6 0 3.1623e-5 4.8e6 0}] time on
    lassign [tones 1e-9 4.6e-6 {0.1 4.0e6 0 0.1 4.4e6 0.3 3.1623e-4 3.6e6 0 3.1623e-4 4.8e6 0}] time off
    write_tone_table cell_on.txt vod $time $on
    write_tone_table cell_off.txt vod $time $off
    set text [exec tclsh [file join $root tools post.tcl] cell_im3 $scratch]
    regexp {gain_db = ([-0-9.e+]+)} $text -> gain
    format %.1f $gain
} -result 20.0

test post-cell-2 {a missing run fails the post} -body {
    global scratch root
    file delete [file join $scratch cell_off.txt]
    exec tclsh [file join $root tools post.tcl] cell_im3 $scratch
} -returnCodes error -match glob -result {*no data file*}

# Tail current after a ramp that ends halfway up at 1 us (1 % after
# tau*ln(50)) and after an enable at 6 us (1 % after tau*ln(100)), each
# segment ending at its level times 200 uA; the long run sits at 200 uA.
proc startup_table {tauRamp tauEnable {rampLevel 1.0} {enableLevel 1.0} {columns {itail tramp tenable tdisable}}} {
    set text " time $columns\n"
    for {set i 0} {$i < 10000} {incr i} {
        set t [expr {$i * 1e-9}]
        if {$t < 1e-6} {
            set current [expr {1e-4 * $t / 1e-6}]
        } elseif {$t < 5e-6} {
            set current [expr {2e-4 * $rampLevel - 1e-4 * exp(-($t - 1e-6) / $tauRamp)}]
        } elseif {$t < 6e-6} {
            set current 0.0
        } else {
            set current [expr {2e-4 * $enableLevel * (1 - exp(-($t - 6e-6) / $tauEnable))}]
        }
        set row [dict create itail $current tramp 1e-6 tenable 6e-6 tdisable 5e-6]
        append text " $t"
        foreach column $columns {
            append text " [dict get $row $column]"
        }
        append text "\n"
    }
    write_file startup.txt $text

    set text " time itail\n"
    for {set i 0} {$i <= 2000} {incr i} {
        append text " [expr {$i * 10e-9}] 2e-4\n"
    }
    write_file startup_long.txt $text
}

proc post_startup_run {} {
    global scratch root
    exec tclsh [file join $root tools post.tcl] startup $scratch
}

foreach {tauRamp tauEnable worst} {0.1e-6 0.3e-6 1.382 0.3e-6 0.1e-6 1.174} {
    test post-startup-$tauRamp "the slower segment sets settle_us, ramp tau $tauRamp" -body {
        startup_table $tauRamp $tauEnable
        set text [post_startup_run]
        regexp {settle_us = ([-0-9.e+]+)} $text -> settle
        regexp {itail_ref_ua = ([-0-9.e+]+)} $text -> reference
        list [near $settle $worst 0.01] [near $reference 200 1e-6]
    } -result {1 1}
}

test post-startup-low {a segment that settles flat 5 % low fails} -body {
    startup_table 0.1e-6 0.1e-6 1.0 0.95
    post_startup_run
} -returnCodes error -match glob -result {*enable segment ends -5.00 % from the long run*}

test post-startup-apart {segments each within 1 % of the long run but 1.6 % apart fail} -body {
    startup_table 0.1e-6 0.1e-6 1.008 0.992
    post_startup_run
} -returnCodes error -match glob -result {*ramp and enable segments differ by +1.61 %*}

test post-startup-column {a missing column fails} -body {
    startup_table 0.1e-6 0.1e-6 1.0 1.0 {itail tramp tdisable}
    post_startup_run
} -returnCodes error -match glob -result {*no vector tenable*}

test post-startup-long {a missing long run fails} -body {
    global scratch
    startup_table 0.1e-6 0.1e-6
    file delete [file join $scratch startup_long.txt]
    post_startup_run
} -returnCodes error -match glob -result {*no data file*}

# Common mode of three nodes: 5 mV kicks into nodes 1, 2 and 3 at 2.5, 3.0
# and 3.5 us, a 10 mV step of all three at 4.0 us, on a 1 ns grid.
proc cm_level {zeta node t} {
    set kick [kick_level [expr {2.0e-6 + 0.5e-6 * $node}] $zeta $t]
    return [expr {$kick + [step_level 4e-6 $zeta $t]}]
}

proc cm_table {code zeta} {
    set text " time cm1 cm2 cm3 tkick1 tkick2 tkick3 wkick tstep\n"
    for {set i 0} {$i < 4800} {incr i} {
        set t [expr {$i * 1e-9}]
        append text " $t"
        foreach node {1 2 3} {
            append text " [expr {1.2 + [cm_level $zeta $node $t]}]"
        }
        append text " 2.5e-6 3.0e-6 3.5e-6 21e-9 4.0e-6\n"
    }
    write_file cm_step_code$code.txt $text
}

foreach {zeta0 zeta15} {0.5 0.7 0.7 0.5} {
    test post-cm-$zeta0 "worst overshoot of both codes, zeta $zeta0 at code 0 and $zeta15 at code 15" -body {
        global scratch root
        cm_table 0 $zeta0
        cm_table 15 $zeta15
        set text [exec tclsh [file join $root tools post.tcl] cm_step $scratch]
        regexp {\novershoot_pct = ([-0-9.e+]+)} $text -> worst
        regexp {kick2_code15_overshoot_pct = ([-0-9.e+]+)} $text -> kick
        set expected [expr {100 * exp(-acos(-1) * $zeta15 / sqrt(1 - $zeta15 * $zeta15))}]
        list [near $worst 16.30 0.1] [near $kick $expected 0.1]
    } -result {1 1}
}

test post-cm-missing {a missing code run fails the post} -body {
    global scratch root
    file delete [file join $scratch cm_step_code15.txt]
    exec tclsh [file join $root tools post.tcl] cm_step $scratch
} -returnCodes error -match glob -result {*no data file*}

# ------------------------------------------------------------------
# odd-order fit
# ------------------------------------------------------------------

# sweep from -stop to stop with an offset and an even term that the fit
# must ignore
proc transfer {step stop terms} {
    set voltage {}
    set current {}
    set count [expr {int(round($stop / $step))}]
    for {set k -$count} {$k <= $count} {incr k} {
        set v [expr {$k * $step}]
        set i [expr {3e-6 + 2e-5 * $v * $v}]
        foreach {order g} $terms {
            set i [expr {$i + $g * pow($v, $order)}]
        }
        lappend voltage $v
        lappend current $i
    }
    return [list $voltage $current]
}

proc within {values expected tolerance} {
    foreach value $values reference $expected {
        if {abs($value - $reference) > $tolerance * abs($reference)} {
            return "$value against $reference"
        }
    }
    return ok
}

test fit-1 {cubic with gm1 0.27 mS and gm3 -0.13 mA/V3 read back within 1 %} -body {
    lassign [transfer 0.005 0.4 {1 2.7e-4 3 -1.3e-4}] voltage current
    within [measure::odd_fit $voltage $current 0.3 {1 3}] {2.7e-4 -1.3e-4} 0.01
} -result ok

test fit-2 {a positive gm3 reads positive, and a reversed sense reads negative gm1} -body {
    lassign [transfer 0.005 0.4 {1 2.7e-4 3 1.3e-4}] voltage current
    set plus [measure::odd_fit $voltage $current 0.3 {1 3}]
    lassign [transfer 0.005 0.4 {1 -2.7e-4 3 -1.3e-4}] voltage current
    set reversed [measure::odd_fit $voltage $current 0.3 {1 3}]
    list [within $plus {2.7e-4 1.3e-4} 0.01] [within $reversed {-2.7e-4 -1.3e-4} 0.01]
} -result {ok ok}

test fit-3 {fifth and seventh order read back in the order asked, either way round} -body {
    lassign [transfer 0.005 0.4 {1 2.7e-4 3 6e-5 5 -1.5e-3 7 3e-3}] voltage current
    list [within [measure::odd_fit $voltage $current 0.3 {1 3 5 7}] {2.7e-4 6e-5 -1.5e-3 3e-3} 0.01] \
         [within [measure::odd_fit $voltage $current 0.3 {7 5 3 1}] {3e-3 -1.5e-3 6e-5 2.7e-4} 0.01]
} -result {ok ok}

test fit-4 {the residual of a cubic fitted to a curve with a fifth-order term} -body {
    lassign [transfer 0.005 0.4 {1 2.7e-4 5 -1.5e-3}] voltage current
    set terms [measure::odd_fit $voltage $current 0.3 {1 3 5}]
    set exact [measure::fit_error $voltage $current 0.3 {1 3 5} $terms]
    set cubic [measure::fit_error $voltage $current 0.3 {1 3} [measure::odd_fit $voltage $current 0.3 {1 3}]]
    list [expr {$exact < 1e-9}] [expr {$cubic > 1e-3}]
} -result {1 1}

test fit-5 {a sweep without the mirror point is refused} -body {
    lassign [transfer 0.005 0.4 {1 2.7e-4}] voltage current
    measure::odd_fit [lreplace $voltage 30 30] [lreplace $current 30 30] 0.3 {1 3}
} -returnCodes error -match glob -result {*no point at*}

test fit-6 {a sweep shorter than the fit range is refused} -body {
    lassign [transfer 0.005 0.2 {1 2.7e-4}] voltage current
    measure::odd_fit $voltage $current 0.3 {1 3}
} -returnCodes error -match glob -result {*short of the fit range*}

test fit-7 {a garbled point, an even order and unequal lists are refused} -body {
    lassign [transfer 0.005 0.4 {1 2.7e-4}] voltage current
    list [catch {measure::odd_fit $voltage [lreplace $current 5 5 1.x] 0.3 {1 3}} message] \
         [string match *numbers* $message] \
         [catch {measure::odd_fit $voltage $current 0.3 {1 2}}] \
         [catch {measure::odd_fit $voltage [lrange $current 1 end] 0.3 {1 3}}]
} -result {1 1 1 1}

# capacitance against DC input of a charge with known odd terms, with an
# odd part that the fit must ignore
proc capacitance {step stop terms} {
    set voltage {}
    set values {}
    set count [expr {int(round($stop / $step))}]
    for {set k -$count} {$k <= $count} {incr k} {
        set v [expr {$k * $step}]
        set c [expr {4e-15 * $v}]
        foreach {order q} $terms {
            set c [expr {$c + $order * $q * pow($v, $order - 1)}]
        }
        lappend voltage $v
        lappend values $c
    }
    return [list $voltage $values]
}

test charge-1 {charge terms of -88 fF, -0.30 pF/V2 and 1.4 pF/V4 read back within 1 %} -body {
    lassign [capacitance 0.025 0.2 {1 -8.8e-14 3 -3.0e-13 5 1.4e-12}] voltage values
    within [measure::charge_fit $voltage $values 0.2 {1 3 5}] {-8.8e-14 -3.0e-13 1.4e-12} 0.01
} -result ok

test charge-2 {a capacitance that falls with the input reads a negative cubic, one that rises a positive one} -body {
    lassign [capacitance 0.025 0.2 {1 3.7e-13 3 2.0e-13}] voltage values
    set rising [measure::charge_fit $voltage $values 0.2 {1 3}]
    lassign [capacitance 0.025 0.2 {1 3.7e-13 3 -2.0e-13}] voltage values
    set falling [measure::charge_fit $voltage $values 0.2 {1 3}]
    list [within $rising {3.7e-13 2.0e-13} 0.01] [within $falling {3.7e-13 -2.0e-13} 0.01]
} -result {ok ok}

test charge-3 {a garbled point, a missing mirror point and unequal lists are refused} -body {
    lassign [capacitance 0.025 0.2 {1 3.7e-13 3 2.0e-13}] voltage values
    list [catch {measure::charge_fit $voltage [lreplace $values 3 3 nan.x] 0.2 {1 3}} message] \
         [string match *numbers* $message] \
         [catch {measure::charge_fit [lreplace $voltage 2 2] [lreplace $values 2 2] 0.2 {1 3}} message] \
         [string match *mirror* $message] \
         [catch {measure::charge_fit $voltage [lrange $values 1 end] 0.2 {1 3}}]
} -result {1 1 1 1 1}

# current on a grid of DC inputs vid and outputs vod, from a transfer term
# that the output fit must take off and output terms {j k c} that it must
# read back
proc output_grid {step stop gm1 terms} {
    set vid {}
    set vod {}
    set current {}
    set count [expr {int(round($stop / $step))}]
    for {set a -$count} {$a <= $count} {incr a} {
        for {set b -$count} {$b <= $count} {incr b} {
            set x [expr {$a * $step}]
            set y [expr {$b * $step}]
            set i [expr {$gm1 * $x + 3e-5 * pow($x, 3)}]
            foreach {j k c} $terms {
                set i [expr {$i + $c * pow($x, $j) * pow($y, $k)}]
            }
            lappend vid $x
            lappend vod $y
            lappend current $i
        }
    }
    return [list $vid $vod $current]
}

test output-1 {output conductance -4.6 uS, its cubic and its change with vid^2 read back within 1 %} -body {
    lassign [output_grid 0.025 0.3 3e-4 {0 1 -4.6e-6 0 3 -1.7e-7 2 1 -1.5e-6 1 2 -4.8e-7}] vid vod current
    within [measure::output_fit $vid $vod $current 0.2 {{0 1} {0 3} {2 1} {1 2}}] \
        {-4.6e-6 -1.7e-7 -1.5e-6 -4.8e-7} 0.01
} -result ok

test output-2 {terms read back in the order asked, either way round, and a sign flip reads flipped} -body {
    lassign [output_grid 0.025 0.3 3e-4 {0 1 -4.6e-6 2 1 -1.5e-6 4 1 1.6e-5}] vid vod current
    set forward [measure::output_fit $vid $vod $current 0.2 {{0 1} {2 1} {4 1}}]
    set backward [measure::output_fit $vid $vod $current 0.2 {{4 1} {2 1} {0 1}}]
    lassign [output_grid 0.025 0.3 3e-4 {0 1 -4.6e-6 2 1 1.5e-6 4 1 -1.6e-5}] vid vod current
    set flipped [measure::output_fit $vid $vod $current 0.2 {{0 1} {2 1} {4 1}}]
    list [within $forward {-4.6e-6 -1.5e-6 1.6e-5} 0.01] [within $backward {1.6e-5 -1.5e-6 -4.6e-6} 0.01] \
         [within $flipped {-4.6e-6 1.5e-6 -1.6e-5} 0.01]
} -result {ok ok ok}

test output-3 {a garbled point, a missing vod = 0 point, an even term, a short sweep and unequal lists are refused} -body {
    lassign [output_grid 0.025 0.2 3e-4 {0 1 -4.6e-6}] vid vod current
    set zero [lsearch -exact $vod 0.0]
    list [catch {measure::output_fit $vid $vod [lreplace $current 7 7 1.x] 0.2 {{0 1}}} message] \
         [string match *three\ numbers* $message] \
         [catch {measure::output_fit [lreplace $vid $zero $zero] [lreplace $vod $zero $zero] \
                     [lreplace $current $zero $zero] 0.2 {{0 1}}} message] \
         [string match *vod\ =\ 0* $message] \
         [catch {measure::output_fit $vid $vod $current 0.2 {{1 1}}}] \
         [catch {measure::output_fit $vid $vod $current 0.3 {{0 1}}} message] \
         [string match *short* $message] \
         [catch {measure::output_fit $vid [lrange $vod 1 end] $current 0.2 {{0 1}}}]
} -result {1 1 1 1 1 1 1 1}

# ------------------------------------------------------------------
# summary
# ------------------------------------------------------------------

set passedCount $::tcltest::numTests(Passed)
set failedCount $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passedCount passed, $failedCount failed"
exit [expr {$failedCount > 0}]
