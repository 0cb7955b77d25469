package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] post_numbers.tcl]
source [file join [file dirname [file normalize [info script]]] post_tone.tcl]
source [file join [file dirname [file normalize [info script]]] post_response.tcl]

if {[info exists ::rfpost::loaded(settling)]} {
    return
}

namespace eval rfpost {
    variable loaded
    set loaded(settling) 1
    variable bandSamples 8      ;# uniform samples per period of a band's top frequency
}

# EDGES

# Interpolated crossings of a level, each as {time direction}, direction 1 rising and -1 falling
proc rfpost::crossings {times values level} {
    if {[llength $times] != [llength $values]} {
        fail "[llength $times] times but [llength $values] values"
    }
    set found {}
    set tPrevious [lindex $times 0]
    set previous [expr {[lindex $values 0] - $level}]
    foreach t [lrange $times 1 end] value [lrange $values 1 end] {
        set x [expr {$value - $level}]
        if {($previous < 0.0) != ($x < 0.0)} {
            set share [expr {$previous / ($previous - $x)}]
            lappend found [list [expr {$tPrevious + $share * ($t - $tPrevious)}] [expr {$x < 0.0 ? -1 : 1}]]
        }
        set tPrevious $t
        set previous $x
    }
    return $found
}

# First crossing after a time in one direction, or "" when there is none
proc rfpost::nextCrossing {crossings after direction} {
    foreach crossing $crossings {
        lassign $crossing t sense
        if {$t > $after && $sense == $direction} {
            return $t
        }
    }
    return ""
}

# TONE AMPLITUDE TRACK

# Whole cycles of f0 from start to stop, which must hold a window of `cycles` of them
proc rfpost::cycleSpan {f0 start stop cycles} {
    if {$cycles != floor($cycles) || $cycles < 1} {
        fail "cycles must be a whole number of at least 1, got $cycles"
    }
    set cycles [expr {int($cycles)}]
    set period [expr {1.0 / $f0}]
    set count [expr {int(floor(($stop - $start) / $period * (1.0 + 1e-12)))}]
    if {$count < $cycles} {
        fail [format "%.6g s to %.6g s holds %d cycles, fewer than the %d of a window" \
            $start $stop $count $cycles]
    }
    list $cycles $period $count
}

# Amplitude over the last `cycles` whole cycles at the end of every cycle from start to stop.
# Each cycle is integrated once and the windows are sums of neighbours, which equals
# toneAmplitude over the whole window because its phase refers to absolute time.
proc rfpost::amplitudeTrack {times values f0 start stop cycles} {
    lassign [cycleSpan $f0 $start $stop $cycles] cycles period count
    set parts {}
    for {set k 0} {$k < $count} {incr k} {
        set t0 [expr {$start + $k * $period}]
        lappend parts [toneAmplitude $times $values $f0 $t0 [expr {$t0 + $period}]]
    }

    set ends {}
    set amplitudes {}
    set sumRe 0.0
    set sumIm 0.0
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $parts $k] re im
        set sumRe [expr {$sumRe + $re}]
        set sumIm [expr {$sumIm + $im}]
        if {$k >= $cycles} {
            lassign [lindex $parts [expr {$k - $cycles}]] re im
            set sumRe [expr {$sumRe - $re}]
            set sumIm [expr {$sumIm - $im}]
        }
        if {$k >= $cycles - 1} {
            lappend ends [expr {$start + ($k + 1) * $period}]
            lappend amplitudes [expr {hypot($sumRe, $sumIm) / $cycles}]
        }
    }
    list $ends $amplitudes
}

# SETTLING

# The end of the first window after which every amplitude stays within bandDb of final
proc rfpost::settleTime {ends amplitudes tEdge final bandDb} {
    if {![finite $final] || $final <= 0.0} {
        fail "final amplitude must be positive, got $final"
    }
    if {$bandDb <= 0.0} {
        fail "settling band must be positive, got $bandDb dB"
    }
    set high [expr {$final * pow(10.0, $bandDb / 20.0)}]
    set low [expr {$final / pow(10.0, $bandDb / 20.0)}]
    set settled ""
    set outside 0
    foreach t $ends amplitude $amplitudes {
        if {$t <= $tEdge} {
            continue
        }
        if {$amplitude > $high || $amplitude < $low} {
            set settled ""
            set outside 1
        } elseif {$settled eq ""} {
            set settled $t
        }
    }
    if {$settled eq ""} {
        if {!$outside} {
            fail [format "no amplitude window ends after the edge at %.6g s" $tEdge]
        }
        fail [format "the amplitude is not within %.2f dB of %.4g at the end of the record" $bandDb $final]
    }
    return $settled
}

# COMMON-MODE RING

# Peak amplitude of the content from fLow to fHigh in a window: the record is resampled on a
# uniform grid, its mean and slope and a least-squares sinusoid at each excluded frequency are
# removed, and the DFT bins in the band are summed in power under a Hann window, whose 8/3
# restores the power of a tone inside the band.
proc rfpost::bandAmplitude {times values start stop fLow fHigh {exclude {}}} {
    variable pi
    variable bandSamples
    variable minimumStepsPerCycle
    if {$fLow <= 0.0 || $fHigh <= $fLow} {
        fail "band must satisfy 0 < fLow < fHigh, got $fLow to $fHigh Hz"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$start < $first || $stop > $last || $stop <= $start} {
        fail [format "window %.6g s to %.6g s does not lie inside the record %.6g s to %.6g s" \
            $start $stop $first $last]
    }
    set span [expr {$stop - $start}]
    set kLow [expr {int(ceil($fLow * $span - 1e-9))}]
    set kHigh [expr {int(floor($fHigh * $span + 1e-9))}]
    if {$kLow < 1 || $kHigh < $kLow} {
        fail [format "a %.4g s window holds no DFT bin from %.4g to %.4g Hz" $span $fLow $fHigh]
    }

    # UNIFORM SAMPLES
    lassign [windowSamples $times $values $start $stop] ts xs
    set limit [expr {1.0 / ($minimumStepsPerCycle * $fHigh)}]
    foreach t0 [lrange $ts 0 end-1] t1 [lrange $ts 1 end] {
        if {$t1 - $t0 > $limit} {
            fail [format "time step %.4g s at %.6g s is coarser than 1/%d of %.4g Hz" \
                [expr {$t1 - $t0}] $t0 $minimumStepsPerCycle $fHigh]
        }
    }
    set count [expr {int(ceil($bandSamples * $fHigh * $span))}]
    set uniform {}
    set i 0
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$start + $n * $span / $count}]
        while {[lindex $ts $i+1] < $t} {
            incr i
        }
        set ta [lindex $ts $i]
        set tb [lindex $ts $i+1]
        set xa [lindex $xs $i]
        set xb [lindex $xs $i+1]
        lappend uniform [expr {$tb == $ta ? $xb : $xa + ($xb - $xa) * ($t - $ta) / ($tb - $ta)}]
    }

    # MEAN AND SLOPE
    set middle [expr {($count - 1) / 2.0}]
    set sum 0.0
    set moment 0.0
    set squares 0.0
    set n 0
    foreach x $uniform {
        set sum [expr {$sum + $x}]
        set moment [expr {$moment + ($n - $middle) * $x}]
        set squares [expr {$squares + ($n - $middle) ** 2}]
        incr n
    }
    set mean [expr {$sum / $count}]
    set slope [expr {$moment / $squares}]
    set n 0
    set residual {}
    foreach x $uniform {
        lappend residual [expr {$x - $mean - $slope * ($n - $middle)}]
        incr n
    }

    # EXCLUDED SINUSOIDS
    foreach frequency $exclude {
        set cc 0.0
        set cs 0.0
        set ss 0.0
        set xc 0.0
        set xs 0.0
        set n 0
        foreach x $residual {
            set angle [expr {2.0 * $pi * $frequency * ($start + $n * $span / $count)}]
            set c [expr {cos($angle)}]
            set s [expr {sin($angle)}]
            set cc [expr {$cc + $c * $c}]
            set cs [expr {$cs + $c * $s}]
            set ss [expr {$ss + $s * $s}]
            set xc [expr {$xc + $x * $c}]
            set xs [expr {$xs + $x * $s}]
            incr n
        }
        set determinant [expr {$cc * $ss - $cs * $cs}]
        if {$determinant <= 0.0} {
            fail [format "cannot separate %.4g Hz in a %.4g s window" $frequency $span]
        }
        set a [expr {($xc * $ss - $xs * $cs) / $determinant}]
        set b [expr {($xs * $cc - $xc * $cs) / $determinant}]
        set n 0
        set residual [lmap x $residual {
            set angle [expr {2.0 * $pi * $frequency * ($start + $n * $span / $count)}]
            incr n
            expr {$x - $a * cos($angle) - $b * sin($angle)}
        }]
    }

    set n 0
    set residual [lmap x $residual {
        set weight [expr {sin($pi * $n / $count) ** 2}]
        incr n
        expr {$weight * $x}
    }]

    # BAND BINS
    set cosines {}
    set sines {}
    for {set m 0} {$m < $count} {incr m} {
        lappend cosines [expr {cos(2.0 * $pi * $m / $count)}]
        lappend sines [expr {sin(2.0 * $pi * $m / $count)}]
    }
    set power 0.0
    for {set k $kLow} {$k <= $kHigh} {incr k} {
        set re 0.0
        set im 0.0
        set m 0
        foreach x $residual {
            set re [expr {$re + $x * [lindex $cosines $m]}]
            set im [expr {$im - $x * [lindex $sines $m]}]
            set m [expr {($m + $k) % $count}]
        }
        set power [expr {$power + ($re * $re + $im * $im) * 4.0 / ($count * $count) * 8.0 / 3.0}]
    }
    expr {sqrt($power)}
}

# Band amplitude in back-to-back windows that end at tReady and reach back to tEdge. The ring
# figure is the last window against the largest. Windows that overlap an interval in skip (a
# tone's ramp, say) are left out, except the last.
proc rfpost::ringDecay {times values tEdge tReady window fLow fHigh {exclude {}} {skip {}}} {
    if {$window <= 0.0} {
        fail "window must be positive, got $window"
    }
    set count [expr {int(floor(($tReady - $tEdge) / $window * (1.0 + 1e-12)))}]
    if {$count < 2} {
        fail [format "%.6g s from the edge to ready holds fewer than two %.6g s windows" \
            [expr {$tReady - $tEdge}] $window]
    }
    set amplitudes {}
    set centres {}
    for {set m 0} {$m < $count} {incr m} {
        set stop [expr {$tReady - $m * $window}]
        set start [expr {$stop - $window}]
        set overlaps 0
        foreach interval $skip {
            lassign $interval skipStart skipStop
            if {$start < $skipStop && $stop > $skipStart} {
                set overlaps 1
            }
        }
        if {$overlaps && $m > 0} {
            continue
        }
        lappend amplitudes [bandAmplitude $times $values $start $stop $fLow $fHigh $exclude]
        lappend centres [expr {$stop - 0.5 * $window}]
    }
    set index [extreme $amplitudes largest]
    set peak [lindex $amplitudes $index]
    set final [lindex $amplitudes 0]
    if {$peak <= 0.0} {
        fail [format "no content from %.4g to %.4g Hz after the edge" $fLow $fHigh]
    }
    dict create final $final peak $peak peak_time [lindex $centres $index] \
        decay_db [db20 [expr {max($final, 1e-300) / $peak}] "ring decay"]
}

# CHANGES

proc rfpost::percentChange {before after} {
    if {![finite $before] || $before == 0.0} {
        fail "reference value for a change must be finite and nonzero, got $before"
    }
    expr {100.0 * ($after - $before) / $before}
}

# Largest rise of a positive quantity above a reference, in percent, from start to stop. The
# record is averaged over `cycles` whole cycles of f0 in windows stepped by one cycle, which
# cancels a tone's ripple at f0 and its harmonics. A record that only dips gives zero or less.
proc rfpost::peakRise {times values f0 cycles reference start stop} {
    if {[llength $times] != [llength $values]} {
        fail "[llength $times] times but [llength $values] values"
    }
    if {![finite $reference] || $reference <= 0.0} {
        fail "reference must be finite and positive, got $reference"
    }
    if {![finite $f0] || $f0 <= 0.0} {
        fail "tone frequency must be positive, got $f0"
    }
    lassign [cycleSpan $f0 $start $stop $cycles] cycles period count
    set means {}
    for {set k 0} {$k < $count} {incr k} {
        set t0 [expr {$start + $k * $period}]
        lappend means [dict get [windowStats $times $values $t0 [expr {$t0 + $period}]] mean]
    }

    set best ""
    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        set sum [expr {$sum + [lindex $means $k]}]
        if {$k >= $cycles} {
            set sum [expr {$sum - [lindex $means $k-$cycles]}]
        }
        if {$k >= $cycles - 1 && ($best eq "" || $sum > $best)} {
            set best $sum
            set centre [expr {$start + ($k + 1 - 0.5 * $cycles) * $period}]
        }
    }
    dict create percent [percentChange $reference [expr {$best / $cycles}]] time $centre
}

# Index of the largest or smallest value, the first on a tie
proc rfpost::extreme {values sense} {
    if {$sense ni {largest smallest}} {
        fail "sense must be largest or smallest, got $sense"
    }
    if {![llength $values]} {
        fail "no values to pick from"
    }
    set best 0
    set index 0
    foreach value $values {
        if {![finite $value]} {
            fail "value $index is not a finite number: $value"
        }
        set current [lindex $values $best]
        if {($sense eq "largest" && $value > $current) || ($sense eq "smallest" && $value < $current)} {
            set best $index
        }
        incr index
    }
    return $best
}
