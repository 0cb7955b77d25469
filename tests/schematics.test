package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root cells draw_schematics.tcl]
set tclsh [info nameofexecutable]
set cells {remneut_pair remneut_feed remneut_mirror remneut_match_in remneut_match_out}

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

# DRAW ONCE
set drawFailed [catch {exec $tclsh $script $scratch 2>@1} drawLog]

# SCHEMATICS
foreach cell $cells {
    test schematics-$cell "$cell.sch is what the script draws" -body {
        if {$drawFailed} {
            error "draw_schematics.tcl failed: $drawLog"
        }
        sameBytes [file join $scratch $cell.sch] [file join $root cells $cell.sch]
    } -result same
}

test schematics-no-argument {without an output folder the script stops with status 2} -body {
    set failed [catch {exec $tclsh $script 2>@1} message options]
    list $failed [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] end] \
        [string match "usage: *" $message]
} -result {1 CHILDSTATUS 2 1}

# CLEANUP
file delete -force $scratch
cleanupTests
