#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] post_touchstone.tcl]

rfpost::run touchstone {
    set folder [rfpost::folder $argv]
    set ports {rfinp rfinn rfoutp rfoutn}

    # S-PARAMETERS
    set table [rfpost::readTable [file join $folder touchstone.dat]]
    set frequencies [rfpost::column $table frequency]
    set columns {}
    foreach row {1 2 3 4} {
        foreach column {1 2 3 4} {
            lappend columns [rfpost::complexColumn $table s_${row}_$column]
        }
    }
    set matrices {}
    for {set i 0} {$i < [llength $frequencies]} {incr i} {
        lappend matrices [lmap column $columns {lindex $column $i}]
    }

    # TOUCHSTONE FILE
    set comments [list "remneut four-port S-parameters from ngspice .sp"]
    if {[info exists ::env(SIGNOFF_CORNER)]} {
        set corner $::env(SIGNOFF_CORNER)
        foreach {key unit} {PROCESS "" VDD " V" TEMP " C"} {
            if {[info exists ::env(SIGNOFF_$key)]} {
                append corner ", $::env(SIGNOFF_$key)$unit"
            }
        }
        lappend comments "corner $corner"
    }
    # signoff sets SIGNOFF_LOWGAIN only where a run overrides the deck's lowgain = 0.
    set state high
    if {[info exists ::env(SIGNOFF_LOWGAIN)]} {
        set value [rfpost::number $::env(SIGNOFF_LOWGAIN) SIGNOFF_LOWGAIN]
        if {$value != 0 && $value != 1} {
            rfpost::fail "SIGNOFF_LOWGAIN is $value, not 0 or 1"
        }
        if {$value == 1} {
            set state low
        }
    }
    lappend comments "gain state $state (lowgain pin at [expr {$state eq {low} ? {vdd} : {0 V}}])"
    set numbered {}
    foreach port $ports {
        lappend numbered "port [expr {[llength $numbered] + 1}] $port"
    }
    lappend comments [join $numbered {, }]
    lappend comments "each frequency: rows S11 to S14, S21 to S24, S31 to S34, S41 to S44"
    set path [file join $folder remneut.s4p]
    rfpost::writeText $path [rfpost::touchstoneText $frequencies $matrices 50 $comments]

    # FIGURES
    # Read back from the file, so they check what was written against the sparam bench.
    set rows [rfpost::mixedModeDb [rfpost::readTouchstone $path]]
    set band {}
    foreach row $rows {
        set f [lindex $row 0]
        if {$f >= 24.0e9 - 1.0 && $f <= 24.25e9 + 1.0} {
            lappend band $row
        }
    }
    if {![llength $band]} {
        rfpost::fail "no frequency point from 24.0 to 24.25 GHz"
    }
    set frequencies [lmap row $rows {lindex $row 0}]
    rfpost::figure points [llength $rows]
    rfpost::figure sdd21_db [rfpost::interpolate $frequencies [lmap row $rows {lindex $row 1}] 24.125e9]
    rfpost::figure sdd12_db [tcl::mathfunc::max {*}[lmap row $band {lindex $row 2}]]
    rfpost::figure sdd11_db [tcl::mathfunc::max {*}[lmap row $band {lindex $row 3}]]
}
