# ------------------------------------------------------------------
# capbank.tcl  Netlists of the three capacitor banks
# ------------------------------------------------------------------

# ------------------------------------------------------------------ sizes
# Unit sides and fixed units set by AC runs of the whole filter with every
# cell extracted. The switched unit is as large as the 4 % step allows at
# the high-capacitor corners (3.8 %), so that the banks span the corners and
# every crossing of temperature, supply and passives, and the fixed part
# centres code 0 at ss and 85 C against code 15 at ff and -20 C.
# Bank 1 loads node 1, bank 2 node 2 and bank 3 the output.
#   cell             side    nfix  ngnd  wsw  wpad
set banks {
    junco_capbank1   11.44   6     0     3    6
    junco_capbank2   15.95   7     0     6    6
    junco_capbank3   11.46   4     1     3    6
}

# ------------------------------------------------------------------ arguments
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tools/capbank.tcl CELL SOURCE TARGET"
    exit 2
}
lassign $argv cell source target
foreach {bank side nfix ngnd wsw wpad} $banks {
    if {$bank eq $cell} { array set size [list side $side nfix $nfix ngnd $ngnd wsw $wsw wpad $wpad] }
}
if {![info exists size]} { error "$cell is not in the table of banks" }

# ------------------------------------------------------------------ read
# continuation lines are joined, so that every device is one line
set file [open $source]
set lines {}
foreach line [split [read $file] \n] {
    if {[string match +* $line] && [llength $lines]} {
        lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
    } else {
        lappend lines $line
    }
}
close $file

# ------------------------------------------------------------------ sizes written in
proc evaluate {text} {
    global size
    set text [string trim $text ']
    set used 0
    foreach name [array names size] {
        incr used [regsub -all "\\m$name\\M" $text "double($size($name))" text]
    }
    if {!$used} { return {} }
    return [format %.6g [expr $text]]
}

set result {}
foreach line $lines {
    switch -glob -- $line {
        "**** begin user architecture code*" {
            # the schematic's defaults name the parameters of the bank
            foreach pair [lrange $line 5 end] {
                set name [lindex [split $pair =] 0]
                if {![info exists size($name)]} { error "$source: parameter $name is not in the table" }
            }
            continue
        }
        "**** end user architecture code" { continue }
        ".subckt junco_capbank *" {
            set line [regsub {^\.subckt junco_capbank } $line ".subckt $cell "]
        }
        ".ends" {}
        "X*" {
            foreach key {W L MF m} {
                if {[regexp " $key=('\[^'\]*'|\\S+)" $line - value]} {
                    set literal [evaluate $value]
                    if {$literal ne ""} {
                        set line [string map [list " $key=$value" " $key=$literal"] $line]
                    }
                }
            }
            # a device with no units is left out, as the layout has none
            if {[regexp { m=0(\s|$)} $line]} { continue }
        }
    }
    lappend result $line
}

if {![string match "*.subckt $cell *" [join $result \n]]} { error "$source: no .subckt junco_capbank" }

# ------------------------------------------------------------------ write
set file [open $target w]
puts $file [string trimright [join $result \n]]
close $file
