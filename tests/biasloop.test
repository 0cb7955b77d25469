package require tcltest 2.5
namespace import ::tcltest::*

set testsDir [file dirname [file normalize [info script]]]
set benchesDir [file join [file dirname $testsDir] benches]
source [file join $benchesDir post_response.tcl]

set pi [expr {acos(-1.0)}]
set tclsh [info nameofexecutable]

# SCRATCH AND ENVIRONMENT
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] biasloop-tests-[pid]]
file delete -force $scratch
file mkdir $scratch
if {[info exists env(SIGNOFF_DIR)]} {
    set savedSignoffDir $env(SIGNOFF_DIR)
    unset env(SIGNOFF_DIR)
}

# HELPERS
proc writeText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc runPost {folder} {
    set out [file join $::scratch post.out]
    set err [file join $::scratch post.err]
    set status 0
    if {[catch {exec $::tclsh [file join $::benchesDir biasloop.tcl] $folder >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "biasloop.tcl did not run: $message"
        }
        set status [lindex $code 2]
    }
    list $status [readText $out] [string trim [readText $err]]
}

proc figures {text} {
    set found {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^([a-z0-9_]+) = (-?[0-9]+\.[0-9]+)$} $line -> name value]} {
            error "stray output line: $line"
        }
        dict set found $name $value
    }
    return $found
}

# Second-order step of a given damping at 400 MHz on a ragged grid like the solver's,
# from 0.9 V by $change volts at 32 ns, to 132 ns.
proc secondOrder {zeta change} {
    set omega [expr {2.0 * $::pi * 400e6}]
    set tStep 32e-9
    expr {srand(7)}
    set times {}
    set values {}
    for {set t 0.0} {$t < 132e-9} {set t [expr {$t + 10e-12 * (0.4 + 1.2 * rand())}]} {
        lappend times $t
    }
    lappend times 132e-9
    foreach t $times {
        set x [expr {max(0.0, $t - $tStep)}]
        if {$zeta < 1.0} {
            set wd [expr {$omega * sqrt(1.0 - $zeta * $zeta)}]
            set y [expr {1.0 - exp(-$zeta * $omega * $x) * (cos($wd * $x)
                + $zeta / sqrt(1.0 - $zeta * $zeta) * sin($wd * $x))}]
        } else {
            set root [expr {sqrt($zeta * $zeta - 1.0)}]
            set s1 [expr {-$omega * ($zeta - $root)}]
            set s2 [expr {-$omega * ($zeta + $root)}]
            set y [expr {1.0 - ($s2 * exp($s1 * $x) - $s1 * exp($s2 * $x)) / ($s2 - $s1)}]
        }
        lappend values [expr {0.9 + $change * $y}]
    }
    list $times $values
}

proc stepRun {name zeta change} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    lassign [secondOrder $zeta $change] times values
    set channel [open [file join $folder biasloop.dat] w]
    puts $channel " time                   v(iref)"
    foreach t $times v $values {
        puts $channel [format " % .15e % .15e" $t $v]
    }
    close $channel
    writeText [file join $folder biasloop.txt] "t_step 32e-9\n"
    return $folder
}

proc overshootOf {zeta} {
    expr {100.0 * exp(-$::pi * $zeta / sqrt(1.0 - $zeta * $zeta))}
}

# FIGURES OF KNOWN STEPS
test biasloop-1 {zeta 0.3 gives the closed-form overshoot} -body {
    lassign [runPost [stepRun zeta3 0.3 2e-3]] status out err
    set found [figures $out]
    list $status $err [format %.1f [dict get $found overshoot_pct]] [dict get $found step_mv]
} -result [list 0 {} [format %.1f [overshootOf 0.3]] 2.0000]

test biasloop-2 {zeta 0.7 gives the closed-form overshoot} -body {
    lassign [runPost [stepRun zeta7 0.7 2e-3]] status out err
    set found [figures $out]
    list $status $err [format %.1f [dict get $found overshoot_pct]] [dict get $found step_mv]
} -result [list 0 {} [format %.1f [overshootOf 0.7]] 2.0000]

test biasloop-3 {a falling step gives the same overshoot and a negative size} -body {
    lassign [runPost [stepRun falling 0.3 -2e-3]] status out err
    set found [figures $out]
    list $status $err [format %.1f [dict get $found overshoot_pct]] [dict get $found step_mv]
} -result [list 0 {} [format %.1f [overshootOf 0.3]] -2.0000]

test biasloop-4 {an overdamped step gives none} -body {
    lassign [runPost [stepRun overdamped 2.0 2e-3]] status out err
    list $status $err [dict get [figures $out] overshoot_pct]
} -result {0 {} 0.0000}

test biasloop-5 {stepOvershoot directly, known overshoot to 0.1 percent} -body {
    lassign [secondOrder 0.5 1e-3] times values
    set step [rfpost::stepOvershoot $times $values 32e-9 10e-9]
    list [format %.1f [dict get $step overshoot]] [format %.6f [dict get $step change]]
} -result [list [format %.1f [overshootOf 0.5]] 0.001000]

# BROKEN RECORDS
test biasloop-6 {missing record} -body {
    set folder [stepRun missing 0.3 2e-3]
    file delete [file join $folder biasloop.dat]
    lassign [runPost $folder] status out err
    list $status $out $err
} -match glob -result {1 {} {biasloop: biasloop.dat: file not found in *missing}}

test biasloop-7 {garbled row} -body {
    set folder [stepRun garbled 0.3 2e-3]
    set path [file join $folder biasloop.dat]
    set lines [split [readText $path] \n]
    writeText $path [join [lreplace $lines 500 500 " 1.0e-09 0.9V"] \n]
    lassign [runPost $folder] status out err
    list $status $out $err
} -result {1 {} {biasloop: biasloop.dat line 501 column v(iref): cannot read "0.9V" as a number}}

test biasloop-8 {flat record} -body {
    lassign [runPost [stepRun flat 0.3 0.0]] status out err
    list $status $out [string match "biasloop: biasloop.dat v(iref): flat record:*" $err]
} -result {1 {} 1}

test biasloop-9 {missing step time} -body {
    set folder [stepRun noparam 0.3 2e-3]
    writeText [file join $folder biasloop.txt] ""
    lassign [runPost $folder] status out err
    list $status $out $err
} -result {1 {} {biasloop: biasloop.txt: missing key t_step}}

test biasloop-10 {still ringing at the end of the record} -body {
    set folder [stepRun ringing 0.3 2e-3]
    writeText [file join $folder biasloop.txt] "t_step 120e-9\n"
    lassign [runPost $folder] status out err
    list $status $out [string match "*too soon after the step*" $err]
} -result {1 {} 1}

test biasloop-11 {unsettled windows before the step and at the end} -body {
    lassign [secondOrder 0.3 1e-3] times values
    lassign [secondOrder 0.01 1e-3] ringTimes ringValues
    list [catch {rfpost::stepOvershoot $times $values 34e-9 10e-9} before] \
        [regexp {^not settled before the step} $before] \
        [catch {rfpost::stepOvershoot $ringTimes $ringValues 32e-9 10e-9} after] \
        [regexp {^not settled at the end} $after]
} -result {1 1 1 1}

# CLEANUP
file delete -force $scratch
if {[info exists savedSignoffDir]} {
    set env(SIGNOFF_DIR) $savedSignoffDir
}
cleanupTests
