#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] post_tone.tcl]
source [file join [file dirname [file normalize [info script]]] post_response.tcl]

rfpost::run loopprobe {
    set folder [rfpost::folder $argv]

    # OPERATING POINT
    set params [rfpost::readParams [file join $folder loopprobe.txt]]
    rfpost::pairRatio [rfpost::param $params ipair] [rfpost::param $params iref]

    # LOOP GAIN
    set table [rfpost::readTable [file join $folder loopprobe.dat]]
    set frequencies [rfpost::column $table frequency]
    foreach name {vrm_re vrm_im vbase_re vbase_im iprobe_re iprobe_im} {
        set $name [rfpost::column $table $name]
    }
    set res {}
    set ims {}
    foreach f $frequencies a $vrm_re b $vrm_im c $vbase_re d $vbase_im e $iprobe_re g $iprobe_im {
        rfpost::within [format "loopprobe.dat at %.4g Hz" $f] {
            lassign [rfpost::middlebrook [list $a $b] [list $c $d] [list $e $g]] re im
        }
        lappend res $re
        lappend ims $im
    }
    rfpost::within loopprobe.dat {
        set loop [rfpost::phaseMargin $frequencies $res $ims]
    }

    # FIGURES
    rfpost::note [format "%d crossing(s) of 0 dB" [dict get $loop crossings]]
    rfpost::figure loop_gain_db [dict get $loop low_db]
    rfpost::figure unity_mhz [expr {[dict get $loop frequency] / 1e6}]
    rfpost::figure phase_margin_deg [dict get $loop margin]
}
