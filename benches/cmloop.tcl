#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] post_loops.tcl]

rfpost::run cmloop {
    set folder [rfpost::folder $argv]

    # TERMINATION CASES
    set files [lsort [glob -nocomplain -types f -directory $folder cmloop_*.dat]]
    if {[llength $files] != 9} {
        rfpost::fail "expected nine cmloop_*.dat files (three input by three output terminations) in $folder, found [llength $files]"
    }

    set cases {}
    foreach path $files {
        set case [rfpost::loopFile $path]
        dict with case {
            rfpost::note [format "case %s: %.2f dB at %.3f GHz, %s" $name $level [expr {$frequency / 1e9}] $kind]
        }
        lappend cases $case
    }

    # FIGURES
    set worst [rfpost::worstCase $cases]
    rfpost::note "worst case [dict get $worst name]"
    rfpost::figure loop_db [dict get $worst level]
}
