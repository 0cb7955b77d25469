package require tcltest 2.5
namespace import ::tcltest::*

set testsDir [file dirname [file normalize [info script]]]
set root [file dirname $testsDir]
set casesDir [file join $testsDir cases]
source [file join $root rtl bench.tcl]

set tclsh [info nameofexecutable]

# SCRATCH AND ENVIRONMENT
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic-tests-[pid]]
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

set selfCheckLog [readText [file join $casesDir logic_selfcheck.log]]
set resetLog [readText [file join $casesDir logic_reset.log]]

# COUNT LINES
test counts-1 {the self-checking testbench's counts} -body {
    logicbench::selfCheckCounts $selfCheckLog
} -result {checks 28852 failures 3}

test counts-2 {the reset test's counts, each in its own field} -body {
    logicbench::resetCounts $resetLog 8
} -result {ready_cycles 8 checks 101 unknown 2 failures 5}

test counts-3 {a missing count line fails} -body {
    set cut [join [lsearch -all -inline -not [split $selfCheckLog \n] {*checks =*}] \n]
    list [errorOf {logicbench::selfCheckCounts $cut}] [errorOf {logicbench::resetCounts "" 8}]
} -result {{remneut_gain_ctrl_tb printed no count line} {remneut_gain_ctrl_reset_tb printed no count line}}

test counts-4 {a garbled count line fails} -body {
    list [errorOf {logicbench::selfCheckCounts [string map {"failures = 3" "failures = three"} $selfCheckLog]}] \
        [errorOf {logicbench::selfCheckCounts [string map {"failures = 3" "failures = 3.0"} $selfCheckLog]}] \
        [errorOf {logicbench::resetCounts [string map {"unknown outputs = 2, " ""} $resetLog] 8}]
} -result {{remneut_gain_ctrl_tb count line garbled: remneut_gain_ctrl_tb: checks = 28852, failures = three}\
    {remneut_gain_ctrl_tb count line garbled: remneut_gain_ctrl_tb: checks = 28852, failures = 3.0}\
    {remneut_gain_ctrl_reset_tb count line garbled: remneut_gain_ctrl_reset_tb: READY_CYCLES = 8, checks = 101, failures = 5}}

test counts-5 {zero checks fail} -body {
    list [errorOf {logicbench::selfCheckCounts [string map {"checks = 28852" "checks = 0"} $selfCheckLog]}] \
        [errorOf {logicbench::resetCounts [string map {"checks = 101" "checks = 0"} $resetLog] 8}]
} -result {{remneut_gain_ctrl_tb made no checks} {remneut_gain_ctrl_reset_tb made no checks}}

test counts-6 {two count lines, or a reset test run at another count, fail} -body {
    list [errorOf {logicbench::selfCheckCounts "$selfCheckLog$selfCheckLog"}] \
        [errorOf {logicbench::resetCounts $resetLog 12}]
} -result {{remneut_gain_ctrl_tb printed 2 count lines}\
    {remneut_gain_ctrl_reset_tb ran with READY_CYCLES = 8, the RTL has 12}}

# RTL DEFAULT AND CELL REPORT
test ready-1 {the count is read from the RTL} -body {
    set path [file join $scratch ready.sv]
    writeText $path "module m #(\n    parameter int READY_CYCLES = 13   // settling\n) ();\nendmodule\n"
    logicbench::readyCycles $path
} -result 13

test ready-2 {no default or two defaults fail} -body {
    set none [file join $scratch none.sv]
    set two [file join $scratch two.sv]
    writeText $none "module m #(parameter int READY = 13) ();\nendmodule\n"
    writeText $two "    parameter int READY_CYCLES = 8,\n    parameter int READY_CYCLES = 9\n"
    list [errorOf {logicbench::readyCycles $none}] [errorOf {logicbench::readyCycles $two}] \
        [string match {*file not found*} [errorOf {logicbench::readyCycles [file join $scratch absent.sv]}]]
} -result {{none.sv: expected one default of READY_CYCLES, found 0} {two.sv: expected one default of READY_CYCLES, found 2} 1}

test cells-1 {cell count and area of the synthesis} -body {
    logicbench::cellReport [file join $casesDir logic_cells.txt]
} -result {34 798.26}

test cells-2 {a report without a cell count fails} -body {
    set path [file join $scratch cells.txt]
    writeText $path "=== remneut_gain_ctrl ===\n       38        - wires\n"
    errorOf {logicbench::cellReport $path}
} -result {cells.txt: no cell count}

# ROUTED NETLIST
test routed-1 {the routed netlist behind its timescale is taken as it is} -body {
    set path [file join $scratch remneut_gain_ctrl_routed.v]
    writeText $path "`timescale 1ns / 1ps\n[readText [file join $casesDir logic_routed.v]]"
    expr {[logicbench::routedNetlist $path] eq $path}
} -result 1

test routed-2 {a missing netlist, one without its timescale, or one without the module, fails} -body {
    set other [file join $scratch other.v]
    writeText $other "`timescale 1ns / 1ps\nmodule remneut_gain_ctrl_cosim (clk);\nendmodule\n"
    list [errorOf {logicbench::routedNetlist [file join $scratch absent.v]}] \
        [errorOf {logicbench::routedNetlist [file join $casesDir logic_routed.v]}] \
        [errorOf {logicbench::routedNetlist $other}]
} -result [list "routed netlist [file join $scratch absent.v] not found: run make cosim" \
    {logic_routed.v does not begin with its timescale} {other.v holds no module remneut_gain_ctrl}]

# THE BENCH
proc runBench {environment} {
    set out [file join $::scratch bench.out]
    set err [file join $::scratch bench.err]
    set status 0
    if {[catch {exec env {*}$environment $::tclsh [file join $::root rtl bench.tcl] >$out 2>$err} message options]} {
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
} -result {1 {} {logic: SIGNOFF_DIR is not set: run this bench through signoff}}

test bench-2 {a missing tool fails the bench} -body {
    set run [file join $scratch bench_tool]
    set empty [file join $scratch no_tools]
    file mkdir $run $empty
    lassign [runBench [list SIGNOFF_DIR=$run PATH=$empty]] status out err
    list $status [string match {# READY_CYCLES *} $out] $err
} -result {1 1 {logic: yosys not found on PATH}}

# CLEANUP
file delete -force $scratch
if {[info exists savedSignoffDir]} {
    set env(SIGNOFF_DIR) $savedSignoffDir
}
cleanupTests
