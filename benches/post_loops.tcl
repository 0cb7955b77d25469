package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] post_numbers.tcl]

if {[info exists ::rfpost::loaded(loops)]} {
    return
}

namespace eval rfpost {
    variable loaded
    set loaded(loops) 1
}

# LOOP PHASE

proc rfpost::unwrapDegrees {res ims} {
    variable pi
    set phases {}
    set previous {}
    foreach re $res im $ims {
        set principal [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous eq ""} {
            set phase $principal
        } else {
            set step [expr {$principal - $previousPrincipal}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            set phase [expr {$previous + $step}]
        }
        lappend phases $phase
        set previous $phase
        set previousPrincipal $principal
    }
    return $phases
}

proc rfpost::oddMultiplesBetween {low high} {
    # Half-open (low, high], so a phase landing on a multiple counts once.
    set multiples {}
    set m [expr {int(ceil(($low - 180.0) / 360.0))}]
    for {} {1} {incr m} {
        set c [expr {180.0 + 360.0 * $m}]
        if {$c > $high} {
            break
        }
        if {$c > $low} {
            lappend multiples $c
        }
    }
    return $multiples
}

proc rfpost::distanceToOddMultiple {phase} {
    set nearest [expr {180.0 + 360.0 * round(($phase - 180.0) / 360.0)}]
    expr {abs($phase - $nearest)}
}

# Unwrapped phase in degrees and level in dB of a complex response on a rising frequency grid
proc rfpost::polarResponse {frequencies res ims name} {
    if {[llength $frequencies] < 2} {
        fail "fewer than two frequency points"
    }
    checkRising $frequencies "frequency" 1
    set phases [unwrapDegrees $res $ims]
    set levels {}
    foreach re $res im $ims f $frequencies {
        lappend levels [db20 [expr {hypot($re, $im)}] "$name at $f Hz"]
    }
    list $phases $levels
}

proc rfpost::loopFigure {frequencies res ims} {
    lassign [polarResponse $frequencies $res $ims |RR|] phases levels

    set crossings {}
    if {[distanceToOddMultiple [lindex $phases 0]] == 0.0} {
        lappend crossings [list [lindex $levels 0] [lindex $frequencies 0]]
    }
    for {set i 0} {$i < [llength $phases] - 1} {incr i} {
        set a [lindex $phases $i]
        set b [lindex $phases $i+1]
        if {$a == $b} {
            continue
        }
        if {$b > $a} {
            set multiples [oddMultiplesBetween $a $b]
        } else {
            set multiples [oddMultiplesBetween [expr {-$a}] [expr {-$b}]]
        }
        foreach c $multiples {
            if {$b < $a} {
                set c [expr {-$c}]
            }
            set share [expr {($c - $a) / ($b - $a)}]
            set fLow [lindex $frequencies $i]
            set fHigh [lindex $frequencies $i+1]
            set levelLow [lindex $levels $i]
            set levelHigh [lindex $levels $i+1]
            lappend crossings [list [expr {$levelLow + $share * ($levelHigh - $levelLow)}] \
                [expr {$fLow + $share * ($fHigh - $fLow)}]]
        }
    }

    if {[llength $crossings]} {
        set worst [lindex [lsort -real -decreasing -index 0 $crossings] 0]
        return [dict create level [lindex $worst 0] frequency [lindex $worst 1] \
            kind crossing crossings [llength $crossings]]
    }

    set best {}
    foreach phase $phases level $levels f $frequencies {
        set distance [distanceToOddMultiple $phase]
        if {$best eq "" || $distance < [lindex $best 0]
                || ($distance == [lindex $best 0] && $level > [lindex $best 1])} {
            set best [list $distance $level $f]
        }
    }
    dict create level [lindex $best 1] frequency [lindex $best 2] \
        kind "closest approach" crossings 0
}

proc rfpost::loopFile {path} {
    set name [string range [file rootname [file tail $path]] [string length cmloop_] end]
    if {$name eq ""} {
        fail "[file tail $path]: empty case name"
    }
    set table [readTable $path]
    set frequencies [column $table frequency]
    set res [column $table rr_re]
    set ims [column $table rr_im]
    within [file tail $path] {
        set figure [loopFigure $frequencies $res $ims]
    }
    dict set figure name $name
}

proc rfpost::worstCase {figures} {
    set worst {}
    foreach figure $figures {
        if {$worst eq "" || [dict get $figure level] > [dict get $worst level]} {
            set worst $figure
        }
    }
    return $worst
}
