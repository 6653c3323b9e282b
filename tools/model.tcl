# ------------------------------------------------------------------
# model.tcl  Verilog-A filter fitted to the cell at one corner
# ------------------------------------------------------------------
# Runs as a signoff command bench: tclsh tools/model.tcl MODE, where MODE is
# agreement, sweep, blocker or blocker_transistor.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# ------------------------------------------------------------------ settings
# The input cell sees the sum of both tones, 0.2 V at 200 mVpp each. The
# auxiliary pair leaves gm3 and gm5 of opposite sign and similar weight
# there, so the fit runs half as far again and takes gm7 to hold the shape.
# The sweep reaches 0.6 V and takes its own, wider fit.
set fit(agreement) {range 0.3 orders {1 3 5 7}}
set fit(sweep)     {range 0.6 orders {1 3 5 7 9}}
set fit(blocker)   {range 0.3 orders {1 3 5 7}}
set sweepPeaks     {0.025 0.05 0.075 0.1 0.15 0.2 0.25 0.3}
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
# One cell on the replica and bias of the filter, its outputs held at vcm.
# The DC sweep gives the odd terms, differential output drive the output
# conductance and node capacitance, common-mode drive the CMFB's hold, and
# input drive the input capacitance.
proc fit_cell {range orders} {
    global root
    set text [deck_head "JUNCO model fit, one transconductor on its bias chain"]
    append text [string map [list @ROOT@ $root @RANGE@ [expr {$range * 1.2}]] {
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
xdut     vinp vinn outp outn vcm cmfb cmfb tail vaux vbn en auxen vdd 0 junco_ota
vholdp   outp  vcm   dc 0 ac 0
vholdn   outn  vcm   dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdm -@RANGE@ @RANGE@ 0.005
let idiff = (i(vholdp) - i(vholdn)) / 2
wrdata fit_dc.txt idiff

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
ac dec 1 100k 10meg
wrdata fit_input.txt i(vsensep)
echo "fit_done = 1"
.endc
.end
}]
    echoed [run_deck fit $text] fit_done

    # odd terms
    set sweep [table fit_dc.txt]
    set voltage [measure::scale $sweep]
    set current [measure::column $sweep idiff]
    set terms [measure::odd_fit $voltage $current $range $orders]
    set parameters [dict create range $range orders $orders \
                        error [measure::fit_error $voltage $current $range $orders $terms]]
    foreach k $orders g $terms {
        dict set parameters gm$k $g
    }
    if {[dict get $parameters gm1] <= 0} {
        error "model: fitted gm1 [dict get $parameters gm1] is not positive; the current sense is reversed"
    }

    # admittances: the sources drive 0.5 V on each pin, and a cell that
    # loads the pin draws current out of the source
    set pi [expr {acos(-1.0)}]
    foreach {file name} {fit_output.txt vholdp fit_common.txt vholdp fit_input.txt vsensep} {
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
    dict set parameters cin  [lindex $admittance(fit_input.txt) 1]
    foreach name {gout cout gcm cin} {
        if {[dict get $parameters $name] <= 0} {
            error "model: fitted $name [dict get $parameters $name] is not positive"
        }
    }
    return $parameters
}

proc print_fit {parameters} {
    figure fit_range_v [dict get $parameters range]
    figure fit_error_pct [expr {100 * [dict get $parameters error]}]
    foreach k [dict get $parameters orders] {
        figure gm${k}_ma_v$k [expr {1e3 * [dict get $parameters gm$k]}]
    }
    figure gout_us [expr {1e6 * [dict get $parameters gout]}]
    figure gcm_ms  [expr {1e3 * [dict get $parameters gcm]}]
    figure cout_ff [expr {1e15 * [dict get $parameters cout]}]
    figure cin_ff  [expr {1e15 * [dict get $parameters cin]}]
}

# ------------------------------------------------------------------ filters
# The model filter is the top netlist with every junco_ota replaced by the
# Verilog-A cell. The replica and the bias drive nothing in it, so they go.
proc model_netlist {parameters} {
    global root osdi
    set text [read_text [file join $root netlist junco.spice]]
    set cells [regsub -all -line {^(XGM_\S+ .*) junco_ota$} $text {\1 junco_gm_cell} text]
    if {$cells != 5} {
        error "model: found $cells transconductors in the top netlist, not 5"
    }
    # Their nets keep a DC path to vss, because some have no other driver.
    set held {}
    foreach instance {Xreplica Xbias} {
        if {[regexp -all -line "^$instance .*\$" $text] != 1} {
            error "model: the top netlist has no single $instance line"
        }
        regexp -line "^$instance (.*)\$" $text -> nodes
        regsub -line "^$instance .*\$" $text "" text
        foreach net [lrange $nodes 0 end-1] {
            if {$net ni {vdd vss} && $net ni $held} {
                lappend held $net
            }
        }
    }
    set holds ""
    foreach net $held {
        append holds "rhold_$net $net vss 1g\n"
    }
    set text [string map [list "\n.ends junco_core" "\n${holds}.ends junco_core"] $text]

    set card ".model junco_gm_model junco_gm"
    foreach k [dict get $parameters orders] {
        append card " gm$k=[dict get $parameters gm$k]"
    }
    foreach name {gout gcm cout cin} {
        append card " $name=[dict get $parameters $name]"
    }

        return "$text
.subckt junco_gm_cell inp inn outp outn vcm cmo cmg vtail vaux vbn en auxen vdd vss
ngm   inp inn outp outn vcm vss junco_gm_model
rcmo  cmo   vss 1g
rcmg  cmg   vss 1g
.ends junco_gm_cell
$card
"
}

# The im3 bench's own deck, with its tones and window, on either filter.
proc im3_deck {title netlistPath codeText peak output} {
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
    foreach tone {vtone1 vtone2} {
        if {![regsub -line "^($tone .* sin\\(0) 0\\.1 " $text "\\1 $peak " text]} {
            error "model: the im3 bench's $tone is not a 0.1 V sine"
        }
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

proc transistor_im3 {peak} {
    global root
    set name im3_transistor_[format %03d [expr {round(2000 * $peak)}]]
    set output [run_deck $name [im3_deck "JUNCO im3, transistor filter" \
                                    [file join $root netlist junco.spice] "" $peak $name.txt]]
    return [list [echoed $output code] [im3_of $name.txt]]
}

proc model_im3 {parameters peak code} {
    global folder
    set path [file join $folder model_filter.spice]
    write_text $path [model_netlist $parameters]
    set codeText [expr {$code eq "" ? "" : [code_control $code]}]
    set name im3_model_[format %03d [expr {round(2000 * $peak)}]]
    set output [run_deck $name [im3_deck "JUNCO im3, model filter" $path $codeText $peak $name.txt]]
    return [list [echoed $output code] [im3_of $name.txt]]
}

# ------------------------------------------------------------------ modes
proc agreement {} {
    global fit
    set parameters [fit_cell [dict get $fit(agreement) range] [dict get $fit(agreement) orders]]
    print_fit $parameters
    lassign [transistor_im3 0.1] code transistor
    lassign [model_im3 $parameters 0.1 $code] - model
    figure code $code
    figure im3_transistor_dbc $transistor
    figure im3_model_dbc $model
    figure im3_error_db [expr {abs($model - $transistor)}]
}

proc sweep {} {
    global fit sweepPeaks
    set parameters [fit_cell [dict get $fit(sweep) range] [dict get $fit(sweep) orders]]
    print_fit $parameters
    lassign [transistor_im3 0.1] code transistor
    figure code $code
    figure im3_transistor_200_dbc $transistor
    foreach peak $sweepPeaks {
        lassign [model_im3 $parameters $peak $code] - model
        figure im3_model_[format %03d [expr {round(2000 * $peak)}]]_dbc $model
    }
}

if {$argc != 1 || [lindex $argv 0] ni {agreement sweep blocker blocker_transistor}} {
    puts stderr "usage: tclsh tools/model.tcl agreement|sweep|blocker|blocker_transistor"
    exit 2
}
if {[catch {[lindex $argv 0]} message]} {
    puts stderr $message
    exit 1
}
