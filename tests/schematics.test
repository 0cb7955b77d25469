package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root cells draw_schematics.tcl]
set netlister [file join $root cells netlist.sh]
set tclsh [info nameofexecutable]

# Ports and devices by model of the cells drawn in xschem.
set drawnCells {
    remneut_feed       {vbias bp bn vss}          {cap_cmim 3 rppd 3}
    remneut_mirror     {vbias vss}                {npn13G2 1 cap_cmim 1 rppd 8}
    remneut_match_in   {rfp rfn bp bn vss}        {cap_cmim 4 coil 2}
    remneut_match_out  {cp cn rfp rfn vdd vss}    {coil_ct 1 cap_cmim 5 rppd 2}
    remneut_step_base  {a b lowgain vss}          {cap_cmim 2 rppd 16 sg13_lv_nmos 1}
    remneut_step_port  {a b lowgain vss}          {cap_cmim 2 rppd 14 sg13_lv_nmos 1}
}

# SCRATCH
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] schematics-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
proc readBytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

# The first differing line makes a failure readable without a diff tool.
proc sameBytes {generated committed} {
    set new [readBytes $generated]
    set old [readBytes $committed]
    if {$new eq $old} {
        return same
    }
    set number 0
    foreach newLine [split $new \n] oldLine [split $old \n] {
        incr number
        if {$newLine ne $oldLine} {
            return "line $number: generated {$newLine}, committed {$oldLine}"
        }
    }
    return "trailing newlines differ"
}

# Ports of the .subckt line and a count of device lines by model, the model being the last
# word before the first parameter.
proc subcktSummary {path cell} {
    if {![file exists $path]} {
        error "no netlist written for $cell"
    }
    set ports {}
    set models {}
    set inside 0
    foreach line [split [readBytes $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$inside && [string match -nocase .ends* [lindex $words 0]]} {
            set inside 0
        } elseif {$inside && [llength $words] && ![string match {[*.]*} [lindex $words 0]]} {
            set model {}
            foreach word [lrange $words 1 end] {
                if {[string match *=* $word]} {
                    break
                }
                set model $word
            }
            dict incr models $model
        }
    }
    if {![llength $ports]} {
        error "$cell: no .subckt line in $path"
    }
    return [list $ports $models]
}

proc sortedDict {values} {
    set sorted {}
    foreach key [lsort [dict keys $values]] {
        dict set sorted $key [dict get $values $key]
    }
    return $sorted
}

# DRAW THE PAIR ONCE
set drawFailed [catch {exec $tclsh $script $scratch 2>@1} drawLog]

# NETLIST ONCE
set netlistFolder [file join $scratch netlist]
if {[auto_execok xschem] eq ""} {
    set netlistFailed 1
    set netlistLog "xschem is not on PATH"
} else {
    set netlistFailed [catch {exec sh $netlister $netlistFolder 2>@1} netlistLog]
}

# TYPED-OUT PAIR
test schematics-remneut_pair {remneut_pair.sch is what the script draws} -body {
    if {$drawFailed} {
        error "draw_schematics.tcl failed: $drawLog"
    }
    list [sameBytes [file join $scratch remneut_pair.sch] [file join $root cells remneut_pair.sch]] \
        [lsort [glob -tails -directory $scratch *.sch]]
} -result {same remneut_pair.sch}

test schematics-no-argument {without an output folder the script stops with status 2} -body {
    set failed [catch {exec $tclsh $script 2>@1} message options]
    list $failed [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] end] \
        [string match "usage: *" $message]
} -result {1 CHILDSTATUS 2 1}

# DRAWN CELLS
foreach {cell ports models} $drawnCells {
    test schematics-netlist-$cell "$cell.sch netlists to its ports and devices" -body {
        if {$netlistFailed} {
            error "netlist.sh failed: $netlistLog"
        }
        lassign [subcktSummary [file join $netlistFolder $cell.spice] $cell] found counted
        list $found [sortedDict $counted]
    } -result [list $ports [sortedDict $models]]
}

# An xschem that exits cleanly but writes no netlist must stop the build.
test schematics-silent-xschem {netlist.sh fails when xschem writes nothing} -body {
    set stubFolder [file join $scratch stub]
    file mkdir $stubFolder
    set stub [file join $stubFolder xschem]
    set channel [open $stub w]
    puts $channel "#!/bin/sh\nexit 0"
    close $channel
    file attributes $stub -permissions 0755
    set savedPath $env(PATH)
    set env(PATH) "$stubFolder:$savedPath"
    set failed [catch {exec sh $netlister [file join $scratch silent] 2>@1} message options]
    set env(PATH) $savedPath
    list $failed [lindex [dict get $options -errorcode] 0] \
        [regexp -all {netlist missing or without a \.subckt line} $message]
} -result {1 CHILDSTATUS 7}

# CLEANUP
file delete -force $scratch
cleanupTests
