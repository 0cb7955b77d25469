package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] post_numbers.tcl]

if {[info exists ::rfpost::loaded(tone)]} {
    return
}

namespace eval rfpost {
    variable loaded
    set loaded(tone) 1
    variable minimumStepsPerCycle 8
}

# TONE AMPLITUDE

proc rfpost::cycleWindow {f0 tStart tStop} {
    if {![finite $f0] || $f0 <= 0.0} {
        fail "tone frequency must be positive, got $f0"
    }
    set period [expr {1.0 / $f0}]
    set cycles [expr {int(floor(($tStop - $tStart) / $period * (1.0 + 1e-12)))}]
    if {$cycles < 1} {
        fail [format "window %.6g s to %.6g s holds no whole cycle of %.6g Hz" $tStart $tStop $f0]
    }

    # Anchor at the window end, the most settled part of the record.
    list [expr {$tStop - $cycles * $period}] $tStop $cycles
}

# Samples strictly inside the window, with both ends interpolated
proc rfpost::windowSamples {times values start stop} {
    set ts [list $start]
    set xs [list [interpolate $times $values $start]]
    set i [expr {[bracket $times $start] + 1}]
    set count [llength $times]
    while {$i < $count && [lindex $times $i] < $stop} {
        if {[lindex $times $i] > $start} {
            lappend ts [lindex $times $i]
            lappend xs [lindex $values $i]
        }
        incr i
    }
    lappend ts $stop
    lappend xs [interpolate $times $values $stop]
    list $ts $xs
}

proc rfpost::toneAmplitude {times values f0 tStart tStop} {
    variable pi
    variable minimumStepsPerCycle
    lassign [cycleWindow $f0 $tStart $tStop] start stop cycles

    # Times are written to a few digits, so a window may overhang the record end by round-off.
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1e-3 / $f0}]
    if {$stop > $last && $stop - $last <= $slack} {
        set stop $last
        set start [expr {$stop - $cycles / $f0}]
    }
    if {$start < $first && $first - $start <= $slack} {
        set start $first
    }
    if {$start < $first || $stop > $last} {
        fail [format "window %.6g s to %.6g s reaches outside the record %.6g s to %.6g s" \
            $start $stop $first $last]
    }

    lassign [windowSamples $times $values $start $stop] ts xs

    set period [expr {1.0 / $f0}]
    set limit [expr {$period / $minimumStepsPerCycle}]
    set omega [expr {2.0 * $pi * $f0}]
    set sumCos 0.0
    set sumSin 0.0
    set tPrevious [lindex $ts 0]
    set cPrevious [expr {[lindex $xs 0] * cos($omega * $tPrevious)}]
    set sPrevious [expr {[lindex $xs 0] * sin($omega * $tPrevious)}]
    foreach t [lrange $ts 1 end] x [lrange $xs 1 end] {
        set h [expr {$t - $tPrevious}]
        if {$h > $limit} {
            fail [format "time step %.4g s at %.6g s is coarser than 1/%d of the %.4g s period" \
                $h $tPrevious $minimumStepsPerCycle $period]
        }
        set c [expr {$x * cos($omega * $t)}]
        set s [expr {$x * sin($omega * $t)}]
        set sumCos [expr {$sumCos + 0.5 * ($c + $cPrevious) * $h}]
        set sumSin [expr {$sumSin + 0.5 * ($s + $sPrevious) * $h}]
        set tPrevious $t
        set cPrevious $c
        set sPrevious $s
    }

    # Phase refers to absolute time, so amplitudes from one record compare directly.
    set scale [expr {2.0 / ($stop - $start)}]
    list [expr {$scale * $sumCos}] [expr {-$scale * $sumSin}]
}

proc rfpost::magnitude {z} {
    lassign $z re im
    expr {hypot($re, $im)}
}

proc rfpost::transducerGainDb {emf out} {
    set emfMagnitude [magnitude $emf]
    if {$emfMagnitude <= 0.0} {
        fail "source EMF has no tone at f0"
    }
    db20 [expr {2.0 * [magnitude $out] / $emfMagnitude}] "gain"
}

# BIAS CHECK

proc rfpost::pairRatio {ipair iref} {
    if {$iref == 0.0} {
        fail "reference current is zero"
    }
    set ratio [expr {$ipair / $iref}]
    if {abs($ratio / 8.0 - 1.0) > 0.2} {
        fail [format "pair current %.4g A is %.3f times iref %.4g A, more than 20%% away from 8" \
            $ipair $ratio $iref]
    }
    return $ratio
}

# COMPRESSION

proc rfpost::stepWindows {t0 step settle count} {
    if {$step <= 0.0} {
        fail "step length must be positive, got $step"
    }
    if {$settle < 0.0 || $settle >= 1.0} {
        fail "settle share must lie in \[0, 1), got $settle"
    }
    if {$count != floor($count) || $count < 2} {
        fail "step count must be a whole number of at least 2, got $count"
    }
    set windows {}
    for {set k 0} {$k < int($count)} {incr k} {
        lappend windows [list [expr {$t0 + ($k + $settle) * $step}] [expr {$t0 + ($k + 1) * $step}]]
    }
    return $windows
}

proc rfpost::stepTable {time emf out coll f0 windows pFirst pStep} {
    set steps {}
    set k 0
    foreach window $windows {
        lassign $window start stop
        set power [expr {$pFirst + $k * $pStep}]
        within [format "step %d (%.2f dBm)" $k $power] {
            set emfTone [toneAmplitude $time $emf $f0 $start $stop]
            set outTone [toneAmplitude $time $out $f0 $start $stop]
            set collTone [toneAmplitude $time $coll $f0 $start $stop]
            lappend steps [dict create power $power \
                gain [transducerGainDb $emfTone $outTone] coll [magnitude $collTone]]
        }
        incr k
    }
    return $steps
}

proc rfpost::compressionPoint {powers gains} {
    set target [expr {[lindex $gains 0] - 1.0}]
    for {set k 1} {$k < [llength $gains]} {incr k} {
        set gain [lindex $gains $k]
        if {$gain <= $target} {
            set p0 [lindex $powers $k-1]
            set p1 [lindex $powers $k]
            set g0 [lindex $gains $k-1]
            return [expr {$p0 + ($p1 - $p0) * ($target - $g0) / ($gain - $g0)}]
        }
    }
    fail [format "gain never falls 1 dB below %.3f dB between %.2f and %.2f dBm" \
        [lindex $gains 0] [lindex $powers 0] [lindex $powers end]]
}

proc rfpost::amplitudeAtPower {powers amplitudes power} {
    set first [lindex $powers 0]
    set last [lindex $powers end]
    if {$power < $first - 1e-9 || $power > $last + 1e-9} {
        fail [format "%.2f dBm lies outside the swept range %.2f to %.2f dBm" $power $first $last]
    }
    set levels {}
    foreach amplitude $amplitudes {
        lappend levels [db20 $amplitude "amplitude at $power dBm"]
    }
    set power [expr {min(max($power, $first), $last)}]
    expr {pow(10.0, [interpolate $powers $levels $power] / 20.0)}
}

# COMPRESSION RECORD

# The steps as the compression post printed them into post.log, checked against the bench settings
proc rfpost::compressionSteps {folder} {
    set params [readParams [file join $folder compression.txt]]
    set pFirst [param $params p_first]
    set pStep [positiveParam $params p_step]
    set count [param $params count]

    set powers {}
    set gains {}
    set p1db {}
    set lineNumber 0
    foreach line [readLines [file join $folder post.log]] {
        incr lineNumber
        set where "post.log line $lineNumber"
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^# step\s+(\S+) dBm gain\s+(\S+) dB coll\s+(\S+) mV$} $line -> power gain]} {
            set power [number $power "$where power"]
            set expected [expr {$pFirst + [llength $powers] * $pStep}]
            if {abs($power - $expected) > 0.005} {
                fail [format "%s: step at %.2f dBm, expected %.2f dBm" $where $power $expected]
            }
            lappend powers $power
            lappend gains [number $gain "$where gain"]
        } elseif {[regexp {^ip1db_dbm = (\S+)$} $line -> value]} {
            if {$p1db ne ""} {
                fail "$where: ip1db_dbm given twice"
            }
            set p1db [number $value "$where ip1db_dbm"]
        } elseif {![regexp {^[a-z0-9_]+ = \S+$} $line]} {
            fail "$where: cannot read \"[string trim $line]\""
        }
    }
    if {[llength $powers] != $count} {
        fail "post.log in $folder: [llength $powers] steps, expected [format %g $count]"
    }
    if {$p1db eq ""} {
        fail "post.log in $folder: no ip1db_dbm figure"
    }
    dict create powers $powers gains $gains p1db $p1db
}
