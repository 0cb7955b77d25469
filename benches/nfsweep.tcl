#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] post_numbers.tcl]

# Frequencies and noise figures of the sweep, which must reach into the band
proc rfpost::noiseCurve {path} {
    set table [rfpost::readTable $path]
    set frequencies [rfpost::column $table frequency]
    rfpost::checkRising $frequencies "[file tail $path] frequency" 1
    set nf [rfpost::column $table nf_db]
    set band [lmap f $frequencies value $nf {
        if {$f < 24.0e9 - 1.0 || $f > 24.25e9 + 1.0} continue
        set value
    }]
    if {![llength $band]} {
        rfpost::fail "[file tail $path]: no point from 24.0 to 24.25 GHz"
    }
    list $frequencies $nf $band
}

# Noise figure at the band's centre and the worst in the band
proc rfpost::noiseSweep {path} {
    lassign [noiseCurve $path] frequencies nf band
    dict create nf_db [rfpost::interpolate $frequencies $nf 24.125e9] \
        nf_band_max_db [tcl::mathfunc::max {*}$band] points [llength $frequencies]
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

rfpost::run nfsweep {
    set folder [rfpost::folder $argv]
    dict for {name value} [rfpost::noiseSweep [file join $folder nfsweep.dat]] {
        rfpost::figure $name $value
    }
}
