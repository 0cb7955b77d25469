#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] .. .. benches post_touchstone.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. benches post_tone.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. benches nfsweep.tcl]

set figuresDir [file dirname [file normalize [info script]]]

proc writeColumns {path heading rows} {
    set text "# $heading\n"
    foreach row $rows {
        append text [join [lmap value $row {format %.6f $value}] " "]\n
    }
    rfpost::writeText $path $text
}

# GAIN STATES
# The noise sweeps come from one signoff sim with --at lowgain=0,1, which names its folders
# CORNER_lowgain_0.0 and CORNER_lowgain_1.0. The compression bench runs as its rows ask, in
# folders CORNER and CORNER_lowgain_1.0, because a forced lowgain = 0 fails the low-gain row.
# Data and plots of the low-gain state end in _low.
set states {high 0 "" "" low 1 _low _lowgain_1.0}
set touchstoneNames {high remneut_%s.s4p low remneut_%s_lowgain.s4p}

try {
    set dataOnly [expr {[lindex $argv 0] eq "--data-only"}]
    if {$dataOnly} {
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] < 5} {
        rfpost::fail "usage: tclsh doc/figures/datasheet.tcl ?--data-only? TOUCHSTONES COMPRESSION NOISE DATA CORNER ..."
    }
    set corners [lassign $argv touchstones compression noise data]

    # gnuplot is looked for first, so a missing one fails before any work.
    set gnuplot [expr {[info exists env(GNUPLOT)] ? $env(GNUPLOT) : "gnuplot"}]
    if {!$dataOnly && [auto_execok $gnuplot] eq ""} {
        rfpost::fail "$gnuplot not found (Debian's gnuplot-nox)"
    }
    file mkdir $data

    foreach {state lowgain suffix compressionSuffix} $states {
        # MIXED MODE
        foreach corner $corners {
            set path [file join $touchstones [format [dict get $touchstoneNames $state] $corner]]
            set rows [lmap row [rfpost::mixedModeDb [rfpost::readTouchstone $path]] {
                lreplace $row 0 0 [expr {[lindex $row 0] / 1e9}]
            }]
            writeColumns [file join $data sparam${suffix}_$corner.dat] "frequency_ghz sdd21_db sdd12_db sdd11_db" $rows
        }

        # NOISE FIGURE
        foreach corner $corners {
            lassign [rfpost::noiseCurve [file join $noise ${corner}_lowgain_$lowgain.0 nfsweep.dat]] frequencies values
            set rows [lmap f $frequencies nf $values {
                list [expr {$f / 1e9}] $nf
            }]
            writeColumns [file join $data nf${suffix}_$corner.dat] "frequency_ghz nf_db" $rows
        }

        # COMPRESSION
        set points {}
        foreach corner $corners {
            set steps [rfpost::compressionSteps [file join $compression $corner$compressionSuffix]]
            set rows [lmap power [dict get $steps powers] gain [dict get $steps gains] {
                list $power $gain [expr {$power + $gain}]
            }]
            writeColumns [file join $data compression${suffix}_$corner.dat] "input_dbm gain_db output_dbm" $rows
            lappend points [list [dict get $steps p1db] [expr {[lindex [dict get $steps gains] 0] - 1.0}]]
        }
        writeColumns [file join $data p1db$suffix.dat] "input_dbm gain_db, one row per corner in the given order" $points
    }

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
