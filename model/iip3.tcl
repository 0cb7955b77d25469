#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] testbench.tcl]

namespace eval iip3 {
    variable lowHz 24.1e9
    variable highHz 24.15e9
    variable firstDbm -50.0
    variable lastDbm -5.0
    variable stepDb 2.5
}

# Parameters that a model bench run of the given state left in model_parameters.txt, with the
# state's set under plain names for the tables.
proc iip3::parameters {folder state} {
    set params [rfpost::readParams [file join $folder model_parameters.txt]]
    set lowgain [expr {[dict exists $params values LOWGAIN] ? [rfpost::param $params LOWGAIN] : 0}]
    if {$lowgain != ($state eq "low")} {
        rfpost::fail "model_parameters.txt in $folder holds LOWGAIN $lowgain, not a $state-gain run"
    }
    set suffix [expr {$state eq "low" ? "_LOW" : ""}]
    set model [dict create SEED [rfpost::param $params SEED] LOWGAIN $lowgain]
    set plain {}
    foreach name {GAIN_DB NF_DB K3 K5} {
        set value [rfpost::param $params $name$suffix]
        dict set model $name$suffix $value
        dict set plain $name $value
    }
    list $model $plain
}

proc iip3::benchFigure {folder name} {
    set path [file join $folder command.log]
    foreach line [rfpost::readLines $path] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return [rfpost::number $value "command.log $name"]
        }
    }
    rfpost::fail "[file tail $path] in $folder holds no $name"
}

# Noise is off, as in the bench's own two-tone run, so the low steps read the polynomial's IM3.
proc iip3::sweep {folder state} {
    variable lowHz
    variable highHz
    variable firstDbm
    variable lastDbm
    variable stepDb
    lassign [parameters $folder $state] parameters plain
    dict set parameters NOISE_ON 0
    set scratch [file join $folder sweep]
    file mkdir $scratch
    set steps {}
    set count [expr {round(($lastDbm - $firstDbm) / $stepDb)}]
    for {set k 0} {$k <= $count} {incr k} {
        set dbm [expr {$firstDbm + $k * $stepDb}]
        lappend steps [modeltb::twoTone $scratch $parameters $lowHz $highHz $dbm]
    }
    list $plain $steps
}

# The lines of a twotone post.log, which must hold its iip3_dbm
proc iip3::twotoneLog {folder} {
    set post [file join $folder post.log]
    set lines [rfpost::readLines $post]
    set found [lsearch -all -inline -regexp $lines {^iip3_dbm = }]
    if {[llength $found] != 1} {
        rfpost::fail "post.log in $folder holds [llength $found] iip3_dbm lines, not one"
    }
    regexp {^iip3_dbm = (.*)$} [lindex $found 0] -> text
    set value [rfpost::number [string trim $text] "post.log iip3_dbm"]
    list $lines $value
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

rfpost::run iip3 {
    if {[llength $argv] < 4} {
        rfpost::fail "usage: tclsh model/iip3.tcl MODEL_RUNS TWOTONE_HIGH TWOTONE_LOW CORNER..."
    }
    set argv [lassign $argv modelRuns twotoneHigh twotoneLow]
    set twotone [dict create high $twotoneHigh low $twotoneLow]

    # MODEL, EVERY CORNER AND STATE
    set summary {}
    foreach state {high low} bench {model model_low} {
        foreach corner $argv {
            set folder [file join $modelRuns spec $bench $corner]
            if {![file isdirectory $folder]} {
                rfpost::fail "no $bench run for $corner in $modelRuns"
            }
            lassign [iip3::sweep $folder $state] parameters steps
            puts "== model, $state gain, $corner"
            puts [format "gain %.3f dB, NF %.3f dB, k3 %.4g 1/V2, k5 %.4g 1/V4" [dict get $parameters GAIN_DB] \
                [dict get $parameters NF_DB] [dict get $parameters K3] [dict get $parameters K5]]
            puts "  Pin/tone  fund_low fund_high  im3_low im3_high     IIP3 (dBm)"
            set points {}
            foreach step $steps {
                dict with step {
                    puts [format "  %8.2f  %8.2f %9.2f %8.2f %8.2f %8.2f" \
                        $pin $fund_low $fund_high $im3_low $im3_high $iip3_dbm]
                    lappend points [dict create pin $pin fund [expr {min($fund_low, $fund_high)}] \
                        im3 [expr {max($im3_low, $im3_high)}]]
                }
            }
            set fit [modelfit::sweepIip3 $points]
            set benchIip3 [iip3::benchFigure $folder iip3_dbm]
            puts [format "slopes %.3f (fundamental) and %.3f (IM3) from %.2f to %.2f dBm per tone, %d steps" \
                [dict get $fit fund_slope] [dict get $fit im3_slope] [dict get $fit first_dbm] \
                [dict get $fit last_dbm] [dict get $fit points]]
            puts [format "extrapolated IIP3 %.2f dBm, bench iip3_dbm %.2f dBm" [dict get $fit iip3_dbm] $benchIip3]
            puts ""
            lappend summary [list $state $corner [iip3::benchFigure $folder gain_db] \
                [iip3::benchFigure $folder transistor_gain_db] [dict get $fit iip3_dbm] $benchIip3 \
                [dict get $fit fund_slope] [dict get $fit im3_slope]]
        }
    }

    # TRANSISTORS, TYPICAL
    set transistors {}
    foreach state {high low} {
        puts "== transistors, $state gain, typical (benches/twotone.spice)"
        lassign [iip3::twotoneLog [dict get $twotone $state]] lines value
        dict set transistors $state $value
        puts [string trimright [join $lines \n]]
        puts ""
    }

    puts "== summary"
    puts "  state  corner           model gain  transistor gain  IIP3 sweep  IIP3 bench  fund slope  IM3 slope"
    foreach row $summary {
        puts [format "  %-5s  %-16s %8.2f    %8.2f         %8.2f    %8.2f    %8.3f   %8.3f" {*}$row]
    }
    foreach state {high low} {
        puts [format "  %-5s  %-16s transistor two-tone IIP3 %.2f dBm" $state typical [dict get $transistors $state]]
    }
    foreach row $summary {
        lassign $row state corner
        rfpost::figure iip3_${state}_${corner}_dbm [lindex $row 4]
    }
    foreach state {high low} {
        rfpost::figure iip3_transistors_${state}_typical_dbm [dict get $transistors $state]
    }
}
