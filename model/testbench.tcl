package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] benches post_tone.tcl]
source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval modeltb {
    variable modelDir [file dirname [file normalize [info script]]]
    variable sampleRate 1.0e12
    variable toneSamples 64000      ;# 1544 cycles of 24.125 GHz
    variable twoToneSamples 20000   ;# one 20 ns period of the 50 MHz spacing
    variable skip 100
}

proc modeltb::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        rfpost::fail "$name not found on PATH"
    }
    return $path
}

# Compiles the testbench with its parameters, runs it in folder and returns the vin and vout samples.
proc modeltb::run {folder parameters} {
    set folder [file normalize $folder]
    variable modelDir
    variable sampleRate
    set iverilog [tool iverilog]
    set vvp [tool vvp]
    set overrides {}
    dict set parameters SAMPLE_RATE $sampleRate
    dict for {name value} $parameters {
        lappend overrides -Premneut_tb.$name=$value
    }
    set image [file join $folder remneut_tb.vvp]
    set data [file join $folder remneut_tb.dat]
    file delete $image $data
    if {[catch {exec {*}$iverilog -g2012 -s remneut_tb {*}$overrides -o $image \
            [file join $modelDir remneut_tb.sv] [file join $modelDir remneut.sv] 2>@1} message]} {
        rfpost::fail "iverilog failed: $message"
    }

    set here [pwd]
    cd $folder
    set status [catch {exec {*}$vvp -n $image 2>@1} log]
    cd $here
    if {$status} {
        rfpost::fail "vvp failed: $log"
    }
    if {![regexp {remneut_tb: ([0-9]+) samples} $log -> count]} {
        rfpost::fail "vvp ended without its sample count: $log"
    }
    set table [rfpost::readTable $data]
    set vin [rfpost::column $table vin]
    set vout [rfpost::column $table vout]
    if {[llength $vout] != $count} {
        rfpost::fail "remneut_tb.dat holds [llength $vout] samples, vvp wrote $count"
    }
    list $vin $vout
}

proc modeltb::toneGain {folder parameters frequency dbm} {
    variable sampleRate
    variable toneSamples
    variable skip
    dict set parameters TONE1_HZ $frequency
    dict set parameters TONE2_HZ 0.0
    dict set parameters AMPLITUDE [modelfit::amplitude $dbm]
    dict set parameters SKIP $skip
    dict set parameters SAMPLES $toneSamples
    lassign [run $folder $parameters] vin vout
    set in [rfpost::magnitude [modelfit::dft $vin $sampleRate $frequency]]
    set out [rfpost::magnitude [modelfit::dft $vout $sampleRate $frequency]]
    if {$in <= 0.0} {
        rfpost::fail "no input tone at $frequency Hz"
    }
    rfpost::db20 [expr {$out / $in}] "model gain"
}

# Equal tones at f1 < f2 of dbm each; output powers of both tones and both IM3 products
proc modeltb::twoTone {folder parameters f1 f2 dbm} {
    variable sampleRate
    variable twoToneSamples
    variable skip
    dict set parameters TONE1_HZ $f1
    dict set parameters TONE2_HZ $f2
    dict set parameters AMPLITUDE [modelfit::amplitude $dbm]
    dict set parameters SKIP $skip
    dict set parameters SAMPLES $twoToneSamples
    lassign [run $folder $parameters] vin vout
    set result [dict create pin $dbm]
    foreach name {fund_low fund_high im3_low im3_high} \
            frequency [list $f1 $f2 [expr {2.0 * $f1 - $f2}] [expr {2.0 * $f2 - $f1}]] {
        set amplitude [rfpost::magnitude [modelfit::dft $vout $sampleRate $frequency]]
        dict set result $name [modelfit::power $amplitude "$name at $frequency Hz"]
    }
    dict with result {
        dict set result iip3_dbm [modelfit::twoToneIip3 $pin $fund_low $fund_high $im3_low $im3_high]
    }
    return $result
}
