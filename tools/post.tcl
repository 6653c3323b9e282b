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

# One run: a supply ramp that ends at tramp, enable low at tdisable and
# high again at tenable. Each segment settles against its own last sample.
proc post_startup {} {
    set table [data startup.txt]
    set time [measure::scale $table]
    set current [measure::column $table itail]
    set ramp [lindex [measure::column $table tramp] 0]
    set disable [lindex [measure::column $table tdisable] 0]
    set enable [lindex [measure::column $table tenable] 0]
    if {!($ramp < $disable && $disable < $enable)} {
        error "startup events out of order"
    }

    set segments [dict create ramp [list $ramp $disable] enable [list $enable 1e9]]
    set times {}
    dict for {run span} $segments {
        lassign $span from to
        set t {}
        set i {}
        foreach x $time y $current {
            if {$x >= $from && $x < $to} {
                lappend t $x
                lappend i $y
            }
        }
        set settle [measure::settle_level $t $i $from 0.01]
        figure settle_${run}_us [expr {$settle * 1e6}]
        dict set times $run $settle
    }
    lassign [measure::highest $times] worst value
    figure settle_us [expr {$value * 1e6}]
}

# ------------------------------------------------------------------
# loops
# ------------------------------------------------------------------

# Phase margin of one loop from its two injection runs: NAME_v.txt holds
# v(x) and v(y) of the driver and load sides, NAME_i.txt the series
# source's current with the shunt source driving.
proc loop_margin {name} {
    set voltages [data ${name}_v.txt]
    set currents [data ${name}_i.txt]
    set frequency [measure::scale $voltages]
    if {[llength $frequency] != [llength [measure::scale $currents]]} {
        error "post: the two runs of loop $name have different sweeps"
    }
    set names [dict get $voltages names]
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
    return [measure::phase_margin $frequency $tRe $tIm]
}

proc post_loops {names {worstName pm_deg}} {
    set margins {}
    foreach name $names {
        lassign [loop_margin $name] crossing margin
        figure ${name}_ugf_mhz [expr {$crossing / 1e6}]
        figure ${name}_pm_deg $margin
        dict set margins $name $margin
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
