package require tcltest 2.5

set testsDir [file dirname [file normalize [info script]]]
set counts {}

proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::counts [list $numTests(Total) $numTests(Passed) $numTests(Skipped) $numTests(Failed)]
}

# RUN
# The log is read back afterwards because a test file that dies is only reported in its text.
set logChannel [file tempfile logPath rfpost-tests.log]
close $logChannel
tcltest::configure -testdir $testsDir -file *.test -tmpdir [file dirname $logPath] -outfile $logPath {*}$argv
tcltest::runAllTests
close [tcltest::outputChannel]

set channel [open $logPath r]
set log [read $channel]
close $channel
file delete $logPath
puts -nonewline $log

# VERDICT
set problems {}
if {![llength $counts]} {
    lappend problems "no test summary"
} else {
    lassign $counts total passed skipped failed
    if {$total == 0} {
        lappend problems "no tests ran"
    }
    if {$failed > 0} {
        lappend problems "$failed failed"
    }
}
if {[regexp {Test file error|Test files exiting with errors} $log]} {
    lappend problems "a test file stopped with an error"
}

if {[llength $problems]} {
    puts "all.tcl: FAILED: [join $problems {, }]"
    exit 1
}
puts "tests: $passed passed, $failed failed, $skipped skipped"
exit 0
