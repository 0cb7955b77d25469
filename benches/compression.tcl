#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] post_tone.tcl]

rfpost::run compression {
    set folder [rfpost::folder $argv]

    # BENCH SETTINGS
    set params [rfpost::readParams [file join $folder compression.txt]]
    set f0 [rfpost::positiveParam $params f0]
    set t0 [rfpost::param $params t0]
    set step [rfpost::positiveParam $params step]
    set settle [rfpost::param $params settle]
    set pFirst [rfpost::param $params p_first]
    set pStep [rfpost::positiveParam $params p_step]
    set count [rfpost::param $params count]
    set windows [rfpost::stepWindows $t0 $step $settle $count]

    # POWER STEPS
    set table [rfpost::readTable [file join $folder compression.dat]]
    set time [rfpost::column $table time]
    rfpost::checkRising $time "compression.dat time" 0
    set steps [rfpost::stepTable $time [rfpost::column $table v(emf)] \
        [rfpost::column $table v(out)] [rfpost::column $table v(coll)] \
        $f0 $windows $pFirst $pStep]

    set powers {}
    set gains {}
    set collAmplitudes {}
    foreach row $steps {
        dict with row {
            rfpost::note [format "step %6.2f dBm gain %7.3f dB coll %8.3f mV" $power $gain [expr {1e3 * $coll}]]
            lappend powers $power
            lappend gains $gain
            lappend collAmplitudes $coll
        }
    }

    # FIGURES
    rfpost::figure gain_ss_db [lindex $gains 0]
    rfpost::figure ip1db_dbm [rfpost::compressionPoint $powers $gains]
    # The low-gain sweep starts above -23 dBm, where the collector swing is no concern.
    if {[lindex $powers 0] <= -23.0} {
        rfpost::figure coll_amp_m23_mv [expr {1e3 * [rfpost::amplitudeAtPower $powers $collAmplitudes -23.0]}]
    }
}
