package require tcltest 2.5
namespace import ::tcltest::*

set testsDir [file dirname [file normalize [info script]]]
set benchesDir [file join [file dirname $testsDir] benches]
source [file join $benchesDir post_tone.tcl]

set pi [expr {acos(-1.0)}]
set f0 24.125e9
set tclsh [info nameofexecutable]

# SCRATCH AND ENVIRONMENT
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] post-tone-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

# A run folder inherited from a sign-off session would hide the missing folder case.
if {[info exists env(SIGNOFF_DIR)]} {
    set savedSignoffDir $env(SIGNOFF_DIR)
    unset env(SIGNOFF_DIR)
}

# HELPERS
proc near {expected tolerance} {
    list near $expected $tolerance
}

proc nearMatch {expected actual} {
    lassign $expected tag value tolerance
    if {$tag ne "near"} {
        return [expr {$expected eq $actual}]
    }
    foreach a $actual v $value {
        if {$a eq $v} {
            continue
        }
        if {![string is double -strict $a] || ![string is double -strict $v] || abs($a - $v) > $tolerance} {
            return 0
        }
    }
    expr {[llength $actual] == [llength $value]}
}
customMatch near nearMatch

proc errorOf {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    set code [dict get $options -errorcode]
    if {$code ne {RFPOST FAIL}} {
        return "unexpected error ($code): $message"
    }
    return $message
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc writeText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc runFolder {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# SYNTHETIC SIGNALS
proc timeGrid {tStop perCycle seed} {
    # Steps drawn from 0.4 to 1.6 of nominal mimic an adaptive solver.
    expr {srand($seed)}
    set nominal [expr {1.0 / $::f0 / $perCycle}]
    set times {}
    for {set t 0.0} {$t < $tStop - 0.1 * $nominal} {set t [expr {$t + $nominal * (0.4 + 1.2 * rand())}]} {
        lappend times $t
    }
    lappend times $tStop
    return $times
}

proc tone {times amplitude phase {offset 0.0} {harmonic 0.0}} {
    set values {}
    foreach t $times {
        set angle [expr {2.0 * $::pi * $::f0 * $t + $phase}]
        lappend values [expr {$offset + $amplitude * cos($angle) + $harmonic * cos(2.0 * $angle + 0.7)}]
    }
    return $values
}

proc emfPeak {dbm} {
    expr {sqrt(800.0e-3 * pow(10.0, $dbm / 10.0))}
}

proc writeTable {path names args} {
    set channel [open $path w]
    set header ""
    foreach name $names {
        append header [format " %-22s" $name]
    }
    puts $channel $header
    set count [llength [lindex $args 0]]
    for {set i 0} {$i < $count} {incr i} {
        set line ""
        foreach column $args {
            append line [format " % .15e" [lindex $column $i]]
        }
        puts $channel $line
    }
    close $channel
}

proc writeParams {path pairs} {
    set text ""
    foreach {key value} $pairs {
        append text "$key $value\n"
    }
    writeText $path $text
}

proc runPost {post args} {
    set out [file join $::scratch post.out]
    set err [file join $::scratch post.err]
    set status 0
    if {[catch {exec $::tclsh [file join $::benchesDir $post.tcl] {*}$args >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$post.tcl did not run: $message"
        }
        set status [lindex $code 2]
    }
    list $status [readText $out] [string trim [readText $err]]
}

# Every stdout line must be a comment or a figure; anything else is a failed test.
proc figures {text} {
    set found {}
    foreach line [split [string trim $text] \n] {
        if {[string match "#*" $line]} {
            continue
        }
        if {![regexp {^([a-z0-9_]+) = (-?[0-9]+\.[0-9]+)$} $line -> name value]} {
            error "stray output line: $line"
        }
        dict set found $name $value
    }
    return $found
}

proc comments {text} {
    lsearch -all -inline [split $text \n] "#*"
}

# TONE AMPLITUDE
test tone-1 {complex amplitude of a sine with offset and harmonic on a ragged grid} -body {
    set times [timeGrid 1.2e-9 50 11]
    set values [tone $times 0.02 0.3 0.005 0.004]
    rfpost::toneAmplitude $times $values $f0 0.3e-9 1.15e-9
} -match near -result [near [list [expr {0.02 * cos(0.3)}] [expr {0.02 * sin(0.3)}]] 2e-5]

test tone-2 {gain of a known pair to 0.01 dB} -body {
    set times [timeGrid 1.2e-9 50 12]
    set emf [rfpost::toneAmplitude $times [tone $times 0.02 0.3 0.001] $f0 0.3e-9 1.15e-9]
    set out [rfpost::toneAmplitude $times [tone $times 0.0707 -2.1 0.05 0.01] $f0 0.3e-9 1.15e-9]
    rfpost::transducerGainDb $emf $out
} -match near -result [near [expr {20.0 * log10(2.0 * 0.0707 / 0.02)}] 0.01]

test tone-3 {whole cycles anchored at the window end} -body {
    set period [expr {1.0 / $f0}]
    lassign [rfpost::cycleWindow $f0 0.0 [expr {20.5 * $period}]] start stop cycles
    list [expr {$start / $period}] [expr {$stop / $period}] $cycles
} -match near -result [near {0.5 20.5 20} 1e-9]

test tone-4 {window shorter than a cycle} -body {
    set times [timeGrid 1e-9 50 13]
    errorOf {rfpost::toneAmplitude $times [tone $times 1.0 0.0] $f0 0.5e-9 [expr {0.5e-9 + 0.9 / $f0}]}
} -result {window 5e-10 s to 5.37306e-10 s holds no whole cycle of 2.4125e+10 Hz}

test tone-5 {window past the end of the record} -body {
    set times [timeGrid 1e-9 50 14]
    errorOf {rfpost::toneAmplitude $times [tone $times 1.0 0.0] $f0 0.5e-9 1.2e-9}
} -match glob -result {window * reaches outside the record 0 s to 1e-09 s}

test tone-6 {time steps too coarse for the tone} -body {
    set times [timeGrid 1e-9 5 15]
    errorOf {rfpost::toneAmplitude $times [tone $times 1.0 0.0] $f0 0.2e-9 1e-9}
} -match glob -result {time step * coarser than 1/8 of the 4.145e-11 s period}

test tone-8 {window end overhanging the record by round-off} -body {
    set times [timeGrid 1e-9 50 16]
    lset times end [expr {1e-9 * (1.0 - 1e-8)}]
    set values [tone $times 0.02 0.3]
    rfpost::toneAmplitude $times $values $f0 0.3e-9 1e-9
} -match near -result [near [list [expr {0.02 * cos(0.3)}] [expr {0.02 * sin(0.3)}]] 2e-5]

test tone-7 {no source tone} -body {
    errorOf {rfpost::transducerGainDb {0.0 0.0} {0.1 0.0}}
} -result {source EMF has no tone at f0}

# PAIR CURRENT
test pair-1 {eight times iref passes} -body {
    rfpost::pairRatio 4.8e-3 6e-4
} -match near -result [near 8.0 1e-9]

test pair-2 {six and ten times iref fail} -body {
    list [errorOf {rfpost::pairRatio 3.6e-3 6e-4}] [errorOf {rfpost::pairRatio 6e-3 6e-4}]
} -result {{pair current 0.0036 A is 6.000 times iref 0.0006 A, more than 20% away from 8}\
    {pair current 0.006 A is 10.000 times iref 0.0006 A, more than 20% away from 8}}

test pair-3 {just inside and just outside the 20 percent band} -body {
    list [rfpost::pairRatio 9.5 1.0] [rfpost::pairRatio 6.5 1.0] \
        [string match "pair current*" [errorOf {rfpost::pairRatio 9.7 1.0}]] \
        [string match "pair current*" [errorOf {rfpost::pairRatio 6.3 1.0}]]
} -result {9.5 6.5 1 1}

# COMPRESSION
test p1db-1 {interpolated between the bracketing steps} -body {
    rfpost::compressionPoint {-30 -29 -28 -27 -26} {15.0 15.0 14.8 14.5 13.6}
} -match near -result [near [expr {-27.0 + 0.5 / 0.9}] 1e-9]

test p1db-2 {first fall wins over a later one} -body {
    rfpost::compressionPoint {-30 -29 -28 -27 -26} {15.0 13.5 15.2 13.0 12.0}
} -match near -result [near [expr {-30.0 + 1.0 / 1.5}] 1e-9]

test p1db-3 {no compression in the swept range} -body {
    errorOf {rfpost::compressionPoint {-30 -29 -28} {15.0 14.9 14.1}}
} -result {gain never falls 1 dB below 15.000 dB between -30.00 and -28.00 dBm}

test p1db-4 {amplitude interpolated in dB, exact on a step, outside fails} -body {
    set powers {-24.0 -22.0 -20.0}
    set amplitudes [lmap p $powers {expr {0.01 * pow(10.0, $p / 20.0)}}]
    list [expr {[rfpost::amplitudeAtPower $powers $amplitudes -23.0] / (0.01 * pow(10.0, -23.0 / 20.0))}] \
        [expr {[rfpost::amplitudeAtPower $powers $amplitudes -22.0] / (0.01 * pow(10.0, -22.0 / 20.0))}]
} -match near -result [near {1.0 1.0} 1e-12]

test p1db-5 {outside the swept range} -body {
    errorOf {rfpost::amplitudeAtPower {-22.0 -21.0} {1.0 1.1} -23.0}
} -result {-23.00 dBm lies outside the swept range -22.00 to -21.00 dBm}

test steps-1 {step windows} -body {
    concat {*}[rfpost::stepWindows 1e-9 4e-10 0.5 3]
} -match near -result [near {1.2e-9 1.4e-9 1.6e-9 1.8e-9 2.0e-9 2.2e-9} 1e-21]

test steps-2 {bad step settings} -body {
    list [errorOf {rfpost::stepWindows 0 4e-10 1.0 3}] [errorOf {rfpost::stepWindows 0 4e-10 0.5 2.5}] \
        [errorOf {rfpost::stepWindows 0 0 0.5 3}]
} -result {{settle share must lie in [0, 1), got 1.0} {step count must be a whole number of at least 2, got 2.5}\
    {step length must be positive, got 0}}

# Cubic stage out = a1 x - a3 x^3 on the EMF x: the fundamental gain is 2 (a1 - 3/4 a3 X^2).
# a3 puts the 1 dB point, taken from the first step, exactly on the -20 dBm step.
set a1 3.0
set ratio1db [expr {pow(10.0, -0.05)}]
set a3 [expr {(1.0 - $ratio1db) / ([emfPeak -20.0] ** 2 - $ratio1db * [emfPeak -30.0] ** 2) * $a1 / 0.75}]
set collGain 0.5

proc compressionRecord {t0 step count pFirst pStep cubic} {
    set times [timeGrid [expr {$t0 + $count * $step}] 50 21]
    set emf {}
    set out {}
    set coll {}
    foreach t $times {
        set k [expr {int(floor(($t - $t0) / $step))}]
        set peak [expr {$k < 0 ? 0.0 : [emfPeak [expr {$pFirst + min($k, $count - 1) * $pStep}]]}]
        set x [expr {$peak * cos(2.0 * $::pi * $::f0 * $t)}]
        set xLate [expr {$peak * cos(2.0 * $::pi * $::f0 * $t - 1.0)}]
        lappend emf $x
        lappend out [expr {$::a1 * $xLate - $cubic * $xLate ** 3}]
        lappend coll [expr {$::collGain * $xLate}]
    }
    list $times $emf $out $coll
}

test steps-3 {cubic stage: closed-form 1 dB point and collector swing} -body {
    lassign [compressionRecord 1e-10 4e-10 14 -30.0 1.0 $a3] times emf out coll
    set windows [rfpost::stepWindows 1e-10 4e-10 0.5 14]
    set steps [rfpost::stepTable $times $emf $out $coll $f0 $windows -30.0 1.0]
    set powers [lmap row $steps {dict get $row power}]
    set gains [lmap row $steps {dict get $row gain}]
    set colls [lmap row $steps {dict get $row coll}]
    list [lindex $gains 0] [rfpost::compressionPoint $powers $gains] \
        [expr {[rfpost::amplitudeAtPower $powers $colls -23.0] / [emfPeak -23.0]}]
} -match near -result [near [list [expr {20.0 * log10(2.0 * ($a1 - 0.75 * $a3 * [emfPeak -30.0] ** 2))}] \
    -20.0 $collGain] 0.01]

test steps-4 {a failing step is named} -body {
    lassign [compressionRecord 1e-10 4e-10 4 -30.0 1.0 $a3] times emf out coll
    set windows [rfpost::stepWindows 1e-10 4e-10 0.5 5]
    errorOf {rfpost::stepTable $times $emf $out $coll $f0 $windows -30.0 1.0}
} -match glob -result {step 4 (-26.00 dBm): window * reaches outside the record *}

# END TO END: FUNCTION
set functionTimes [timeGrid 1.3e-9 50 31]
set functionEmf [tone $functionTimes 0.02 0.4 0.0 0.0]
set functionOut [tone $functionTimes 0.1125 -1.9 0.21 0.015]
set functionGain [expr {20.0 * log10(2.0 * 0.1125 / 0.02)}]

proc functionRun {name args} {
    set folder [runFolder $name]
    set params [dict merge {f0 2.4125E+10 t_start 3e-10 t_stop 1.25e-9 ipair 4.8E-03 iref 6.0e-04} $args]
    writeParams [file join $folder function.txt] $params
    writeTable [file join $folder function.dat] {time v(emf) v(out)} $::functionTimes $::functionEmf $::functionOut
    return $folder
}

test function-1 {gain and pair ratio, folder as argument} -body {
    lassign [runPost function [functionRun function1]] status out err
    set found [figures $out]
    list $status $err [dict keys $found] [dict get $found gain_db] [dict get $found pair_ratio]
} -match near -result [near [list 0 {} {gain_db pair_ratio} $functionGain 8.0] 0.01]

test function-2 {folder from SIGNOFF_DIR} -setup {
    set env(SIGNOFF_DIR) [functionRun function2]
} -body {
    lassign [runPost function] status out err
    list $status [dict get [figures $out] gain_db]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -match near -result [near [list 0 $functionGain] 0.01]

test function-3 {pair at six times iref fails with no figure} -body {
    lassign [runPost function [functionRun function3 ipair 3.6e-3]] status out err
    list $status [figures $out] $err
} -result {1 {} {function: pair current 0.0036 A is 6.000 times iref 0.0006 A, more than 20% away from 8}}

test function-4 {pair at ten times iref fails} -body {
    lassign [runPost function [functionRun function4 ipair 6.0e-3]] status out err
    list $status [figures $out] [string match "function: pair current*10.000 times*" $err]
} -result {1 {} 1}

test function-5 {no data file} -body {
    set folder [functionRun function5]
    file delete [file join $folder function.dat]
    lassign [runPost function $folder] status out err
    list $status $out $err
} -match glob -result {1 {} {function: function.dat: file not found in *function5}}

test function-6 {no output column} -body {
    set folder [functionRun function6]
    writeTable [file join $folder function.dat] {time v(emf)} $functionTimes $functionEmf
    lassign [runPost function $folder] status out err
    list $status $out $err
} -result {1 {} {function: function.dat: no column v(out) (columns: time v(emf))}}

test function-7 {missing key} -body {
    set folder [functionRun function7]
    writeParams [file join $folder function.txt] {f0 2.4125e10 t_start 3e-10 t_stop 1.25e-9 ipair 4.8e-3}
    lassign [runPost function $folder] status out err
    list $status $out $err
} -result {1 {} {function: function.txt: missing key iref}}

test function-8 {window holding no whole cycle} -body {
    lassign [runPost function [functionRun function8 t_start 1.0e-9 t_stop 1.03e-9]] status out err
    list $status $out $err
} -result {1 {} {function: function.dat v(emf): window 1e-09 s to 1.03e-09 s holds no whole cycle of 2.4125e+10 Hz}}

test function-9 {no run folder} -body {
    lassign [runPost function] status out err
    list $status $out $err
} -result {1 {} {function: no run folder: set SIGNOFF_DIR or give the folder as the first argument}}

test function-10 {NaN in the record} -body {
    set folder [functionRun function10]
    set path [file join $folder function.dat]
    set lines [split [readText $path] \n]
    lset lines 40 [regsub {\S+$} [lindex $lines 40] nan]
    writeText $path [join $lines \n]
    lassign [runPost function $folder] status out err
    list $status $out $err
} -result {1 {} {function: function.dat line 41 column v(out): "nan" is not a finite number}}

# END TO END: COMPRESSION
proc compressionRun {name cubic args} {
    set folder [runFolder $name]
    set params [dict merge {f0 2.4125e10 t0 1E-10 step 4e-10 settle 0.5 p_first -30 p_step 1 count 14} $args]
    writeParams [file join $folder compression.txt] $params
    set count [dict get $params count]
    lassign [compressionRecord 1e-10 4e-10 $count [dict get $params p_first] [dict get $params p_step] $cubic] \
        times emf out coll
    writeTable [file join $folder compression.dat] {time v(emf) v(out) v(coll)} $times $emf $out $coll
    return $folder
}

test compression-1 {cubic stage end to end} -body {
    lassign [runPost compression [compressionRun compression1 $a3]] status out err
    set found [figures $out]
    list $status $err [lsort [dict keys $found]] [dict get $found ip1db_dbm] \
        [dict get $found coll_amp_m23_mv] [dict get $found gain_ss_db]
} -match near -result [near [list 0 {} {coll_amp_m23_mv gain_ss_db ip1db_dbm} -20.0 \
    [expr {1e3 * $collGain * [emfPeak -23.0]}] \
    [expr {20.0 * log10(2.0 * ($a1 - 0.75 * $a3 * [emfPeak -30.0] ** 2))}]] 0.02]

test compression-2 {one comment line per step} -body {
    lassign [runPost compression [compressionRun compression2 $a3]] status out err
    set table [comments $out]
    list [llength $table] [string match "# step -30.00 dBm gain *" [lindex $table 0]]
} -result {14 1}

test compression-3 {no compression in range} -body {
    lassign [runPost compression [compressionRun compression3 0.0]] status out err
    list $status [figures $out] $err
} -match glob -result {1 {} {compression: gain never falls 1 dB below * dB between -30.00 and -17.00 dBm}}

test compression-4 {a sweep from above -23 dBm, as in the low-gain state, has no collector figure} -body {
    lassign [runPost compression [compressionRun compression4 $a3 p_first -22 count 8]] status out err
    list $status [dict keys [figures $out]] $err
} -result {0 {gain_ss_db ip1db_dbm} {}}

test compression-4b {a sweep that ends below -23 dBm fails} -body {
    lassign [runPost compression [compressionRun compression4b [expr {10.0 * $a3}] p_first -40 count 14]] status out err
    list $status [figures $out] $err
} -result {1 {} {compression: -23.00 dBm lies outside the swept range -40.00 to -27.00 dBm}}

test compression-5 {missing collector column} -body {
    set folder [compressionRun compression5 $a3]
    set path [file join $folder compression.dat]
    set table [rfpost::readTable $path]
    writeTable $path {time v(emf) v(out)} [rfpost::column $table time] [rfpost::column $table v(emf)] \
        [rfpost::column $table v(out)]
    runPost compression $folder
} -result {1 {} {compression: compression.dat: no column v(coll) (columns: time v(emf) v(out))}}

test compression-6 {missing key} -body {
    set folder [compressionRun compression6 $a3]
    writeParams [file join $folder compression.txt] {f0 2.4125e10 t0 1e-10 step 4e-10 p_first -30 p_step 1 count 14}
    runPost compression $folder
} -result {1 {} {compression: compression.txt: missing key settle}}

# CLEANUP
file delete -force $scratch
if {[info exists savedSignoffDir]} {
    set env(SIGNOFF_DIR) $savedSignoffDir
}
cleanupTests
