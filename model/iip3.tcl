#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] testbench.tcl]

namespace eval iip3 {
    variable lowHz 24.1e9
    variable highHz 24.15e9
    variable firstDbm -50.0
    variable lastDbm -5.0
    variable stepDb 2.5
}

proc iip3::parameters {folder} {
    set params [rfpost::readParams [file join $folder model_parameters.txt]]
    set result {}
    foreach name {GAIN_DB NF_DB K3 K5 SEED} {
        dict set result $name [rfpost::param $params $name]
    }
    return $result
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
proc iip3::sweep {folder} {
    variable lowHz
    variable highHz
    variable firstDbm
    variable lastDbm
    variable stepDb
    set parameters [parameters $folder]
    dict set parameters NOISE_ON 0
    set scratch [file join $folder sweep]
    file mkdir $scratch
    set steps {}
    set count [expr {round(($lastDbm - $firstDbm) / $stepDb)}]
    for {set k 0} {$k <= $count} {incr k} {
        set dbm [expr {$firstDbm + $k * $stepDb}]
        lappend steps [modeltb::twoTone $scratch $parameters $lowHz $highHz $dbm]
    }
    list $parameters $steps
}

rfpost::run iip3 {
    if {[llength $argv] < 3} {
        rfpost::fail "usage: tclsh model/iip3.tcl MODEL_RUNS TWOTONE_RUNS CORNER..."
    }
    set argv [lassign $argv modelRuns twotoneRuns]

    # MODEL, EVERY CORNER
    set summary {}
    foreach corner $argv {
        set folder [file join $modelRuns spec model $corner]
        if {![file isdirectory $folder]} {
            rfpost::fail "no model run for $corner in $modelRuns"
        }
        lassign [iip3::sweep $folder] parameters steps
        puts "== model, $corner"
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
        set bench [iip3::benchFigure $folder iip3_dbm]
        puts [format "slopes %.3f (fundamental) and %.3f (IM3) from %.2f to %.2f dBm per tone, %d steps" \
            [dict get $fit fund_slope] [dict get $fit im3_slope] [dict get $fit first_dbm] \
            [dict get $fit last_dbm] [dict get $fit points]]
        puts [format "extrapolated IIP3 %.2f dBm, bench iip3_dbm %.2f dBm" [dict get $fit iip3_dbm] $bench]
        puts ""
        lappend summary [list $corner [dict get $fit iip3_dbm] $bench \
            [dict get $fit fund_slope] [dict get $fit im3_slope]]
    }

    # TRANSISTORS, TYPICAL
    puts "== transistors, typical (benches/twotone.spice)"
    set post [file join $twotoneRuns spec twotone typical post.log]
    set lines [rfpost::readLines $post]
    if {![llength [lsearch -all -regexp $lines {^iip3_dbm = }]]} {
        rfpost::fail "[file tail $post] in [file dirname $post] holds no iip3_dbm"
    }
    puts [string trimright [join $lines \n]]
    puts ""

    puts "== summary"
    puts "  corner            IIP3 sweep  IIP3 bench  fund slope  IM3 slope"
    foreach row $summary {
        puts [format "  %-16s %8.2f    %8.2f    %8.3f   %8.3f" {*}$row]
    }
    foreach row $summary {
        rfpost::figure iip3_[lindex $row 0]_dbm [lindex $row 1]
    }
}
