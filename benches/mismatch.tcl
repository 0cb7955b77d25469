#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] post_spread.tcl]

set row isolation_mismatch
set bench sparam
set limit -30.0

try {
    if {[llength $argv] < 3} {
        rfpost::fail "usage: tclsh benches/mismatch.tcl FOLDER SAMPLES CORNER ..."
    }
    set corners [lassign $argv folder count]
    if {![string is integer -strict $count] || $count < 2} {
        rfpost::fail "sample count must be a whole number of at least 2, got \"$count\""
    }
    if {![file isdirectory $folder]} {
        rfpost::fail "run folder $folder does not exist"
    }

    # SAMPLES
    set values [rfpost::readValues [file join $folder spec values.csv]]
    set samples [rfpost::sampleValues $values $row $corners $count]
    set netlists [file join $folder netlists]
    if {[file exists [file join $netlists remneut_core.spice]]} {
        set core extracted
    } elseif {[file exists [file join $netlists remneut_core.schematic.spice]]} {
        set core schematic
    } else {
        rfpost::fail "no netlist of remneut_core in $netlists"
    }

    # SPREAD PER CORNER
    set lines {}
    foreach corner $corners {
        set figures [rfpost::spread [dict get $samples $corner] $limit]
        set sample [dict get $figures sample]
        set seed [rfpost::deckSeed [file join $folder spec $bench ${corner}_sample_$sample run.sp]]
        lappend lines [format "| %s | %.2f | %d | %d | %.2f | %.2f | %d of %d |" $corner \
            [dict get $figures worst] $sample $seed [dict get $figures mean] [dict get $figures sigma] \
            [dict get $figures over] $count]
    }
} trap {RFPOST FAIL} message {
    puts stderr "mismatch: $message"
    exit 1
}

# RECORD
puts "Row $row ($bench.sdd12_db, largest |Sdd12| from 24.0 to 24.25 GHz), $count samples at each corner,"
puts "from [file join $folder spec values.csv], remneut_core $core."
puts ""
puts "| Corner | Worst (dB) | Sample | Seed | Mean (dB) | Sigma (dB) | Over [format %g $limit] dB |"
puts "|---|---|---|---|---|---|---|"
puts [join $lines \n]
