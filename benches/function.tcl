#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] post_tone.tcl]

rfpost::run function {
    set folder [rfpost::folder $argv]

    # BENCH SETTINGS
    set params [rfpost::readParams [file join $folder function.txt]]
    set f0 [rfpost::positiveParam $params f0]
    set tStart [rfpost::param $params t_start]
    set tStop [rfpost::param $params t_stop]
    set ipair [rfpost::param $params ipair]
    set iref [rfpost::param $params iref]

    # TONE AMPLITUDES
    set table [rfpost::readTable [file join $folder function.dat]]
    set time [rfpost::column $table time]
    rfpost::checkRising $time "function.dat time" 0
    set emfSamples [rfpost::column $table v(emf)]
    set outSamples [rfpost::column $table v(out)]
    rfpost::within "function.dat v(emf)" {
        set emf [rfpost::toneAmplitude $time $emfSamples $f0 $tStart $tStop]
    }
    rfpost::within "function.dat v(out)" {
        set out [rfpost::toneAmplitude $time $outSamples $f0 $tStart $tStop]
    }

    # FIGURES
    rfpost::figure gain_db [rfpost::transducerGainDb $emf $out]
    rfpost::figure pair_ratio [rfpost::pairRatio $ipair $iref]
}
