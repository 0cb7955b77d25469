package require tcltest 2.5
namespace import ::tcltest::*

set testsDir [file dirname [file normalize [info script]]]
source [file join [file dirname $testsDir] benches compression_record.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] compression-record-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
# A run folder as the compression post leaves it: the bench settings and the post's step lines.
proc runFolder {name firstDbm gains p1db} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set channel [open [file join $folder compression.txt] w]
    puts $channel "f0 24.125e9\nt0 30e-9\nstep 5e-09\nsettle 0.5\np_first $firstDbm\np_step 1\ncount [llength $gains]"
    close $channel
    set channel [open [file join $folder post.log] w]
    set power $firstDbm
    foreach gain $gains {
        puts $channel [format "# step %6.2f dBm gain %7.3f dB coll %8.3f mV" $power $gain 100.0]
        set power [expr {$power + 1}]
    }
    puts $channel "gain_ss_db = [lindex $gains 0]"
    puts $channel "ip1db_dbm = $p1db"
    close $channel
    return $folder
}

proc compareRuns {short long} {
    steprecord::compare [rfpost::compressionSteps $short] [rfpost::compressionSteps $long]
}

proc errorOf {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# KNOWN ANSWERS
test record-1 {difference is short minus long, up to the first step past the P1dB} -body {
    set long [runFolder long1 -30 {15.000 14.900 14.400 13.900 12.000} -27.5]
    set short [runFolder short1 -30 {15.010 14.930 14.440 13.950 12.500} -27.4]
    set comparison [compareRuns $short $long]
    list [llength [dict get $comparison rows]] [format %.3f [dict get $comparison worst_db]] \
        [dict get $comparison worst_dbm]
} -result {4 0.050 -27.0}

test record-2 {a short run reading low gives a negative difference} -body {
    set long [runFolder long2 -30 {15.000 14.900 14.400} -28.5]
    set short [runFolder short2 -30 {14.980 14.860 14.400} -28.6]
    format %.3f [dict get [compareRuns $short $long] worst_db]
} -result {-0.040}

test record-3 {the largest difference wins when it comes first} -body {
    set long [runFolder long3 -30 {15.000 14.900 14.400 13.000} -28.0]
    set short [runFolder short3 -30 {15.090 14.920 14.410 13.000} -28.0]
    list [format %.3f [dict get [compareRuns $short $long] worst_db]] [dict get [compareRuns $short $long] worst_dbm]
} -result {0.090 -30.0}

test record-4 {the largest difference wins when it comes last} -body {
    set long [runFolder long4 -30 {15.000 14.900 14.400 13.000} -28.0]
    set short [runFolder short4 -30 {15.010 14.920 14.490 13.000} -28.0]
    list [format %.3f [dict get [compareRuns $short $long] worst_db]] [dict get [compareRuns $short $long] worst_dbm]
} -result {0.090 -28.0}

test record-5 {steps past the P1dB are left out} -body {
    set long [runFolder long5 -30 {15.000 14.900 14.000 11.000} -28.5]
    set short [runFolder short5 -30 {15.000 14.900 14.010 12.000} -28.5]
    format %.3f [dict get [compareRuns $short $long] worst_db]
} -result {0.010}

# BAD INPUT
test record-6 {runs over different powers fail} -body {
    set long [runFolder long6 -30 {15.000 14.900 14.000} -28.5]
    set short [runFolder short6 -20 {15.000 14.900 14.000} -18.5]
    errorOf {compareRuns $short $long}
} -result {the two runs stepped through different powers}

test record-7 {a missing run folder fails} -body {
    set long [runFolder long7 -30 {15.000 14.900 14.000} -28.5]
    string match "*absent*" [errorOf {compareRuns [file join $scratch absent] $long}]
} -result 1

test record-8 {the command line fails on a missing run} -body {
    set long [runFolder long8 -30 {15.000 14.900 14.000} -28.5]
    set status [catch {exec [info nameofexecutable] [file join [file dirname $testsDir] benches compression_record.tcl] \
        typical [file join $scratch absent] $long} message]
    list $status [string match "*compression_record.tcl:*" $message]
} -result {1 1}

file delete -force $scratch
cleanupTests
