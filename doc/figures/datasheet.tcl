#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] .. .. benches post_touchstone.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. benches post_tone.tcl]

set figuresDir [file dirname [file normalize [info script]]]

proc writeColumns {path heading rows} {
    set text "# $heading\n"
    foreach row $rows {
        append text [join [lmap value $row {format %.6f $value}] " "]\n
    }
    rfpost::writeText $path $text
}

try {
    set dataOnly [expr {[lindex $argv 0] eq "--data-only"}]
    if {$dataOnly} {
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] < 4} {
        rfpost::fail "usage: tclsh doc/figures/datasheet.tcl ?--data-only? TOUCHSTONES COMPRESSION DATA CORNER ..."
    }
    set corners [lassign $argv touchstones compression data]

    # gnuplot is looked for first, so a missing one fails before any work.
    set gnuplot [expr {[info exists env(GNUPLOT)] ? $env(GNUPLOT) : "gnuplot"}]
    if {!$dataOnly && [auto_execok $gnuplot] eq ""} {
        rfpost::fail "$gnuplot not found (Debian's gnuplot-nox)"
    }
    file mkdir $data

    # MIXED MODE
    foreach corner $corners {
        set path [file join $touchstones remneut_$corner.s4p]
        set rows [lmap row [rfpost::mixedModeDb [rfpost::readTouchstone $path]] {
            lreplace $row 0 0 [expr {[lindex $row 0] / 1e9}]
        }]
        writeColumns [file join $data sparam_$corner.dat] "frequency_ghz sdd21_db sdd12_db sdd11_db" $rows
    }

    # COMPRESSION
    set points {}
    foreach corner $corners {
        set steps [rfpost::compressionSteps [file join $compression $corner]]
        set rows [lmap power [dict get $steps powers] gain [dict get $steps gains] {
            list $power $gain [expr {$power + $gain}]
        }]
        writeColumns [file join $data compression_$corner.dat] "input_dbm gain_db output_dbm" $rows
        lappend points [list [dict get $steps p1db] [expr {[lindex [dict get $steps gains] 0] - 1.0}]]
    }
    writeColumns [file join $data p1db.dat] "input_dbm gain_db, one row per corner in the given order" $points

    # PLOTS
    if {!$dataOnly} {
        set settings "data='$data'; figures='$figuresDir'; corners='$corners'"
        if {[catch {exec $gnuplot -e $settings [file join $figuresDir datasheet.gp] 2>@1} message]} {
            rfpost::fail "gnuplot failed: $message"
        }
    }
} trap {RFPOST FAIL} message {
    puts stderr "datasheet: $message"
    exit 1
}
