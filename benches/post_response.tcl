package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] post_numbers.tcl]
source [file join [file dirname [file normalize [info script]]] post_tone.tcl]
source [file join [file dirname [file normalize [info script]]] post_loops.tcl]

if {[info exists ::rfpost::loaded(response)]} {
    return
}

namespace eval rfpost {
    variable loaded
    set loaded(response) 1
    variable smallestStep 1e-5      ;# volts, below it a step record is flat
    variable settledShare 0.01      ;# spread allowed in a settled window, share of the step
}

# STEP RESPONSE

proc rfpost::windowStats {times values start stop} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$start < $first || $stop > $last || $stop <= $start} {
        fail [format "window %.6g s to %.6g s does not lie inside the record %.6g s to %.6g s" \
            $start $stop $first $last]
    }
    lassign [windowSamples $times $values $start $stop] ts xs
    if {[llength $ts] < 4} {
        fail [format "window %.6g s to %.6g s holds fewer than two samples" $start $stop]
    }

    set area 0.0
    foreach t0 [lrange $ts 0 end-1] t1 [lrange $ts 1 end] x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
        set area [expr {$area + 0.5 * ($x0 + $x1) * ($t1 - $t0)}]
    }
    set sorted [lsort -real $xs]
    dict create mean [expr {$area / ($stop - $start)}] \
        low [lindex $sorted 0] high [lindex $sorted end]
}

# The final value is the mean of the last window of the record, so the record must run long
# enough for self-heating to settle as well as the loop.
proc rfpost::stepOvershoot {times values tStep window} {
    variable smallestStep
    variable settledShare
    if {$window <= 0.0} {
        fail "window must be positive, got $window"
    }
    set tEnd [lindex $times end]
    if {$tEnd - $window < $tStep + $window} {
        fail [format "record ends at %.6g s, too soon after the step at %.6g s for %.6g s windows" \
            $tEnd $tStep $window]
    }
    set before [windowStats $times $values [expr {$tStep - $window}] $tStep]
    set after [windowStats $times $values [expr {$tEnd - $window}] $tEnd]
    set initial [dict get $before mean]
    set final [dict get $after mean]
    set change [expr {$final - $initial}]
    if {abs($change) < $smallestStep} {
        fail [format "flat record: the step moves the value by %.3g, less than %.3g" $change $smallestStep]
    }
    foreach {name stats} [list "before the step" $before "at the end" $after] {
        set spread [expr {[dict get $stats high] - [dict get $stats low]}]
        if {$spread > $settledShare * abs($change)} {
            fail [format "not settled %s: %.3g of spread against a step of %.3g" $name $spread $change]
        }
    }

    set sign [expr {$change > 0.0 ? 1.0 : -1.0}]
    set excursion 0.0
    foreach t $times value $values {
        if {$t >= $tStep} {
            set excursion [expr {max($excursion, $sign * ($value - $final))}]
        }
    }
    dict create initial $initial final $final change $change \
        overshoot [expr {100.0 * $excursion / abs($change)}]
}

# DOUBLE INJECTION

proc rfpost::complexDivide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        fail "division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc rfpost::complexMultiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

# Middlebrook's combination of the two injections, for a Vprobe with its + side at the base and
# an Iprobe driving rm. Tv = -v(rm)/v(base) with Vprobe driven, Ti = -(1 + i)/i with i = i(Vprobe)
# while Iprobe is driven, and T = (Tv Ti - 1)/(Tv + Ti + 2), positive at low frequency.
proc rfpost::middlebrook {vrm vbase iprobe} {
    lassign [complexDivide $vrm $vbase] re im
    set tv [list [expr {-$re}] [expr {-$im}]]
    lassign $iprobe ir ii
    lassign [complexDivide [list [expr {1.0 + $ir}] $ii] $iprobe] re im
    set ti [list [expr {-$re}] [expr {-$im}]]
    lassign [complexMultiply $tv $ti] pr pi
    lassign $tv vr vi
    lassign $ti cr ci
    complexDivide [list [expr {$pr - 1.0}] $pi] [list [expr {$vr + $cr + 2.0}] [expr {$vi + $ci}]]
}

# Every 0 dB crossing counts, and the one with the least margin is returned.
proc rfpost::phaseMargin {frequencies res ims} {
    lassign [polarResponse $frequencies $res $ims |T|] phases levels
    set phase0 [lindex $phases 0]
    if {abs($phase0) > 45.0} {
        fail [format "loop gain phase %.1f degrees at %.4g Hz is far from 0: positive feedback or a reversed probe" \
            $phase0 [lindex $frequencies 0]]
    }

    set crossings {}
    for {set i 0} {$i < [llength $levels] - 1} {incr i} {
        set a [lindex $levels $i]
        set b [lindex $levels $i+1]
        if {($a > 0.0) == ($b > 0.0)} {
            continue
        }
        set share [expr {$a / ($a - $b)}]
        set fLow [lindex $frequencies $i]
        set fHigh [lindex $frequencies $i+1]
        set frequency [expr {$fLow * pow($fHigh / $fLow, $share)}]
        set phase [expr {[lindex $phases $i] + $share * ([lindex $phases $i+1] - [lindex $phases $i])}]
        lappend crossings [list [expr {180.0 + $phase}] $frequency]
    }
    if {![llength $crossings]} {
        fail [format "|T| never crosses 0 dB between %.4g and %.4g Hz (%.2f to %.2f dB)" \
            [lindex $frequencies 0] [lindex $frequencies end] [lindex $levels 0] [lindex $levels end]]
    }
    set least [lindex [lsort -real -index 0 $crossings] 0]
    dict create margin [lindex $least 0] frequency [lindex $least 1] \
        low_db [lindex $levels 0] crossings [llength $crossings]
}
