# ------------------------------------------------------------------
# post.tcl  Figures from the data a JUNCO bench wrote
# ------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc data {name} {
    global folder
    return [measure::read_table [file join $folder $name]]
}

# ------------------------------------------------------------------
# transient tones
# ------------------------------------------------------------------

proc window_end {table} {
    return [lindex [measure::scale $table] end]
}

proc post_function {} {
    set table [data function.txt]
    set time [measure::scale $table]
    set out [measure::column $table vod]
    set in [measure::column $table vid]
    set stop [window_end $table]
    set start [expr {$stop - 1e-6}]
    set pass [expr {[measure::tone $time $out 1e6 $start $stop] / [measure::tone $time $in 1e6 $start $stop]}]
    set alias [expr {[measure::tone $time $out 30e6 $start $stop] / [measure::tone $time $in 30e6 $start $stop]}]
    figure gain_1mhz_db [measure::db $pass]
    figure gain_30mhz_db [measure::db $alias]
    figure alias_rejection_db [measure::db [expr {$pass / $alias}]]
}

proc post_im3 {} {
    set table [data im3.txt]
    set stop [window_end $table]
    set im3 [measure::im3_dbc [measure::scale $table] [measure::column $table vod] \
                 4.0e6 4.4e6 [expr {$stop - 2.5e-6}] $stop]
    figure im3_dbc $im3
}

proc post_cell_im3 {} {
    foreach state {on off} {
        set table [data cell_$state.txt]
        set stop [window_end $table]
        set im3($state) [measure::im3_dbc [measure::scale $table] [measure::column $table vod] \
                             4.0e6 4.4e6 [expr {$stop - 2.5e-6}] $stop]
        figure im3_${state}_dbc $im3($state)
    }
    figure gain_db [expr {$im3(off) - $im3(on)}]
}

proc post_wake {} {
    set table [data wake.txt]
    set start [lindex [measure::column $table ten] 0]
    set settle [measure::settle_time [measure::scale $table] [measure::column $table vod] \
                    1e6 $start 0.01]
    figure settle_us [expr {$settle * 1e6}]
}

# ------------------------------------------------------------------
# start-up
# ------------------------------------------------------------------

# startup.txt: a supply ramp that ends at tramp with enable tied high, enable
# low at tdisable and high again at tenable. startup_long.txt: a separate
# enabled run, whose last microsecond sets the reference level.
proc post_startup {} {
    set table [data startup.txt]
    set time [measure::scale $table]
    set current [measure::column $table itail]
    set ramp [lindex [measure::column $table tramp] 0]
    set disable [lindex [measure::column $table tdisable] 0]
    set enable [lindex [measure::column $table tenable] 0]
    set end [lindex $time end]
    if {!($ramp < $disable && $disable < $enable && $enable < $end)} {
        error "startup events out of order"
    }

    set long [data startup_long.txt]
    set longTime [measure::scale $long]
    set longEnd [lindex $longTime end]
    set reference [measure::average $longTime [measure::column $long itail] \
                       [expr {$longEnd - 1e-6}] [expr {$longEnd + 1e-12}]]
    if {$reference <= 0} {
        error "no tail current in the long enabled run"
    }
    figure itail_ref_ua [expr {$reference * 1e6}]

    # final level of each segment, averaged over its last 0.5 us
    set segments [dict create ramp [list $ramp $disable] enable [list $enable [expr {$end + 1e-12}]]]
    set failures {}
    dict for {run span} $segments {
        lassign $span from to
        set final [measure::average $time $current [expr {$to - 0.5e-6}] $to]
        dict set finals $run $final
        set deviation [expr {100.0 * ($final / $reference - 1.0)}]
        figure itail_${run}_ua [expr {$final * 1e6}]
        figure level_${run}_pct $deviation
        if {abs($deviation) > 1.0} {
            lappend failures "the $run segment ends [format %+.2f $deviation] % from the long run"
        }
    }
    set disagreement [expr {100.0 * ([dict get $finals ramp] / [dict get $finals enable] - 1.0)}]
    figure level_ramp_enable_pct $disagreement
    if {abs($disagreement) > 1.0} {
        lappend failures "the ramp and enable segments differ by [format %+.2f $disagreement] %"
    }
    if {[llength $failures] > 0} {
        error [join $failures {; }]
    }

    set times {}
    dict for {run span} $segments {
        lassign $span from to
        lassign [measure::slice $time $current $from $to] t i
        set settle [measure::settle_level $t $i $from $reference 0.01]
        figure settle_${run}_us [expr {$settle * 1e6}]
        dict set times $run $settle
    }
    lassign [measure::highest $times] worst value
    figure settle_us [expr {$value * 1e6}]
}

# ------------------------------------------------------------------
# common-mode steps
# ------------------------------------------------------------------

# cm_step_codeK.txt: common mode of nodes 1 to 3, a kick of length wkick
# into node k at tkickk and a vcm step at tstep, in that order, the step to
# the end of the run.
proc post_cm_step {} {
    set window 100e-9
    set overshoots {}
    set settles {}
    foreach code {0 15} {
        set table [data cm_step_code$code.txt]
        set time [measure::scale $table]
        set events {}
        foreach column {tkick1 tkick2 tkick3 tstep} {
            lappend events [lindex [measure::column $table $column] 0]
        }
        lappend events [expr {[lindex $time end] + 1e-12}]
        for {set k 0} {$k < 4} {incr k} {
            if {!([lindex $events $k] < [lindex $events [expr {$k + 1}]])} {
                error "cm_step events out of order at code $code"
            }
        }

        set width [lindex [measure::column $table wkick] 0]

        set runs {}
        foreach node {1 2 3} {
            lappend runs kick${node}_code$code cm$node [expr {$node - 1}]
        }
        foreach node {1 2 3} {
            lappend runs step_node${node}_code$code cm$node 3
        }
        foreach {name column index} $runs {
            set start [lindex $events $index]
            set stop [lindex $events [expr {$index + 1}]]
            set values [measure::column $table $column]
            if {$index < 3} {
                set response [measure::kick_response $time $values $start $width $stop $window 0.02]
            } else {
                set response [measure::step_response $time $values $start $stop $window 0.02]
            }
            figure ${name}_overshoot_pct [dict get $response overshoot]
            figure ${name}_settle_ns [expr {[dict get $response settle] * 1e9}]
            dict set overshoots $name [dict get $response overshoot]
            dict set settles $name [dict get $response settle]
        }
    }
    figure overshoot_pct [lindex [measure::highest $overshoots] 1]
    figure settle_ns [expr {[lindex [measure::highest $settles] 1] * 1e9}]
}

# ------------------------------------------------------------------
# loops
# ------------------------------------------------------------------

# Loop gain of one loop from its two injection runs: NAME_v.txt holds v(x)
# and v(y) of the driver and load sides, NAME_i.txt the series source's
# current with the shunt source driving.
proc loop_response {name} {
    set voltages [data ${name}_v.txt]
    set currents [data ${name}_i.txt]
    set frequency [measure::scale $voltages]
    if {$frequency ne [measure::scale $currents]} {
        error "post: the two runs of loop $name have different sweeps"
    }
    set names [dict get $voltages names]
    if {[llength $names] != 5 || [llength [dict get $currents names]] != 3} {
        error "post: loop $name needs two complex voltages and one complex current"
    }
    set driver [lindex $names 1]
    set load [lindex $names 3]
    set branch [lindex [dict get $currents names] 1]

    lassign [measure::divide \
                 [measure::column $voltages $driver] [measure::column $voltages $driver imag] \
                 [measure::column $voltages $load] [measure::column $voltages $load imag]] ratioRe ratioIm
    set drivenRe {}
    set drivenIm {}
    foreach re $ratioRe im $ratioIm {
        lappend drivenRe [expr {-$re}]
        lappend drivenIm [expr {-$im}]
    }

    # current into the load side is -i(series); into the driver side 1 + i(series)
    set driverRe {}
    set driverIm {}
    set loadRe {}
    set loadIm {}
    foreach re [measure::column $currents $branch] im [measure::column $currents $branch imag] {
        lappend driverRe [expr {1.0 + $re}]
        lappend driverIm $im
        lappend loadRe [expr {-$re}]
        lappend loadIm [expr {-$im}]
    }
    lassign [measure::divide $driverRe $driverIm $loadRe $loadIm] splitRe splitIm

    set tRe {}
    set tIm {}
    foreach dr $drivenRe di $drivenIm sr $splitRe si $splitIm {
        lassign [measure::loop_gain $dr $di $sr $si] re im
        lappend tRe $re
        lappend tIm $im
    }
    return [list $frequency $tRe $tIm]
}

# Figures of one loop; returns its phase margin.
proc loop_margin {name} {
    set stability [measure::phase_margin {*}[loop_response $name]]
    set crossings [dict get $stability crossings]
    set index 0
    foreach crossing $crossings {
        lassign $crossing f margin
        incr index
        figure ${name}_gm${index}_db $margin
        figure ${name}_gm${index}_mhz [expr {$f / 1e6}]
    }
    if {[llength $crossings] > 0} {
        figure ${name}_gm_db [lindex [measure::worst_gain_margin $crossings] 1]
    }
    figure ${name}_encirclements [dict get $stability encirclements]
    figure ${name}_ugf_mhz [expr {[dict get $stability ugf] / 1e6}]
    figure ${name}_pm_deg [dict get $stability pm]
    return [dict get $stability pm]
}

# Every loop is read before a failure is raised, so that the log holds the
# figures of the others.
proc post_loops {names {worstName pm_deg}} {
    set margins {}
    set failures {}
    foreach name $names {
        if {[catch {loop_margin $name} margin]} {
            puts stderr "post: loop $name: $margin"
            lappend failures $name
            continue
        }
        dict set margins $name $margin
    }
    if {[llength $failures] > 0} {
        error "no margin for [join $failures {, }]"
    }
    lassign [measure::lowest $margins] worst value
    figure $worstName $value
}

proc post_cmfb_loop {} {
    post_loops {node1_code0 node1_code15 node2_code0 node2_code15 \
                node3_code0 node3_code15 replica_code0 replica_code15}
}

proc post_replica_loop {} {
    post_loops {tail_code0 tail_code15}
    post_loops {mirror} mirror_pm_deg
    post_loops {follower} follower_pm_deg
}

proc post_loop_known {} {
    post_loops {loop_known}
}

# ------------------------------------------------------------------
# main
# ------------------------------------------------------------------

set bench [lindex $argv 0]
if {[llength $argv] > 1} {
    set folder [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    puts stderr "post: no data folder (give one or set SIGNOFF_DIR)"
    exit 2
}
if {[info commands post_$bench] eq {}} {
    puts stderr "post: no figures are defined for bench '$bench'"
    exit 2
}
if {[catch {post_$bench} message]} {
    puts stderr "post: $bench: $message"
    exit 1
}
