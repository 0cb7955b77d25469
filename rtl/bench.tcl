#!/usr/bin/env tclsh
source [file join [file dirname [file dirname [file normalize [info script]]]] benches post_numbers.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] model testbench.tcl]

namespace eval logicbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable top remneut_gain_ctrl
    variable seed 11
    variable chirps 200
}

# The testbenches take the count from the RTL, so every check follows its default.
proc logicbench::readyCycles {path} {
    set found [regexp -all -inline -line {^\s*parameter\s+int\s+READY_CYCLES\s*=\s*([0-9]+)\M} \
        [join [rfpost::readLines $path] \n]]
    if {[llength $found] != 2} {
        rfpost::fail "[file tail $path]: expected one default of READY_CYCLES, found [expr {[llength $found] / 2}]"
    }
    lindex $found 1
}

# COUNT LINES
# Each testbench ends with one line of counts. A line that begins like it and does not read
# whole is garbled, and a run with no checks proves nothing.
proc logicbench::countLine {log prefix pattern names} {
    set lines [lsearch -all -inline -regexp [split $log \n] "^$prefix: .*checks ="]
    if {[llength $lines] == 0} {
        rfpost::fail "$prefix printed no count line"
    }
    if {[llength $lines] > 1} {
        rfpost::fail "$prefix printed [llength $lines] count lines"
    }
    set line [string trim [lindex $lines 0]]
    set values [lrange [regexp -inline "^$prefix: $pattern\$" $line] 1 end]
    if {[llength $values] != [llength $names]} {
        rfpost::fail "$prefix count line garbled: $line"
    }
    set counts {}
    foreach name $names value $values {
        dict set counts $name [scan $value %d]
    }
    if {[dict get $counts checks] == 0} {
        rfpost::fail "$prefix made no checks"
    }
    return $counts
}

proc logicbench::selfCheckCounts {log} {
    countLine $log remneut_gain_ctrl_tb {checks = ([0-9]+), failures = ([0-9]+)} {checks failures}
}

proc logicbench::resetCounts {log readyCycles} {
    set counts [countLine $log remneut_gain_ctrl_reset_tb \
        {READY_CYCLES = ([0-9]+), checks = ([0-9]+), unknown outputs = ([0-9]+), failures = ([0-9]+)} \
        {ready_cycles checks unknown failures}]
    if {[dict get $counts ready_cycles] != $readyCycles} {
        rfpost::fail "remneut_gain_ctrl_reset_tb ran with READY_CYCLES = [dict get $counts ready_cycles], the RTL has $readyCycles"
    }
    return $counts
}

# SIMULATION
# Compiles and runs one testbench in folder, and returns what vvp printed.
proc logicbench::simulate {folder name top sources parameters} {
    set iverilog [modeltb::tool iverilog]
    set vvp [modeltb::tool vvp]
    set overrides {}
    dict for {parameter value} $parameters {
        lappend overrides -P$top.$parameter=$value
    }
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    file delete $image $log
    if {[catch {exec {*}$iverilog -g2012 -s $top {*}$overrides -o $image {*}$sources \
            >[file join $folder $name.compile.log] 2>@1} message]} {
        rfpost::fail "iverilog $name failed ($message), see $name.compile.log"
    }
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$vvp -n $image >$log 2>@1} message]
    cd $here
    set text [join [rfpost::readLines $log] \n]
    if {$status} {
        rfpost::fail "vvp $name failed ($message), see $name.log"
    }
    return $text
}

# Synthesises the RTL into folder with the project's script, and returns the netlist.
proc logicbench::synthesise {folder} {
    variable root
    variable top
    set yosys [modeltb::tool yosys]
    set log [file join $folder synth.log]
    # abc hangs under a long TMPDIR
    set status [catch {exec env SYNTH_DIR=$folder TMPDIR=/tmp {*}$yosys -q -l $log \
        -c [file join $root rtl synth.tcl] >/dev/null 2>@1} message]
    if {$status} {
        rfpost::fail "yosys failed ($message), see synth.log"
    }
    set netlist [file join $folder $top.v]
    if {![file isfile $netlist]} {
        rfpost::fail "yosys wrote no $top.v, see synth.log"
    }
    return $netlist
}

# The flow's routed netlist as make cosim leaves it, behind a timescale of its own, because
# OpenROAD writes none and the testbench's would otherwise carry over to it.
proc logicbench::routedNetlist {path} {
    variable top
    if {![file isfile $path]} {
        rfpost::fail "routed netlist $path not found: run make cosim"
    }
    set lines [rfpost::readLines $path]
    if {[string trim [lindex $lines 0]] ne "`timescale 1ns / 1ps"} {
        rfpost::fail "[file tail $path] does not begin with its timescale"
    }
    if {![regexp -line "^module $top \\(" [join $lines \n]]} {
        rfpost::fail "[file tail $path] holds no module $top"
    }
    return $path
}

# Cell count and area from the stat report of the synthesis.
proc logicbench::cellReport {path} {
    set text [join [rfpost::readLines $path] \n]
    if {![regexp -line {^\s*([0-9]+)\s+([0-9.]+)\s+cells\s*$} $text -> cells area]} {
        rfpost::fail "[file tail $path]: no cell count"
    }
    list $cells [rfpost::number $area "[file tail $path] area"]
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

rfpost::run logic {
    set folder [file normalize [rfpost::environment SIGNOFF_DIR]]
    if {![file isdirectory $folder]} {
        rfpost::fail "$folder does not exist"
    }
    set cellModels [file join [rfpost::environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    foreach name {sg13g2_stdcell.v sg13g2_udp.v} {
        if {![file isfile [file join $cellModels $name]]} {
            rfpost::fail "$name not found in $cellModels"
        }
    }
    set rtl [file join $logicbench::root rtl]
    set design [file join $rtl $logicbench::top.sv]
    set readyCycles [logicbench::readyCycles $design]
    rfpost::note "READY_CYCLES $readyCycles"

    # SYNTHESIS
    set netlist [logicbench::synthesise $folder]
    lassign [logicbench::cellReport [file join $folder $logicbench::top.cells.txt]] cells area

    # SELF-CHECKING TESTBENCH, RTL AND ROUTED NETLIST
    set routed [logicbench::routedNetlist [file join $logicbench::root build rtl ${logicbench::top}_routed.v]]
    set cellFiles [list [file join $cellModels sg13g2_stdcell.v] [file join $cellModels sg13g2_udp.v]]
    set selfBench [file join $rtl remneut_gain_ctrl_tb.sv]
    set model [file join $logicbench::root model remneut.sv]
    set selfParameters [dict create READY_CYCLES $readyCycles SEED $logicbench::seed CHIRPS $logicbench::chirps]
    set log [logicbench::simulate $folder selfcheck remneut_gain_ctrl_tb [list $selfBench $design $model] \
        $selfParameters]
    set selfCheck [logicbench::selfCheckCounts $log]
    set log [logicbench::simulate $folder selfcheck_routed remneut_gain_ctrl_tb \
        [list $selfBench $routed $model {*}$cellFiles] $selfParameters]
    set selfRouted [logicbench::selfCheckCounts $log]

    # RESET TEST, RTL, GATES AND ROUTED NETLIST
    set resetBench [file join $rtl remneut_gain_ctrl_reset_tb.sv]
    set resetParameters [dict create READY_CYCLES $readyCycles]
    set log [logicbench::simulate $folder reset_rtl remneut_gain_ctrl_reset_tb [list $resetBench $design] \
        $resetParameters]
    set resetRtl [logicbench::resetCounts $log $readyCycles]
    set log [logicbench::simulate $folder reset_gates remneut_gain_ctrl_reset_tb \
        [list $resetBench $netlist {*}$cellFiles] $resetParameters]
    set resetGates [logicbench::resetCounts $log $readyCycles]
    set log [logicbench::simulate $folder reset_routed remneut_gain_ctrl_reset_tb \
        [list $resetBench $routed {*}$cellFiles] $resetParameters]
    set resetRouted [logicbench::resetCounts $log $readyCycles]

    # FIGURES
    # failures holds the reset test's wrong values too, so that no failed check goes unread.
    set runs [list selfcheck $selfCheck selfcheck_routed $selfRouted reset_rtl $resetRtl \
        reset_gates $resetGates reset_routed $resetRouted]
    set totals [dict create failures 0 unknown 0 checks 0]
    foreach {label counts} $runs {
        rfpost::note "$label: $counts"
        foreach name {failures unknown checks} {
            if {[dict exists $counts $name]} {
                dict incr totals $name [dict get $counts $name]
            }
        }
    }
    rfpost::figure failures [dict get $totals failures]
    rfpost::figure unknown_outputs [dict get $totals unknown]
    rfpost::figure checks [dict get $totals checks]
    rfpost::figure cells $cells
    rfpost::figure area_um2 $area
}
