#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] post_tone.tcl]

namespace eval steprecord {}

# Gains of the short-step run against the long-step reference, step by step up to the first step
# at or past the reference's P1dB. Both runs must have stepped through the same powers.
proc steprecord::compare {short long} {
    set powers [dict get $long powers]
    if {$powers ne [dict get $short powers]} {
        rfpost::fail "the two runs stepped through different powers"
    }
    set p1db [dict get $long p1db]
    set rows {}
    set worst ""
    set worstPower ""
    foreach power $powers shortGain [dict get $short gains] longGain [dict get $long gains] {
        set difference [expr {$shortGain - $longGain}]
        lappend rows [list $power $shortGain $longGain $difference]
        if {$worst eq "" || abs($difference) > abs($worst)} {
            set worst $difference
            set worstPower $power
        }
        if {$power >= $p1db} {
            break
        }
    }
    dict create rows $rows worst_db $worst worst_dbm $worstPower \
        short_p1db [dict get $short p1db] long_p1db $p1db
}

proc steprecord::report {label comparison} {
    set lines [list "$label" [format "%8s %10s %10s %9s" dBm short long diff]]
    foreach row [dict get $comparison rows] {
        lassign $row power shortGain longGain difference
        lappend lines [format "%8.2f %10.3f %10.3f %+9.3f" $power $shortGain $longGain $difference]
    }
    lappend lines [format "P1dB %.3f dBm short, %.3f dBm long; largest difference %+.3f dB at %.2f dBm" \
        [dict get $comparison short_p1db] [dict get $comparison long_p1db] \
        [dict get $comparison worst_db] [dict get $comparison worst_dbm]]
    join $lines \n
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

if {[llength $argv] == 0 || [llength $argv] % 3 != 0} {
    puts stderr "usage: compression_record.tcl LABEL SHORT_RUN LONG_RUN ..."
    exit 2
}
if {[catch {
    foreach {label short long} $argv {
        set comparison [steprecord::compare [rfpost::compressionSteps $short] [rfpost::compressionSteps $long]]
        puts [steprecord::report $label $comparison]
        puts ""
    }
} message]} {
    puts stderr "compression_record.tcl: $message"
    exit 1
}
