package require tcltest 2.5
namespace import ::tcltest::*

set testsDir [file dirname [file normalize [info script]]]
set benchesDir [file join [file dirname $testsDir] benches]
source [file join $benchesDir post_loops.tcl]

set pi [expr {acos(-1.0)}]
set tclsh [info nameofexecutable]

# SCRATCH AND ENVIRONMENT
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] post-loops-tests-[pid]]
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

proc polar {levels phases} {
    set res {}
    set ims {}
    foreach level $levels phase $phases {
        set magnitude [expr {pow(10.0, $level / 20.0)}]
        set angle [expr {$phase * $::pi / 180.0}]
        lappend res [expr {$magnitude * cos($angle)}]
        lappend ims [expr {$magnitude * sin($angle)}]
    }
    list $res $ims
}

proc negate {values} {
    lmap value $values {expr {-$value}}
}

proc logGrid {first last count} {
    set frequencies {}
    for {set i 0} {$i < $count} {incr i} {
        lappend frequencies [expr {$first * pow($last / $first, double($i) / ($count - 1))}]
    }
    return $frequencies
}

proc linearGrid {first last step} {
    set frequencies {}
    set count [expr {round(($last - $first) / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$first + $i * $step}]
    }
    return $frequencies
}

# Three real poles: the phase reaches -180 at sqrt(3) f1, where |RR| is A/8.
proc threePoleLoop {frequencies gain pole} {
    set levels {}
    set phases {}
    foreach f $frequencies {
        set x [expr {$f / $pole}]
        lappend levels [expr {20.0 * log10($gain / pow(1.0 + $x * $x, 1.5))}]
        lappend phases [expr {-3.0 * atan($x) * 180.0 / $::pi}]
    }
    polar $levels $phases
}

# Pure delay with |RR| linear in dB over frequency.
proc delayLoop {frequencies delay level slope} {
    set levels {}
    set phases {}
    foreach f $frequencies {
        lappend levels [expr {$level + $slope * $f / 1e9}]
        lappend phases [expr {-360.0 * $f * $delay}]
    }
    polar $levels $phases
}

# One zero over a double pole: the phase dips to a minimum and turns back.
proc dipLoop {frequencies gain pole zero} {
    set levels {}
    set phases {}
    foreach f $frequencies {
        set x [expr {$f / $pole}]
        set y [expr {$f / $zero}]
        lappend levels [expr {20.0 * log10($gain * sqrt(1.0 + $y * $y) / (1.0 + $x * $x))}]
        lappend phases [expr {(atan($y) - 2.0 * atan($x)) * 180.0 / $::pi}]
    }
    polar $levels $phases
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

# LOOP PHASE
test unwrap-1 {principal start, continuous through many turns} -body {
    set frequencies [linearGrid 1e9 60e9 0.25e9]
    lassign [delayLoop $frequencies 1e-10 0.0 0.0] res ims
    set phases [rfpost::unwrapDegrees $res $ims]
    list [lindex $phases 0] [lindex $phases end]
} -match near -result [near {-36.0 -2160.0} 1e-6]

test unwrap-2 {start taken from the principal value near +180} -body {
    lassign [delayLoop {1e9 2e9} 1e-10 0.0 0.0] res ims
    rfpost::unwrapDegrees [negate $res] [negate $ims]
} -match near -result [near {144.0 108.0} 1e-6]

test loop-1 {three poles cross -180 at -6.0 dB} -body {
    set frequencies [logGrid 1e9 60e9 301]
    set gain [expr {8.0 * pow(10.0, -6.0 / 20.0)}]
    lassign [threePoleLoop $frequencies $gain 5e9] res ims
    set figure [rfpost::loopFigure $frequencies $res $ims]
    list [dict get $figure level] [expr {[dict get $figure frequency] / (sqrt(3.0) * 5e9)}] \
        [dict get $figure kind]
} -match near -result [near {-6.0 1.0 crossing} 0.005]

test loop-2 {sign flipped: no crossing, closest at the first point} -body {
    set frequencies [logGrid 1e9 60e9 301]
    set gain [expr {8.0 * pow(10.0, -6.0 / 20.0)}]
    lassign [threePoleLoop $frequencies $gain 5e9] res ims
    set figure [rfpost::loopFigure $frequencies [negate $res] [negate $ims]]
    list [dict get $figure level] [dict get $figure frequency] [dict get $figure kind]
} -match near -result [near [list [expr {20.0 * log10(8.0 * pow(10.0, -0.3) / pow(1.04, 1.5))}] \
    1e9 {closest approach}] 1e-9]

test loop-3 {two crossings, larger first} -body {
    set frequencies [linearGrid 1e9 21e9 0.25e9]
    lassign [delayLoop $frequencies 1e-10 0.0 -0.2] res ims
    set figure [rfpost::loopFigure $frequencies $res $ims]
    list [dict get $figure level] [expr {[dict get $figure frequency] / 1e9}] [dict get $figure crossings]
} -match near -result [near {-1.0 5.0 2} 1e-6]

test loop-4 {two crossings, larger second} -body {
    set frequencies [linearGrid 1e9 21e9 0.25e9]
    lassign [delayLoop $frequencies 1e-10 -10.0 0.2] res ims
    set figure [rfpost::loopFigure $frequencies $res $ims]
    list [dict get $figure level] [expr {[dict get $figure frequency] / 1e9}] [dict get $figure crossings]
} -match near -result [near {-7.0 15.0 2} 1e-6]

test loop-5 {delay loop flipped: crossings move to 10 and 20 GHz} -body {
    set frequencies [linearGrid 1e9 21e9 0.25e9]
    lassign [delayLoop $frequencies 1e-10 0.0 -0.2] res ims
    set figure [rfpost::loopFigure $frequencies [negate $res] [negate $ims]]
    list [dict get $figure level] [expr {[dict get $figure frequency] / 1e9}] [dict get $figure crossings]
} -match near -result [near {-2.0 10.0 2} 1e-6]

test loop-6 {phase dip short of -180: closest approach at the dip} -body {
    set pole 2e9
    set zero 20e9
    set dip [expr {sqrt((2.0 * $zero - $pole) / (1.0 / $pole - 2.0 / $zero))}]
    set frequencies [lsort -real [linsert [linearGrid 1e9 60e9 0.25e9] 0 $dip]]
    lassign [dipLoop $frequencies 3.0 $pole $zero] res ims
    set figure [rfpost::loopFigure $frequencies $res $ims]
    set x [expr {$dip / $pole}]
    set y [expr {$dip / $zero}]
    list [expr {[dict get $figure level] - 20.0 * log10(3.0 * sqrt(1.0 + $y * $y) / (1.0 + $x * $x))}] \
        [expr {[dict get $figure frequency] / $dip}] [dict get $figure kind]
} -match near -result [near {0.0 1.0 {closest approach}} 1e-9]

test loop-7 {rising phase through +180 and +540} -body {
    set frequencies [linearGrid 1e9 21e9 0.25e9]
    lassign [delayLoop $frequencies -1e-10 0.0 0.1] res ims
    set figure [rfpost::loopFigure $frequencies $res $ims]
    list [dict get $figure level] [expr {[dict get $figure frequency] / 1e9}] [dict get $figure crossings]
} -match near -result [near {1.5 15.0 2} 1e-6]

test loop-8 {zero |RR| and falling frequency fail} -body {
    list [errorOf {rfpost::loopFigure {1e9 2e9} {1.0 0.0} {0.0 0.0}}] \
        [errorOf {rfpost::loopFigure {2e9 1e9} {1.0 0.5} {0.0 0.0}}]
} -result {{|RR| at 2e9 Hz: cannot take dB of 0.0} {frequency: not rising at sample 1 (2e9 then 1e9)}}

test worst-1 {worst case first and last} -body {
    set cases [lmap {name level} {a -3.0 b -9.0 c -12.0} {dict create name $name level $level}]
    list [dict get [rfpost::worstCase $cases] name] [dict get [rfpost::worstCase [lreverse $cases]] name]
} -result {a a}

# END TO END: COMMON-MODE LOOP
set loopNames {}
foreach input {in100 in25 inopen} {
    foreach output {out100 out25 outopen} {
        lappend loopNames ${input}_$output
    }
}

proc loopRun {name worstCase {files 9}} {
    set folder [runFolder $name]
    set frequencies [logGrid 1e9 60e9 301]
    set index 0
    foreach case [lrange $::loopNames 0 $files-1] {
        if {$case eq $worstCase} {
            lassign [threePoleLoop $frequencies [expr {8.0 * pow(10.0, -3.0 / 20.0)}] 5e9] res ims
        } else {
            lassign [threePoleLoop $frequencies [expr {8.0 * pow(10.0, (-20.0 + $index) / 20.0)}] 5e9] res ims
        }
        writeTable [file join $folder cmloop_$case.dat] {frequency rr_re rr_im} $frequencies $res $ims
        incr index
    }
    return $folder
}

test cmloop-1 {worst case first} -body {
    lassign [runPost cmloop [loopRun cmloop1 in100_out100]] status out err
    list $status $err {*}[figures $out] [lindex [comments $out] end]
} -match near -result [near {0 {} loop_db -3.0 {# worst case in100_out100}} 0.005]

test cmloop-2 {worst case last} -body {
    lassign [runPost cmloop [loopRun cmloop2 inopen_outopen]] status out err
    list $status $err {*}[figures $out] [lindex [comments $out] end]
} -match near -result [near {0 {} loop_db -3.0 {# worst case inopen_outopen}} 0.005]

test cmloop-3 {case lines} -body {
    lassign [runPost cmloop [loopRun cmloop3 in25_outopen]] status out err
    lsearch -inline [comments $out] "# case in25_outopen:*"
} -result {# case in25_outopen: -3.00 dB at 8.660 GHz, crossing}

test cmloop-4 {eight cases} -body {
    set folder [loopRun cmloop4 none 8]
    lassign [runPost cmloop $folder] status out err
    list $status $out $err
} -match glob -result {1 {} {cmloop: expected nine cmloop_*.dat files (three input by three output terminations) in *cmloop4, found 8}}

test cmloop-5 {ten cases} -body {
    set folder [loopRun cmloop5 none]
    file copy [file join $folder cmloop_in25_out25.dat] [file join $folder cmloop_in50_out25.dat]
    lassign [runPost cmloop $folder] status out err
    list $status $out [string match "*found 10" $err]
} -result {1 {} 1}

test cmloop-6 {garbled case names its file} -body {
    set folder [loopRun cmloop6 none]
    writeText [file join $folder cmloop_in25_out100.dat] "frequency rr_re\n1e9 0.5\n2e9 0.4\n"
    lassign [runPost cmloop $folder] status out err
    list $status [figures $out] $err
} -result {1 {} {cmloop: cmloop_in25_out100.dat: no column rr_im (columns: frequency rr_re)}}

# CLEANUP
file delete -force $scratch
if {[info exists savedSignoffDir]} {
    set env(SIGNOFF_DIR) $savedSignoffDir
}
cleanupTests
