#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] post_response.tcl]

rfpost::run biasloop {
    set folder [rfpost::folder $argv]
    set window 10e-9

    # BENCH SETTINGS
    set params [rfpost::readParams [file join $folder biasloop.txt]]
    set tStep [rfpost::positiveParam $params t_step]

    # STEP
    set table [rfpost::readTable [file join $folder biasloop.dat]]
    set time [rfpost::column $table time]
    rfpost::checkRising $time "biasloop.dat time" 0
    set vbias [rfpost::column $table v(iref)]
    rfpost::within "biasloop.dat v(iref)" {
        set step [rfpost::stepOvershoot $time $vbias $tStep $window]
    }

    # FIGURES
    rfpost::figure overshoot_pct [dict get $step overshoot]
    rfpost::figure step_mv [expr {1000.0 * [dict get $step change]}]
}
