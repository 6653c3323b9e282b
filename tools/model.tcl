# ------------------------------------------------------------------
# model.tcl  Verilog-A filter fitted to the cell at one corner
# ------------------------------------------------------------------
# Runs as a signoff command bench: tclsh tools/model.tcl MODE, where MODE is
# agreement, sweep, blocker or blocker_transistor.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# ------------------------------------------------------------------ settings
# The input cell sees the sum of both tones, 0.2 V at 200 mVpp each, and the
# fit spans exactly that. The auxiliary pair leaves gm3 and gm5 of opposite
# sign and similar weight there, so gm7 is needed to hold the shape. The
# sweep fits each amplitude over its own swing.
set fitRange       0.2
set fitOrders      {1 3 5 7}
set sweepPeaks     {0.025 0.05 0.075 0.1 0.15 0.2 0.25 0.3}

# The sweep runs the transistor filter at these peaks too, the first at the
# im3 test's 200 mVpp, whose code every model run takes.
set checkPeaks     {0.1 0.05 0.15}

# The charge terms come from AC runs at DC inputs spaced by this step over
# the fit range; the sweep's finer step leaves eight points in its
# narrowest range of 0.05 V.
set inputStep      0.025
set sweepStep      0.00625

# The output terms come from DC sweeps of the differential output at DC
# inputs, on a grid over each fit range with this many steps on each side
# of zero in both; {0 1} is the DC output conductance, fitted so that it
# biases no other term and printed beside the AC figure that the model
# takes. A DC point of the extracted cell takes about 0.3 s, so the sweep's
# eight ranges take a coarser grid each.
set outputTerms    {{0 1} {0 3} {0 5} {1 2} {2 1} {1 4} {2 3} {3 2} {4 1}}
set outputHalf     8
set sweepOutputHalf 4
set window         2.5e-6
set blockerWindow  2.4e-6

# ------------------------------------------------------------------ environment
proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "model: $name is not set; run this script through signoff"
    }
    return $::env($name)
}

set root    [pwd]
set folder  [setting SIGNOFF_DIR]
set header  [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set osdi    [file join $root build model junco_gm.osdi]
set source  [file join $root model junco_gm.va]

if {![file readable $osdi]} {
    error "model: $osdi is missing; run make model"
}
if {[file mtime $osdi] < [file mtime $source]} {
    error "model: $osdi is older than $source; run make model"
}

# every deck writes its data where it runs
cd $folder

# ------------------------------------------------------------------ files and runs
proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ngspice exits 0 after many failures, so the log is read as well.
proc run_deck {name text} {
    global folder
    write_text [file join $folder $name.sp] $text
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b [file join $folder $name.sp] > $log 2>@1} message]} {
        error "model: ngspice failed on $name.sp: $message"
    }
    set output [read_text $log]
    foreach pattern {{simulation\(s\) aborted} {[Ee]rror[: ]} {[Ff]atal} {no such vector} {singular matrix} {Timestep too small}} {
        if {[regexp -line -- ".*$pattern.*" $output line]} {
            error "model: $name.sp: $line"
        }
    }
    return $output
}

proc echoed {output name} {
    if {![regexp -line "^$name = (\[-+0-9.eE\]+)\$" $output -> value]} {
        error "model: the run printed no $name"
    }
    return $value
}

proc table {name} {
    global folder
    return [measure::read_table [file join $folder $name]]
}

proc deck_head {title} {
    global header netlist
    return "* $title\n.include $header\n.include $netlist\n"
}

# ------------------------------------------------------------------ cell runs
# DC points from -range to range in steps that divide it.
proc grid {range step name} {
    set count [expr {int(round($range / $step))}]
    if {$count < 1 || abs($count * $step - $range) > 1e-9 * $range} {
        error "model: the $name step $step does not divide the fit range $range"
    }
    set points {}
    for {set index -$count} {$index <= $count} {incr index} {
        lappend points [expr {$index * $step}]
    }
    return $points
}

# One cell on the replica and bias of the filter, its outputs held at vcm.
# The DC sweep gives the odd terms, DC sweeps of the differential output at
# DC inputs the output terms, differential output drive the output
# conductance and node capacitance, common-mode drive the CMFB's hold, and
# input drive at DC inputs over the range the input capacitance and the
# charge terms of the input, the output and the tail line.
proc fit_cell {range orders step outputRanges outputHalf} {
    global root
    set points [grid $range $step input]
    set count [expr {[llength $points] / 2}]
    set input ""
    set index 0
    foreach v $points {
        append input "alter vdm dc = $v\nac dec 1 4meg 40meg\nwrdata fit_input_$index.txt i(vsensep) i(vsensen) i(vholdp) i(vholdn) i(vtsense)\n"
        incr index
    }
    set output ""
    set outputFiles {}
    foreach outputRange $outputRanges {
        set outputStep [expr {double($outputRange) / $outputHalf}]
        set index 0
        foreach v [grid $outputRange $outputStep output] {
            set file fit_out_[format %03d [expr {round(1000 * $outputRange)}]]_$index.txt
            append output "alter vdm dc = $v\ndc vod -$outputRange [expr {$outputRange + $outputStep / 2}] $outputStep\nlet idiff = (i(vholdp) - i(vholdn)) / 2\nwrdata $file idiff\n"
            dict lappend outputFiles $outputRange $v $file
            incr index
        }
    }
    set text [deck_head "JUNCO model fit, one transconductor on its bias chain"]
    append text [string map [list @ROOT@ $root @RANGE@ [expr {$range * 1.2}] @INPUT@ $input @OUTPUT@ $output] {
.include @ROOT@/benches/lib/fixture.sp

vdd      vdd   0     {vdd}
vdm      dm    0     dc 0 ac 0
edrivep  drvp  vcm   dm 0  0.5
edriven  drvn  vcm   dm 0 -0.5
vsensep  drvp  vinp  0
vsensen  drvn  vinn  0
ven      en    0     {vdd}
vauxen   auxen 0     {vdd}

xbias    ibias en vbn vbp vdd 0 junco_bias
xrep     vcm tail tail vaux rcmo rcmo emirror emirror auxd auxd vbn vbp en vdd 0 junco_replica
xdut     vinp vinn outp outn vcm cmfb cmfb celltail vaux vbn en auxen vdd 0 junco_ota
vholdp   outp  holdp dc 0 ac 0
vholdn   outn  holdn dc 0 ac 0
* differential output drive for the output terms, 0 V except in their sweeps
vod      od    0     dc 0
eodp     holdp vcm   od 0  0.5
eodn     holdn vcm   od 0 -0.5

* the cell's tail gate follows the replica through a sense source, which
* also steps it and drives it without disturbing the replica loop
etail    tailcopy 0  tail 0 1
vtsense  tailcopy celltail dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tail_op = v(tail)
echo "tail_op = $&tail_op"

dc vdm -@RANGE@ @RANGE@ 0.005
let idiff = (i(vholdp) - i(vholdn)) / 2
wrdata fit_dc.txt idiff

@OUTPUT@alter vdm dc = 0
alter vod dc = 0

alter vdm dc = 0.01
dc vtsense -0.005 0.005 0.005
let idiff = (i(vholdp) - i(vholdn)) / 2
wrdata fit_tail.txt idiff
alter vdm dc = 0

alter @vholdp[acmag] = 0.5
alter @vholdn[acmag] = -0.5
ac dec 1 100k 10meg
wrdata fit_output.txt i(vholdp)

alter @vholdn[acmag] = 0.5
ac dec 1 100k 10meg
wrdata fit_common.txt i(vholdp)

alter @vholdp[acmag] = 0
alter @vholdn[acmag] = 0
alter @vdm[acmag] = 1
@INPUT@alter vdm dc = 0
alter @vdm[acmag] = 0
alter @vtsense[acmag] = 1
ac dec 1 4meg 40meg
wrdata fit_tail_ac.txt i(vtsense)
echo "fit_done = 1"
.endc
.end
}]
    set output [run_deck fit $text]
    echoed $output fit_done

    # the DC sweep, kept for the odd terms of any range within it
    set sweep [table fit_dc.txt]
    set parameters [dict create orders $orders \
                        voltage [measure::scale $sweep] current [measure::column $sweep idiff]]

    # the output sweeps of each range, kept for that range's output terms
    set sweeps [dict create]
    dict for {outputRange files} $outputFiles {
        set outVid {}
        set outVod {}
        set outCurrent {}
        foreach {v file} $files {
            set run [table $file]
            foreach y [measure::scale $run] i [measure::column $run idiff] {
                lappend outVid $v
                lappend outVod $y
                lappend outCurrent $i
            }
        }
        dict set sweeps [range_key $outputRange] [list $outVid $outVod $outCurrent]
    }
    dict set parameters outputSweeps $sweeps

    # admittances: the sources drive 0.5 V on each pin, and a cell that
    # loads the pin draws current out of the source
    set pi [expr {acos(-1.0)}]
    foreach {file name} {fit_output.txt vholdp fit_common.txt vholdp} {
        set run [table $file]
        set f [measure::scale $run]
        set re [measure::column $run i($name)]
        set im [measure::column $run i($name) imag]
        set admittance($file) [list [expr {[lindex $re 0] / 0.5}] \
                                   [expr {[lindex $im end] / (2 * $pi * [lindex $f end] * 0.5)}]]
    }
    dict set parameters gout [expr {-[lindex $admittance(fit_output.txt) 0]}]
    dict set parameters cout [expr {-[lindex $admittance(fit_output.txt) 1]}]
    dict set parameters gcm  [expr {-[lindex $admittance(fit_common.txt) 0]}]

    # input capacitance of one pin, and the charges at 4 MHz with the pair
    # steered by a DC input
    set runs [input_runs $points]
    dict set parameters runs $runs
    dict set parameters cin [expr {2 * [lindex [dict get $runs input] $count]}]

    # tail gate capacitance, and the change of gm1 with a step of the line
    set run [table fit_tail_ac.txt]
    dict set parameters ctail [expr {-[lindex [measure::column $run i(vtsense) imag] 0] \
                                         / (2 * $pi * [lindex [measure::scale $run] 0])}]
    set run [table fit_tail.txt]
    set step [measure::scale $run]
    set gm [measure::column $run idiff]
    if {[llength $step] != 3} {
        error "model: the tail step holds [llength $step] points, not 3"
    }
    set slope [expr {-([lindex $gm 2] - [lindex $gm 0]) / ([lindex $step 2] - [lindex $step 0]) / 0.01}]
    dict set parameters ktail [expr {$slope / ([lindex $gm 1] / 0.01)}]
    dict set parameters vtail0 [echoed $output tail_op]
    foreach name {gout cout gcm cin ctail} {
        if {[dict get $parameters $name] <= 0} {
            error "model: fitted $name [dict get $parameters $name] is not positive"
        }
    }
    return [fit_over $parameters $range]
}

# The model's output terms, all but go01, whose part the AC gout takes.
proc output_parameters {} {
    set names {}
    foreach term $::outputTerms {
        set name go[join $term ""]
        if {$name ne "go01"} {
            lappend names $name
        }
    }
    return $names
}

# A fit range as a key, to the micro-volt.
proc range_key {range} {
    return [expr {round(1e6 * $range)}]
}

# The odd terms, the output terms and the charge terms over one input
# range, from the DC sweeps and the AC points that fit_cell kept.
proc fit_over {parameters range} {
    global outputTerms
    set orders [dict get $parameters orders]
    set voltage [dict get $parameters voltage]
    set current [dict get $parameters current]
    set terms [measure::odd_fit $voltage $current $range $orders]
    dict set parameters range $range
    dict set parameters error [measure::fit_error $voltage $current $range $orders $terms]
    foreach k $orders g $terms {
        dict set parameters gm$k $g
    }
    if {[dict get $parameters gm1] <= 0} {
        error "model: fitted gm1 [dict get $parameters gm1] is not positive; the current sense is reversed"
    }
    set key [range_key $range]
    if {![dict exists $parameters outputSweeps $key]} {
        error "model: no output sweeps over the fit range $range"
    }
    lassign [dict get $parameters outputSweeps $key] outVid outVod outCurrent
    foreach term $outputTerms c [measure::output_fit $outVid $outVod $outCurrent $range $outputTerms] {
        dict set parameters go[join $term ""] $c
    }
    # per side, the output draws gout V(outp, vcm) = gout vod / 2 from the pin
    dict set parameters gout_dc [expr {-2 * [dict get $parameters go01]}]
    return [dict merge $parameters [charge_terms [dict get $parameters runs] $range $orders]]
}

# Capacitances per unit differential input at each DC point: the
# differential output current gives the transcapacitance, the differential
# input current the input's, and the tail sense the charge drawn from the
# tail line.
proc input_runs {points} {
    set pi [expr {acos(-1.0)}]
    set runs [dict create points $points output {} input {} tail {}]
    set index 0
    foreach v $points {
        set run [table fit_input_$index.txt]
        set omega [expr {2 * $pi * [lindex [measure::scale $run] 0]}]
        set part {}
        foreach name {vsensep vsensen vholdp vholdn vtsense} {
            dict set part $name [lindex [measure::column $run i($name) imag] 0]
        }
        dict lappend runs output [expr {([dict get $part vholdp] - [dict get $part vholdn]) / (2 * $omega)}]
        dict lappend runs input  [expr {([dict get $part vsensep] - [dict get $part vsensen]) / (2 * $omega)}]
        dict lappend runs tail   [expr {[dict get $part vtsense] / $omega}]
        incr index
    }
    return $runs
}

# The output's charge is ct1 vid + qt3 vid^3 + ..., the input's beyond its
# linear part (cin on each pin) qi3 vid^3 + ..., both fitted from their
# capacitances over the range; the tail charge goes as qtail vid^2, so its
# slope against vid is 2 qtail vid.
proc charge_terms {runs range orders} {
    set points [dict get $runs points]
    set terms [dict create]
    foreach k $orders q [measure::charge_fit $points [dict get $runs output] $range $orders] {
        dict set terms [expr {$k == 1 ? "ct1" : "qt$k"}] $q
    }
    foreach k $orders q [measure::charge_fit $points [dict get $runs input] $range $orders] {
        if {$k != 1} {
            dict set terms qi$k $q
        }
    }
    lassign [measure::odd_fit $points [dict get $runs tail] $range {1}] slope
    dict set terms qtail [expr {$slope / 2.0}]
    return $terms
}

proc print_fit {parameters} {
    figure fit_range_v [dict get $parameters range]
    figure fit_error_pct [expr {100 * [dict get $parameters error]}]
    foreach k [dict get $parameters orders] {
        figure gm${k}_ma_v$k [expr {1e3 * [dict get $parameters gm$k]}]
    }
    figure gout_us [expr {1e6 * [dict get $parameters gout]}]
    figure gout_dc_us [expr {1e6 * [dict get $parameters gout_dc]}]
    figure gcm_ms  [expr {1e3 * [dict get $parameters gcm]}]
    figure cout_ff [expr {1e15 * [dict get $parameters cout]}]
    figure cin_ff  [expr {1e15 * [dict get $parameters cin]}]
    figure ctail_ff [expr {1e15 * [dict get $parameters ctail]}]
    foreach k [dict get $parameters orders] {
        if {$k == 1} {
            figure ct1_ff [expr {1e15 * [dict get $parameters ct1]}]
        } else {
            figure qt${k}_fc_v$k [expr {1e15 * [dict get $parameters qt$k]}]
            figure qi${k}_fc_v$k [expr {1e15 * [dict get $parameters qi$k]}]
        }
    }
    figure qtail_fc_v2 [expr {1e15 * [dict get $parameters qtail]}]
    foreach name [output_parameters] {
        figure ${name}_ua [expr {1e6 * [dict get $parameters $name]}]
    }
    figure ktail_per_v [dict get $parameters ktail]
    figure vtail0_v [dict get $parameters vtail0]
}

# ------------------------------------------------------------------ filters
# The model filter is the top netlist with every junco_ota replaced by the
# Verilog-A cell, on the same replica and bias, whose tail line couples the
# cells.
proc model_netlist {parameters} {
    global root
    set text [read_text [file join $root netlist junco.spice]]
    set cells [regsub -all -line {^(XGM_\S+ .*) junco_ota$} $text {\1 junco_gm_cell} text]
    if {$cells != 5} {
        error "model: found $cells transconductors in the top netlist, not 5"
    }

    set card ".model junco_gm_model junco_gm"
    foreach k [dict get $parameters orders] {
        append card " gm$k=[dict get $parameters gm$k]"
        if {$k == 1} {
            append card " ct1=[dict get $parameters ct1]"
        } else {
            append card " qt$k=[dict get $parameters qt$k] qi$k=[dict get $parameters qi$k]"
        }
    }
    foreach name {gout gcm cout cin ctail qtail ktail vtail0} {
        append card " $name=[dict get $parameters $name]"
    }
    foreach name [output_parameters] {
        append card " $name=[dict get $parameters $name]"
    }

    # The common-mode feedback nets keep a DC path to vss, because only the
    # cells drive them.
    return "$text
.subckt junco_gm_cell inp inn outp outn vcm cmo cmg vtail vaux vbn en auxen vdd vss
ngm   inp inn outp outn vcm vtail vss junco_gm_model
rcmo  cmo   vss 1g
rcmg  cmg   vss 1g
.ends junco_gm_cell
$card
"
}

# The im3 bench's own deck, with its tones and window, on either filter.
proc im3_deck {title netlistPath codeText peak output {low 4.0meg} {high 4.4meg} {probe ""}} {
    global root osdi
    set text [read_text [file join $root benches im3.sp]]
    set text [regsub {^[^\n]*\n} $text ""]
    set text [string map [list {$ROOT} $root] $text]
    set lib [file join $root netlist junco.spice]
    if {[string first ".include $lib" $text] < 0} {
        error "model: the im3 bench no longer includes $lib"
    }
    set text [string map [list ".include $lib" ".include $netlistPath"] $text]
    if {$codeText ne ""} {
        set choose ".include [file join $root benches lib choose_code.ctl]"
        if {[string first $choose $text] < 0} {
            error "model: the im3 bench no longer chooses its code by choose_code.ctl"
        }
        set text [string map [list $choose $codeText] $text]
    }
    foreach tone {vtone1 vtone2} frequency [list $low $high] default {4.0meg 4.4meg} {
        if {![regsub -line "^($tone .* sin\\(0) 0\\.1 $default\\)" $text "\\1 $peak $frequency)" text]} {
            error "model: the im3 bench's $tone is not a 0.1 V sine at $default"
        }
    }
    if {$probe ne ""} {
        set save "save v(voutp) v(voutn)"
        if {[string first $save $text] < 0} {
            error "model: the im3 bench no longer saves its outputs before its transient"
        }
        set text [string map [list $save "ac lin 1 $probe $probe
let gain_probe = mag(v(voutp) - v(voutn))
echo \"gain_probe = \$&gain_probe\"
$save"] $text]
    }
    if {[string first "wrdata im3.txt" $text] < 0} {
        error "model: the im3 bench no longer writes im3.txt"
    }
    set text [string map [list "wrdata im3.txt" "wrdata $output"] $text]
    return "[deck_head $title].control\npre_osdi $osdi\n.endc\n$text"
}

proc code_control {code} {
    set lines ".control\n"
    foreach bit {3 2 1 0} {
        append lines "alter vc$bit dc = [expr {(($code >> $bit) & 1) ? [setting SIGNOFF_VDD] : 0}]\n"
    }
    append lines "echo \"code = $code\"\n.endc\n"
    return $lines
}

proc im3_of {file} {
    global window
    set run [table $file]
    set time [measure::scale $run]
    set stop [lindex $time end]
    return [measure::im3_dbc $time [measure::column $run vod] 4.0e6 4.4e6 [expr {$stop - $window}] $stop]
}

# Product at 2 f1 - f2 referred to the input through the filter's gain there,
# against the input tone.
proc blocker_of {file gain peak} {
    global blockerWindow
    set run [table $file]
    set time [measure::scale $run]
    set stop [lindex $time end]
    set product [measure::tone $time [measure::column $run vod] 5.0e6 [expr {$stop - $blockerWindow}] $stop]
    return [measure::db [expr {$product / $gain / $peak}]]
}

proc blocker_run {name netlistPath codeText} {
    set output [run_deck $name [im3_deck "JUNCO out-of-band blocker IM3" $netlistPath $codeText 0.1 \
                                    $name.txt 20meg 35meg 5meg]]
    set gain [echoed $output gain_probe]
    return [list [echoed $output code] $gain [blocker_of $name.txt $gain 0.1]]
}

proc transistor_im3 {peak} {
    global root
    set name im3_transistor_[format %03d [expr {round(2000 * $peak)}]]
    set output [run_deck $name [im3_deck "JUNCO im3, transistor filter" \
                                    [file join $root netlist junco.spice] "" $peak $name.txt]]
    return [list [echoed $output code] [im3_of $name.txt]]
}

proc model_filter {parameters} {
    global folder
    set path [file join $folder model_filter.spice]
    write_text $path [model_netlist $parameters]
    return $path
}

proc model_im3 {parameters peak code} {
    set path [model_filter $parameters]
    set codeText [expr {$code eq "" ? "" : [code_control $code]}]
    set name im3_model_[format %03d [expr {round(2000 * $peak)}]]
    set output [run_deck $name [im3_deck "JUNCO im3, model filter" $path $codeText $peak $name.txt]]
    return [list [echoed $output code] [im3_of $name.txt]]
}

# ------------------------------------------------------------------ modes
proc agreement {} {
    global fitRange fitOrders inputStep outputHalf
    set parameters [fit_cell $fitRange $fitOrders $inputStep [list $fitRange] $outputHalf]
    print_fit $parameters
    lassign [transistor_im3 0.1] code transistor
    lassign [model_im3 $parameters 0.1 $code] - model
    figure code $code
    figure im3_transistor_dbc $transistor
    figure im3_model_dbc $model
    figure im3_error_db [expr {abs($model - $transistor)}]
}

# Each amplitude takes the odd terms and the charge terms fitted over its
# own input swing, as the agreement bench does at 200 mVpp, from one DC
# sweep and one set of AC points that cover all; the output terms of each
# come from output sweeps over its own range.
proc sweep {} {
    global fitOrders sweepPeaks sweepStep sweepOutputHalf checkPeaks
    set widest [expr {2 * [lindex $sweepPeaks end]}]
    set ranges {}
    foreach peak $sweepPeaks {
        lappend ranges [expr {2 * $peak}]
    }
    set parameters [fit_cell $widest $fitOrders $sweepStep $ranges $sweepOutputHalf]
    set code ""
    foreach peak $checkPeaks {
        lassign [transistor_im3 $peak] chosen transistor
        if {$code eq ""} {
            set code $chosen
            figure code $code
        } elseif {$chosen != $code} {
            error "model: the transistor filter chose code $chosen at $peak V and $code at [lindex $checkPeaks 0] V"
        }
        figure im3_transistor_[format %03d [expr {round(2000 * $peak)}]]_dbc $transistor
    }
    foreach peak $sweepPeaks {
        set parameters [fit_over $parameters [expr {2 * $peak}]]
        set name [format %03d [expr {round(2000 * $peak)}]]
        figure gm3_${name}_ma_v3 [expr {1e3 * [dict get $parameters gm3]}]
        lassign [model_im3 $parameters $peak $code] - model
        figure im3_model_${name}_dbc $model
    }
}

proc blocker {} {
    global fitRange fitOrders inputStep outputHalf
    set parameters [fit_cell $fitRange $fitOrders $inputStep [list $fitRange] $outputHalf]
    print_fit $parameters
    lassign [blocker_run blocker_model [model_filter $parameters] ""] code gain im3
    figure code $code
    figure gain_5mhz_db [measure::db $gain]
    figure blocker_model_dbc $im3
}

proc blocker_transistor {} {
    global root
    lassign [blocker_run blocker_transistor [file join $root netlist junco.spice] ""] code gain im3
    figure code $code
    figure gain_5mhz_db [measure::db $gain]
    figure blocker_transistor_dbc $im3
}

if {$argc != 1 || [lindex $argv 0] ni {agreement sweep blocker blocker_transistor}} {
    puts stderr "usage: tclsh tools/model.tcl agreement|sweep|blocker|blocker_transistor"
    exit 2
}
if {[catch {[lindex $argv 0]} message]} {
    puts stderr $message
    exit 1
}
