package require tcltest 2.5
namespace import ::tcltest::*

set testsDir [file dirname [file normalize [info script]]]
set root [file dirname $testsDir]
set casesDir [file join $testsDir cases]
source [file join $root flow bench.tcl]

set tclsh [info nameofexecutable]

# SCRATCH AND ENVIRONMENT
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flow-tests-[pid]]
file delete -force $scratch
file mkdir $scratch
if {[info exists env(SIGNOFF_DIR)]} {
    set savedSignoffDir $env(SIGNOFF_DIR)
    unset env(SIGNOFF_DIR)
}

# HELPERS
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

# Writes text into the scratch folder under name and returns the path.
proc scratchCase {name text} {
    set path [file join $::scratch $name]
    writeText $path $text
    return $path
}

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

set routeLog [readText [file join $casesDir flow_route.log]]
set timingReport [readText [file join $casesDir flow_timing.rpt]]
set finishLog [readText [file join $casesDir flow_report.log]]

# ROUTE LOG
test route-1 {the last router and antenna counts stand} -body {
    flowbench::routeViolations [file join $casesDir flow_route.log]
} -result {route 3 antenna 2}

test route-2 {the last count stands in either order} -body {
    set swapped [string map {"violations = 3." "violations = 0." "violations = 5." "violations = 3."} $routeLog]
    set swapped [string map {"violations = 0." "violations = 5."} $swapped]
    set swapped [string map {"Found 4 net" "Found 9 net" "Found 2 net" "Found 4 net"} $swapped]
    set swapped [string map {"Found 9 net" "Found 2 net"} $swapped]
    flowbench::routeViolations [scratchCase swapped_route.log $swapped]
} -result {route 5 antenna 4}

test route-3 {an unfinished route or a missing count fails} -body {
    set unfinished [string map {"[INFO DRT-0198] Complete detail routing.\n" ""} $routeLog]
    set noCount [join [lsearch -all -inline -not [split $routeLog \n] {*DRT-0199*}] \n]
    set noAntenna [join [lsearch -all -inline -not [split $routeLog \n] {*ANT-0002*}] \n]
    list [errorOf {flowbench::routeViolations [scratchCase unfinished.log $unfinished]}] \
        [errorOf {flowbench::routeViolations [scratchCase no_count.log $noCount]}] \
        [errorOf {flowbench::routeViolations [scratchCase no_antenna.log $noAntenna]}]
} -result {{unfinished.log: detailed routing did not complete}\
    {no_count.log: no violation count of the detailed router}\
    {no_antenna.log: no antenna count after detailed routing}}

test route-4 {a garbled count fails, even before the last} -body {
    list [errorOf {flowbench::routeViolations [scratchCase words.log \
            [string map {"violations = 3." "violations = three."} $routeLog]]}] \
        [errorOf {flowbench::routeViolations [scratchCase early.log \
            [string map {"violations = 1." "violations = 1"} $routeLog]]}]
} -result {{words.log: garbled count: [INFO DRT-0199]   Number of violations = three.}\
    {early.log: garbled count: [INFO DRT-0199]   Number of violations = 1}}

test route-5 {a missing log fails} -body {
    errorOf {flowbench::routeViolations [file join $scratch absent.log]}
} -match glob -result {absent.log: file not found*}

# TIMING REPORT
test timing-1 {slacks and design-rule violators of one corner} -body {
    set report [flowbench::timingReport [file join $casesDir flow_timing.rpt] slow]
    list [dict get $report parasitics] [rounded [list [dict get $report setup] [dict get $report hold]]] \
        [dict get $report rules]
} -result {6_final.spef {-0.1234 0.0567} 3}

test timing-2 {a negative hold slack reads negative, a positive setup slack positive} -body {
    set flipped [string map {"max -0.1234" "max 0.1234" "min 0.0567" "min -0.0567"} $timingReport]
    set report [flowbench::timingReport [scratchCase flipped.rpt $flipped] slow]
    rounded [list [dict get $report setup] [dict get $report hold]]
} -result {0.1234 -0.0567}

test timing-3 {several slacks in a section give the worst, in either order} -body {
    set first [string map {"worst slack max -0.1234" "worst slack max 0.5000\nworst slack max -0.2000"
        "worst slack min 0.0567" "worst slack min 0.0300\nworst slack min 0.0900"} $timingReport]
    set second [string map {"worst slack max -0.1234" "worst slack max -0.2000\nworst slack max 0.5000"
        "worst slack min 0.0567" "worst slack min 0.0900\nworst slack min 0.0300"} $timingReport]
    lmap path [list [scratchCase first.rpt $first] [scratchCase second.rpt $second]] {
        set report [flowbench::timingReport $path slow]
        rounded [list [dict get $report setup] [dict get $report hold]]
    }
} -result {{-0.2000 0.0300} {-0.2000 0.0300}}

test timing-4 {another corner's report fails} -body {
    errorOf {flowbench::timingReport [file join $casesDir flow_timing.rpt] fast}
} -result {flow_timing.rpt: expected corner fast}

test timing-5 {a missing section or value fails} -body {
    set noHold [string map {"== hold\nworst slack min 0.0567\n" ""} $timingReport]
    set noValue [string map {"worst slack min 0.0567\n" ""} $timingReport]
    set noRule [string map {"max fanout violations 1\n" ""} $timingReport]
    list [errorOf {flowbench::timingReport [scratchCase no_hold.rpt $noHold] slow}] \
        [errorOf {flowbench::timingReport [scratchCase no_value.rpt $noValue] slow}] \
        [errorOf {flowbench::timingReport [scratchCase no_rule.rpt $noRule] slow}]
} -result {{no_hold.rpt: no hold section} {no_value.rpt: no hold value} {no_rule.rpt: no fanout value}}

test timing-6 {an unparsed or unreadable line fails} -body {
    set extra [string map {"== hold\n" "== hold\nNo paths found.\n"} $timingReport]
    set infinite [string map {"max -0.1234" "max INF"} $timingReport]
    set fraction [string map {"slew violations 2" "slew violations 2.5"} $timingReport]
    list [errorOf {flowbench::timingReport [scratchCase extra.rpt $extra] slow}] \
        [errorOf {flowbench::timingReport [scratchCase infinite.rpt $infinite] slow}] \
        [errorOf {flowbench::timingReport [scratchCase fraction.rpt $fraction] slow}]
} -result {{extra.rpt: unparsed line in hold: No paths found.}\
    {infinite.rpt setup slack: "INF" is not a finite number}\
    {fraction.rpt slew: cannot read "2.5" as a count}}

test timing-7 {a report that stops early or is missing fails} -body {
    set cut [string range $timingReport 0 [string first "== record" $timingReport]-1]
    list [errorOf {flowbench::timingReport [scratchCase cut.rpt $cut] slow}] \
        [errorOf {flowbench::timingReport [scratchCase empty.rpt ""] slow}] \
        [string match {absent.rpt: file not found*} \
            [errorOf {flowbench::timingReport [file join $scratch absent.rpt] slow}]]
} -result {{cut.rpt: report ends early} {empty.rpt: report ends early} 1}

# FINISH REPORT AND TIME
test finish-1 {cell count without fill, and the design area} -body {
    lassign [flowbench::finishReport [file join $casesDir flow_report.log]] cells area
    list $cells [format %.1f $area]
} -result {43 889.0}

test finish-2 {a cell table that does not add up, or is garbled, fails} -body {
    set short [string map {"Inverter                                  4" "Inverter                                  5"} $finishLog]
    set garbled [string map {"Sequential cell                          12" "Sequential cell                          twelve"} $finishLog]
    list [errorOf {flowbench::finishReport [scratchCase short.log $short]}] \
        [errorOf {flowbench::finishReport [scratchCase garbled.log $garbled]}]
} -result {{short.log: cell type rows add up to 1572, the total says 1571}\
    {garbled.log Sequential cell: cannot read "twelve" as a count}}

test finish-3 {no cell table, no total or no design area fails} -body {
    set noTable [string map {"Cell type report:" "Cell report:"} $finishLog]
    set noTotal [string map {"  Total                                  1571    6401.20\n" ""} $finishLog]
    set noArea [string map {"Design area 889" "Area 889"} $finishLog]
    list [errorOf {flowbench::finishReport [scratchCase no_table.log $noTable]}] \
        [errorOf {flowbench::finishReport [scratchCase no_total.log $noTotal]}] \
        [errorOf {flowbench::finishReport [scratchCase no_area.log $noArea]}]
} -result {{no_table.log: no cell type report}\
    {no_total.log: unparsed line in the cell type report: Report metrics stage 6, finish...}\
    {no_area.log: no design area}}

test time-1 {wall seconds, and user plus system seconds} -body {
    rounded [flowbench::flowTime [file join $casesDir flow.time]]
} -result {63.0500 73.1900}

test time-2 {a failed or garbled time file fails} -body {
    list [errorOf {flowbench::flowTime [scratchCase failed.time "Command exited with non-zero status 2\n13.41 8.77 4.67\n"]}] \
        [errorOf {flowbench::flowTime [scratchCase garbled.time "63.05 -- 18.21\n"]}]
} -result {{failed.time: expected one line of wall, user and system seconds}\
    {garbled.time user: cannot read "--" as a number}}

# THE BENCH
proc runBench {environment} {
    set out [file join $::scratch bench.out]
    set err [file join $::scratch bench.err]
    set status 0
    if {[catch {exec env {*}$environment $::tclsh [file join $::root flow bench.tcl] >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "bench.tcl did not run: $message"
        }
        set status [lindex $code 2]
    }
    list $status [readText $out] [string trim [readText $err]]
}

test bench-1 {the bench outside signoff fails} -body {
    runBench {}
} -result {1 {} {flow: SIGNOFF_DIR is not set: run this bench through signoff}}

test bench-2 {a missing tool fails the bench and prints no figure} -body {
    set run [file join $scratch bench_tool]
    set empty [file join $scratch no_tools]
    file mkdir $run $empty
    lassign [runBench [list SIGNOFF_DIR=$run PATH=$empty FLOW_HOME=$empty PDK_ROOT=$empty]] status out err
    list $status $out $err [string trim [readText [file join $run run.log]]]
} -result {1 {} {flow: the flow failed (child process exited abnormally), see run.log} {run.tcl: make not found on PATH}}

# CLEANUP
file delete -force $scratch
if {[info exists savedSignoffDir]} {
    set env(SIGNOFF_DIR) $savedSignoffDir
}
cleanupTests
