#!/usr/bin/env tclsh
source [file join [file dirname [file dirname [file normalize [info script]]]] benches post_numbers.tcl]

namespace eval flowbench {
    variable flowDir [file dirname [file normalize [info script]]]
    variable top remneut_gain_ctrl
    variable countPattern {^[0-9]+$}
}

proc flowbench::count {text where} {
    variable countPattern
    if {![regexp $countPattern $text]} {
        rfpost::fail "$where: cannot read \"$text\" as a count"
    }
    scan $text %d
}

# ROUTE LOG
# The detailed router prints a count after every iteration, and the antenna checker one for
# each pass. The last of each stands for the routed design.
proc flowbench::routeViolations {path} {
    set label [file tail $path]
    set lines [rfpost::readLines $path]
    set text [join $lines \n]
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.$} $text]} {
        rfpost::fail "$label: detailed routing did not complete"
    }
    set routes [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} $text]
    if {![llength $routes]} {
        rfpost::fail "$label: no violation count of the detailed router"
    }
    set antennas [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\S+) net violations\.$} $text]
    if {![llength $antennas]} {
        rfpost::fail "$label: no antenna count after detailed routing"
    }
    foreach line $lines {
        if {[regexp {DRT-0199|ANT-0002} $line] && ![regexp {= [0-9]+\.$|Found [0-9]+ net} $line]} {
            rfpost::fail "$label: garbled count: [string trim $line]"
        }
    }
    dict create route [count [lindex $routes end] "$label route"] \
        antenna [count [lindex $antennas end] "$label antenna"]
}

# TIMING REPORT
# flow/timing.tcl writes the figures ahead of its record section. Every line there must
# read, and a section that names several values gives its worst.
proc flowbench::timingReport {path corner} {
    set label [file tail $path]
    set lines [rfpost::readLines $path]
    while {[llength $lines] && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[lindex $lines end] ne "== end"} {
        rfpost::fail "$label: report ends early"
    }
    set section header
    set values [dict create setup {} hold {} slew {} capacitance {} fanout {}]
    set header {}
    set seen {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^== (.+)$} $line -> name]} {
            if {$name in {record end}} {
                break
            }
            if {$name ni {setup hold {design rules}} || $name in $seen} {
                rfpost::fail "$label: unexpected section \"$name\""
            }
            lappend seen $name
            set section $name
            continue
        }
        switch -- $section {
            header {
                if {![regexp {^(corner|liberty|parasitics) (.+)$} $line -> key value]} {
                    rfpost::fail "$label: unparsed line: $line"
                }
                dict set header $key $value
            }
            setup - hold {
                set kind [expr {$section eq "setup" ? "max" : "min"}]
                if {![regexp "^worst slack $kind (\\S+)\$" $line -> value]} {
                    rfpost::fail "$label: unparsed line in $section: $line"
                }
                dict lappend values $section [rfpost::number $value "$label $section slack"]
            }
            {design rules} {
                if {![regexp {^max (slew|capacitance|fanout) violations (\S+)$} $line -> rule value]} {
                    rfpost::fail "$label: unparsed line in design rules: $line"
                }
                dict lappend values $rule [count $value "$label $rule"]
            }
        }
    }
    foreach name {setup hold {design rules}} {
        if {$name ni $seen} {
            rfpost::fail "$label: no $name section"
        }
    }
    if {![dict exists $header corner] || [dict get $header corner] ne $corner} {
        rfpost::fail "$label: expected corner $corner"
    }
    if {![dict exists $header parasitics]} {
        rfpost::fail "$label: no parasitics named"
    }
    dict for {name list} $values {
        if {![llength $list]} {
            rfpost::fail "$label: no $name value"
        }
    }
    dict create corner $corner parasitics [dict get $header parasitics] \
        setup [tcl::mathfunc::min {*}[dict get $values setup]] \
        hold [tcl::mathfunc::min {*}[dict get $values hold]] \
        rules [tcl::mathop::+ {*}[dict get $values slew] {*}[dict get $values capacitance] \
            {*}[dict get $values fanout]]
}

# FINISH REPORT
# Cell count from the flow's cell type table, fill aside, and area from its design area line.
proc flowbench::finishReport {path} {
    set label [file tail $path]
    set lines [rfpost::readLines $path]
    set start [lsearch -regexp $lines {^Cell type report:\s+Count\s+Area$}]
    if {$start < 0} {
        rfpost::fail "$label: no cell type report"
    }
    set sum 0
    set fill 0
    set total {}
    foreach line [lrange $lines $start+1 end] {
        if {![regexp {^\s+(\S.*?)\s+(\S+)\s+(\S+)$} $line -> kind number area]} {
            rfpost::fail "$label: unparsed line in the cell type report: $line"
        }
        set number [count $number "$label $kind"]
        rfpost::number $area "$label $kind area"
        if {$kind eq "Total"} {
            set total $number
            break
        }
        incr sum $number
        if {$kind eq "Fill cell"} {
            set fill $number
        }
    }
    if {$total eq ""} {
        rfpost::fail "$label: cell type report has no total"
    }
    if {$total != $sum} {
        rfpost::fail "$label: cell type rows add up to $sum, the total says $total"
    }
    set areas [regexp -all -inline -line {^Design area (\S+) um\^2 \S+% utilization\.$} [join $lines \n]]
    if {![llength $areas]} {
        rfpost::fail "$label: no design area"
    }
    list [expr {$total - $fill}] [rfpost::number [lindex $areas end] "$label design area"]
}

# Wall and CPU seconds of the whole flow, from /usr/bin/time -f "%e %U %S".
proc flowbench::flowTime {path} {
    set label [file tail $path]
    set lines [lsearch -all -inline -not -exact [rfpost::readLines $path] ""]
    if {[llength $lines] != 1 || [llength [lindex $lines 0]] != 3} {
        rfpost::fail "$label: expected one line of wall, user and system seconds"
    }
    lassign [lindex $lines 0] wall user system
    list [rfpost::number $wall "$label wall"] \
        [expr {[rfpost::number $user "$label user"] + [rfpost::number $system "$label system"]}]
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

rfpost::run flow {
    set folder [file normalize [rfpost::environment SIGNOFF_DIR]]
    if {![file isdirectory $folder]} {
        rfpost::fail "$folder does not exist"
    }

    # FLOW
    if {[catch {exec [info nameofexecutable] [file join $flowbench::flowDir run.tcl] $folder \
            >[file join $folder run.log] 2>@1} message]} {
        rfpost::fail "the flow failed ($message), see run.log"
    }
    set stage [file join ihp-sg13g2 $flowbench::top base]

    # REPORTS
    set routed [flowbench::routeViolations [file join $folder logs $stage 5_2_route.log]]
    set timing {}
    foreach corner {slow fast} {
        dict set timing $corner [flowbench::timingReport [file join $folder timing $corner.rpt] $corner]
    }
    lassign [flowbench::finishReport [file join $folder logs $stage 6_report.log]] cells area
    lassign [flowbench::flowTime [file join $folder flow.time]] wall cpu

    # FIGURES
    set rules 0
    dict for {corner report} $timing {
        rfpost::note "$corner: [dict get $report parasitics], design-rule violators [dict get $report rules]"
        incr rules [dict get $report rules]
    }
    rfpost::note "router [dict get $routed route], antenna nets [dict get $routed antenna]"
    rfpost::figure violations [expr {[dict get $routed route] + [dict get $routed antenna] + $rules}]
    foreach corner {slow fast} {
        rfpost::figure setup_slack_${corner}_ns [dict get $timing $corner setup]
        rfpost::figure hold_slack_${corner}_ns [dict get $timing $corner hold]
    }
    rfpost::figure cells $cells
    rfpost::figure area_um2 $area
    rfpost::figure cpu_s $cpu
    rfpost::figure wall_s $wall
}
