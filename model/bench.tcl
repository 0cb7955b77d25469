#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] testbench.tcl]

namespace eval modelbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable toneHz 24.125e9
    variable toneDbm -40.0
    variable lowHz 24.1e9
    variable highHz 24.15e9
    variable twoToneDbm -30.0   ;# per tone, at least 11 dB below P1dB at every corner
    variable seed 1
    # The fit takes 2 dB steps over the compression bench's range, which halves the longest deck
    # of the bench and of the replica fault's rerun.
    variable fitSteps {p_step 2 count 11}
}

# DECKS
# Each deck is the bench's own file with its amplifier include replaced by the corner's header,
# the extracted netlist, the top level and the supplies.
# The gain state comes from the bench's own argument. SIGNOFF_LOWGAIN, where a row's at or
# --at sets it, must agree with it, so a run in the wrong state never reaches a row.
proc modelbench::state {arguments} {
    if {[llength $arguments] != 1 || [lindex $arguments 0] ni {high low}} {
        rfpost::fail "usage: tclsh model/bench.tcl high|low, got \"[join $arguments]\""
    }
    set state [expr {[lindex $arguments 0] eq "low" ? 1 : 0}]
    if {![info exists ::env(SIGNOFF_LOWGAIN)] || [string trim $::env(SIGNOFF_LOWGAIN)] eq ""} {
        return $state
    }
    set value [string trim $::env(SIGNOFF_LOWGAIN)]
    if {![string is double -strict $value] || ($value != 0 && $value != 1)} {
        rfpost::fail "SIGNOFF_LOWGAIN is \"$value\", not 0 or 1"
    }
    if {($value == 1) != $state} {
        rfpost::fail "SIGNOFF_LOWGAIN is $value, but the bench runs the [lindex $arguments 0]-gain state"
    }
    return $state
}

proc modelbench::deck {source header netlist folder {state 0} {parameters {}}} {
    variable root
    set name [file rootname [file tail $source]]
    set lines [rfpost::readLines $source]
    dict for {parameter value} $parameters {
        set found [lsearch -all -regexp $lines "^\\.param $parameter=\\S+\\s*\$"]
        if {[llength $found] != 1} {
            rfpost::fail "$name.spice: expected one \".param $parameter=\" line, found [llength $found]"
        }
        lset lines [lindex $found 0] ".param $parameter=$value"
    }
    set includes [lsearch -all -regexp $lines {^\s*\.include\s+amplifier\.spice\s*$}]
    if {[llength $includes] != 1} {
        rfpost::fail "$name.spice: expected one \".include amplifier.spice\" line, found [llength $includes]"
    }
    set index [lindex $includes 0]
    if {$index == 0} {
        rfpost::fail "$name.spice: the include stands where the title line belongs"
    }
    set top [list \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $root spice remneut.spice]" \
        ".include [file join $root benches supplies.spice]" \
        "" \
        ".param lowgain=$state" \
        "Vlowgain lowgain 0 dc {lowgain*vdd}" \
        "Xdut rfinp rfinn rfoutp rfoutn iref lowgain vdd 0 remneut"]
    set lines [lreplace $lines $index $index {*}$top]
    set path [file join $folder model_$name.spice]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# Starts one deck in folder. The listed files must be written afresh.
proc modelbench::start {name deck folder outputs} {
    set ngspice [modeltb::tool ngspice]
    foreach output $outputs {
        file delete [file join $folder $output]
    }
    set log [file join $folder model_$name.log]
    set here [pwd]
    cd $folder
    # Opened for writing, because the output goes to the log. close waits for the run.
    set channel [open |[list {*}$ngspice -b $deck >$log 2>@1] w]
    cd $here
    list $name $channel $log $folder $outputs
}

# Waits for a deck from start and returns its log.
proc modelbench::finish {run} {
    lassign $run name channel log folder outputs
    set status [catch {close $channel} message]
    set text [join [rfpost::readLines $log] \n]
    if {$status} {
        rfpost::fail "ngspice $name deck failed ($message), see [file tail $log]"
    }
    if {[regexp -line {^\s*(Error|ERROR|doAnalyses:)[^\n]*} $text line]} {
        rfpost::fail "ngspice $name deck: [string trim $line], see [file tail $log]"
    }
    foreach output $outputs {
        if {![file isfile [file join $folder $output]]} {
            rfpost::fail "ngspice $name deck wrote no $output, see [file tail $log]"
        }
    }
    return $text
}

proc modelbench::simulate {name deck folder outputs} {
    modelbench::finish [modelbench::start $name $deck $folder $outputs]
}

proc modelbench::printed {text name deck} {
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
    if {![llength $values]} {
        rfpost::fail "$deck deck printed no $name"
    }
    rfpost::number [lindex $values end] "$deck deck $name"
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

rfpost::run model {
    set state [modelbench::state $argv]
    set header [rfpost::environment SIGNOFF_HEADER]
    set netlist [rfpost::environment SIGNOFF_NETLIST]
    set folder [rfpost::environment SIGNOFF_DIR]
    rfpost::environment SPICE_USERINIT_DIR
    foreach path [list $header $netlist $folder] {
        if {![file exists $path]} {
            rfpost::fail "$path does not exist"
        }
    }
    rfpost::note "corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {unnamed}}]"

    rfpost::note "gain state [expr {$state ? {low} : {high}}]"

    # TRANSISTORS
    set start [clock milliseconds]
    set decks {}
    foreach name {sparam noise function compression} {
        set parameters [expr {$name eq "compression" ? $modelbench::fitSteps : {}}]
        dict set decks $name [modelbench::deck [file join $modelbench::root benches $name.spice] \
            $header $netlist $folder $state $parameters]
    }
    # The compression sweep is the longest deck, so the others run beside it.
    set compression [modelbench::start compression [dict get $decks compression] $folder \
        {compression.dat compression.txt}]
    set log [modelbench::simulate sparam [dict get $decks sparam] $folder {}]
    set sdd21 [modelbench::printed $log sdd21_db sparam]
    set log [modelbench::simulate noise [dict get $decks noise] $folder {}]
    set nf [modelbench::printed $log nf_db noise]
    set log [modelbench::simulate function [dict get $decks function] $folder {function.dat function.txt}]
    modelbench::printed $log power_mw function
    modelbench::finish $compression
    rfpost::note [format "transistor decks took %.0f s" [expr {([clock milliseconds] - $start) / 1e3}]]

    # TRANSIENT GAIN, AS THE FUNCTION POST TAKES IT
    set params [rfpost::readParams [file join $folder function.txt]]
    set f0 [rfpost::positiveParam $params f0]
    set table [rfpost::readTable [file join $folder function.dat]]
    set time [rfpost::column $table time]
    rfpost::checkRising $time "function.dat time" 0
    rfpost::within "function.dat v(emf)" {
        set emf [rfpost::toneAmplitude $time [rfpost::column $table v(emf)] $f0 \
            [rfpost::param $params t_start] [rfpost::param $params t_stop]]
    }
    rfpost::within "function.dat v(out)" {
        set out [rfpost::toneAmplitude $time [rfpost::column $table v(out)] $f0 \
            [rfpost::param $params t_start] [rfpost::param $params t_stop]]
    }
    set transistorGain [rfpost::transducerGainDb $emf $out]

    # FIT
    lassign [modelfit::readRunFolder $folder] powers gains
    set fit [modelfit::compressionFit $powers $gains]
    rfpost::note [format "fit from %.2f to %.2f dBm, %d points" \
        [dict get $fit first_dbm] [dict get $fit last_dbm] [dict get $fit points]]

    # MODEL
    # The run sets the parameter set of its own state and holds the model in that state.
    if {$state} {
        set parameters [dict create GAIN_DB_LOW $sdd21 NF_DB_LOW $nf K3_LOW [dict get $fit k3] \
            K5_LOW [dict get $fit k5] LOWGAIN 1 SEED $modelbench::seed NOISE_ON 1]
    } else {
        set parameters [dict create GAIN_DB $sdd21 NF_DB $nf K3 [dict get $fit k3] K5 [dict get $fit k5] \
            SEED $modelbench::seed NOISE_ON 1]
    }
    set gain [modeltb::toneGain $folder $parameters $modelbench::toneHz $modelbench::toneDbm]

    # Noise is off for the two-tone run alone: at this power the IM3 products lie near the
    # noise in their bins, and the run reads the polynomial's intermodulation.
    dict set parameters NOISE_ON 0
    set twoTone [modeltb::twoTone $folder $parameters $modelbench::lowHz $modelbench::highHz \
        $modelbench::twoToneDbm]

    # PARAMETERS FOR THE IIP3 RECORD
    set channel [open [file join $folder model_parameters.txt] w]
    dict for {name value} $parameters {
        puts $channel "$name $value"
    }
    close $channel

    # FIGURES
    rfpost::figure gain_db $gain
    rfpost::figure gain_error_db [expr {abs($gain - $transistorGain)}]
    rfpost::figure iip3_dbm [dict get $twoTone iip3_dbm]
    rfpost::figure transistor_gain_db $transistorGain
    rfpost::figure sdd21_set_db $sdd21
    rfpost::figure nf_set_db $nf
    rfpost::figure k3_per_v2 [dict get $fit k3]
    rfpost::figure k5_per_v4 [dict get $fit k5]
    rfpost::figure fit_rms_db [dict get $fit rms_db]
    rfpost::figure fit_max_db [dict get $fit max_db]
    rfpost::figure fit_bounded [dict get $fit bounded]
}
