package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set placement [file join $root tests cases remneut_place.sch]

# Nets of the two placements in tests/cases/remneut_place.sch, by port of the symbol.
set ampNets {rfinp antp rfinn antn rfoutp mixp rfoutn mixn iref ibias lowgain gainsel vdd avdd vss agnd}
set spareNets {rfinp sinp rfinn sinn rfoutp soutp rfoutn soutn iref siref lowgain sgain vdd svdd vss svss}

# SCRATCH
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] symbol-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc topPorts {} {
    foreach line [split [readText [file join $::root spice remneut.spice]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 1] eq {.subckt remneut}} {
            return [lrange $words 2 end]
        }
    }
    error "spice/remneut.spice has no .subckt remneut line"
}

proc expectedLine {instance nets} {
    set line X$instance
    foreach port [topPorts] {
        if {![dict exists $nets $port]} {
            error "port $port of remneut is not placed in the test schematic"
        }
        append line " " [dict get $nets $port]
    }
    return "$line remneut"
}

proc instanceLine {netlist instance} {
    set found {}
    foreach line [split $netlist \n] {
        if {[string match "X$instance *" $line]} {
            lappend found [string trim $line]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] lines for X$instance in the netlist"
    }
    return [lindex $found 0]
}

# NETLIST ONCE
# xschem resolves cells/remneut.sym against its working folder, so it runs from the root. It
# exits non-zero on an open or undriven net, which is why the test sheet gives every net a pin.
set netlistPath [file join $scratch remneut_place.spice]
if {[auto_execok xschem] eq ""} {
    set netlistFailed 1
    set netlistLog "xschem is not on PATH"
} else {
    set env(PDK) ihp-sg13g2
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        set env(PDK_ROOT) /opt/pdk
    }
    file mkdir [file join $env(HOME) .xschem]
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    set savedFolder [pwd]
    cd $root
    set netlistFailed [catch {
        exec xschem -n -s -q -x --tcl {set undo_type memory} --rcfile $rcfile \
            -o $scratch -N remneut_place.spice $placement 2>@1
    } netlistLog]
    cd $savedFolder
}

proc netlist {} {
    if {$::netlistFailed} {
        error "xschem failed: $::netlistLog"
    }
    if {![file exists $::netlistPath] || [file size $::netlistPath] == 0} {
        error "xschem wrote no netlist: $::netlistLog"
    }
    set text [readText $::netlistPath]
    if {[string match "*IS MISSING*" $text]} {
        error "a symbol was not found: $text"
    }
    return $text
}

# PORT ORDER
test symbol-top-ports {remneut.spice keeps the ports the symbol was drawn for} -body {
    topPorts
} -result {rfinp rfinn rfoutp rfoutn iref lowgain vdd vss}

test symbol-placed {a placed remneut netlists in the .subckt order with its own nets} -body {
    instanceLine [netlist] amp
} -result [expectedLine amp $ampNets]

test symbol-turned {a rotated and flipped placement keeps the port order} -body {
    instanceLine [netlist] spare
} -result [expectedLine spare $spareNets]

# CLEANUP
file delete -force $scratch
cleanupTests
