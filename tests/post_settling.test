package require tcltest 2.5
namespace import ::tcltest::*

set testsDir [file dirname [file normalize [info script]]]
set benchesDir [file join [file dirname $testsDir] benches]
source [file join $benchesDir post_settling.tcl]

set pi [expr {acos(-1.0)}]
set f0 24.125e9
set tclsh [info nameofexecutable]

# SCRATCH AND ENVIRONMENT
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] post-settling-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

# A run folder inherited from a sign-off session would hide the missing folder case.
if {[info exists env(SIGNOFF_DIR)]} {
    set savedSignoffDir $env(SIGNOFF_DIR)
    unset env(SIGNOFF_DIR)
}

# HELPERS
proc near {expected tolerance} {
    list near $expected $tolerance
}

proc nearMatch {expected actual} {
    lassign $expected tag value tolerance
    if {$tag ne "near"} {
        return [expr {$expected eq $actual}]
    }
    foreach a $actual v $value {
        if {$a eq $v} {
            continue
        }
        if {![string is double -strict $a] || ![string is double -strict $v] || abs($a - $v) > $tolerance} {
            return 0
        }
    }
    expr {[llength $actual] == [llength $value]}
}
customMatch near nearMatch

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

proc runFolder {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc runPost {post args} {
    set out [file join $::scratch post.out]
    set err [file join $::scratch post.err]
    set status 0
    if {[catch {exec $::tclsh [file join $::benchesDir $post.tcl] {*}$args >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$post.tcl did not run: $message"
        }
        set status [lindex $code 2]
    }
    list $status [readText $out] [string trim [readText $err]]
}

# Every stdout line must be a comment or a figure; anything else is a failed test.
proc figures {text} {
    set found {}
    foreach line [split [string trim $text] \n] {
        if {[string match "#*" $line]} {
            continue
        }
        if {![regexp {^([a-z0-9_]+) = (-?[0-9]+\.[0-9]+)$} $line -> name value]} {
            error "stray output line: $line"
        }
        dict set found $name $value
    }
    return $found
}

# SYNTHETIC SIGNALS
proc uniformGrid {tStop step} {
    set times {}
    set count [expr {int(round($tStop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {$i * $step}]
    }
    return $times
}

proc clamp {x} {
    expr {$x < 0.0 ? 0.0 : ($x > 1.0 ? 1.0 : $x)}
}

proc ramp {x} {
    expr {$x <= 0.0 ? 0.0 : ($x >= 1.0 ? 1.0 : sin($::pi / 2.0 * $x) ** 2)}
}

# Level of a 0/1 signal that switches at the given times with 50 ps edges
proc steps {t initial switches} {
    set state $initial
    foreach at $switches {
        set share [clamp [expr {($t - $at) / 50e-12 + 0.5}]]
        if {$share < 1.0} {
            return [expr {$state + (1.0 - 2.0 * $state) * $share}]
        }
        set state [expr {1.0 - $state}]
    }
    return $state
}

# Output amplitude over the emf: high gain, then an exponential to low gain from the first edge,
# and back to high gain from the second. Transducer gain G gives 10^(G/20)/2.
proc envelope {t spec} {
    dict with spec {
        set high [expr {pow(10.0, $gain_high / 20.0) / 2.0}]
        set low [expr {pow(10.0, $gain_low / 20.0) / 2.0}]
        if {$t < $edge_1} {
            return $high
        }
        set atSecond [expr {$low + ($high - $low) * exp(-($edge_2 - $edge_1) / $tau_1)}]
        if {$t < $edge_2} {
            return [expr {$low + ($high - $low) * exp(-($t - $edge_1) / $tau_1)}]
        }
        expr {$high + ($atSecond - $high) * exp(-($t - $edge_2) / $tau_2)}
    }
}

proc ring {t edges amplitude tau frequency} {
    set value 0.0
    foreach edge $edges {
        if {$t > $edge} {
            set decay [expr {$tau > 0.0 ? exp(-($t - $edge) / $tau) : 1.0}]
            set value [expr {$value + $amplitude * $decay * sin(2.0 * $::pi * $frequency * ($t - $edge))}]
        }
    }
    return $value
}

# Factor of a flat-topped excursion: 0.5 ns raised-cosine edges around a 1.5 ns top
proc bump {t start percent} {
    expr {1.0 + $percent / 100.0 * ([ramp [expr {($t - $start) / 0.5e-9}]] - [ramp [expr {($t - $start - 2e-9) / 0.5e-9}]])}
}

# A mode-change record on a 2.5 ps grid, with a settings file, in a run folder. Changes at
# edge_1 and edge_2, ready's rises at ready_1 and ready_2, tones from tone_on to tone_off.
set modeDefaults {
    gain_high 15.0 gain_low 2.0 tau_1 0.8e-9 tau_2 0.5e-9
    edge_1 10e-9 edge_2 38e-9 ready_1 26e-9 ready_2 54e-9 ready_fall_1 8e-9 ready_fall_2 28e-9
    tone_on_1 3e-9 tone_off_1 20e-9 tone_on_2 30e-9 tone_off_2 50e-9 tone_ramp 1e-9
    chirp {} base_ring 2e-3 base_tau 1e-9 coll_ring 0.1e-3 coll_tau 0
    ipair_1 0.5 ipair_2 -0.8 vbias_1 -0.3 vbias_2 0.1 t_stop 56e-9
    peak_1 0.0 peak_2 0.0
}

proc modechangeRun {name args} {
    set spec [dict merge $::modeDefaults $args]
    set folder [runFolder $name]
    dict with spec {}
    set omega [expr {2.0 * $::pi * $::f0}]
    set emfPeak 8.944e-3
    set edges [list $edge_1 $edge_2]
    set readySwitches [list $ready_fall_1 $ready_1 $ready_fall_2 $ready_2]
    set collStarts [expr {$coll_tau > 0.0 ? $edges : {0.0}}]
    set ipairBefore 7.0e-3
    set ipairMiddle [expr {$ipairBefore * (1.0 + $ipair_1 / 100.0)}]
    set ipairAfter [expr {$ipairMiddle * (1.0 + $ipair_2 / 100.0)}]
    set vbiasMiddle [expr {0.927 * (1.0 + $vbias_1 / 100.0)}]
    set vbiasAfter [expr {$vbiasMiddle * (1.0 + $vbias_2 / 100.0)}]

    set lines [list [join {time v(emf) v(out) edge v(ready) v(chirp_active) cm_base cm_coll iamp v(iref)}]]
    foreach t [uniformGrid $t_stop 2.5e-12] {
        set window [expr {[ramp [expr {($t - $tone_on_1) / $tone_ramp}]] - [ramp [expr {($t - $tone_off_1) / $tone_ramp}]]
            + [ramp [expr {($t - $tone_on_2) / $tone_ramp}]] - [ramp [expr {($t - $tone_off_2) / $tone_ramp}]]}]
        set emf [expr {$emfPeak * $window * sin($omega * $t)}]
        set out [expr {$emfPeak * $window * [envelope $t $spec] * sin($omega * $t - 1.0)}]
        set gate [expr {-0.6 + 1.2 * [steps $t 0 $edges]}]
        set ready [steps $t 1 $readySwitches]
        set chirpLevel [expr {1.2 * [steps $t 0 $chirp]}]
        set base [expr {0.87 + [ring $t $edges $base_ring $base_tau 19e9]}]
        set coll [expr {1.19 + [ring $t $collStarts $coll_ring $coll_tau 15e9]}]
        set ipair [expr {$t < $edge_1 + 3e-9 ? $ipairBefore : ($t < $edge_2 + 3e-9 ? $ipairMiddle : $ipairAfter)}]
        set ipair [expr {$ipair * [bump $t [expr {$edge_1 + 0.2e-9}] $peak_1] * [bump $t [expr {$edge_2 + 0.2e-9}] $peak_2]}]
        set vbias [expr {$t < $edge_1 + 3e-9 ? 0.927 : ($t < $edge_2 + 3e-9 ? $vbiasMiddle : $vbiasAfter)}]
        lappend lines [format "%.6e %.9e %.9e %.6e %.6e %.6e %.12e %.12e %.9e %.9e" $t $emf $out $gate $ready \
            $chirpLevel $base $coll [expr {2.0 * $ipair}] $vbias]
    }
    writeText [file join $folder modechange.dat] [join $lines \n]\n

    set params "f0 $::f0\nvdd 1.2\nchanges 2\ntone_ramp $tone_ramp\n"
    foreach key {tone_on_1 tone_off_1 tone_on_2 tone_off_2} {
        append params "$key [set $key]\n"
    }
    writeText [file join $folder modechange.txt] $params
    return $folder
}

# Settled time after an edge for an exponential seen through windows of `span` seconds: the
# window average of A0 + (Af - A0)(1 - exp(-t/tau)) reaches the band edge at this time.
proc expectedSettle {from to tau span} {
    set band [expr {pow(10.0, 0.5 / 20.0)}]
    set bound [expr {$to > $from ? $to / $band : $to * $band}]
    set smear [expr {$tau / $span * (1.0 - exp(-$span / $tau))}]
    expr {$span + $tau * log(abs($from - $to) * $smear / abs($bound - $to))}
}

set trackSpan [expr {8.0 / $f0}]

# EDGES
test crossing-1 {rising and falling crossings interpolated, none on a touch} -body {
    set crossings [rfpost::crossings {0 1 2 3 4 5} {0.0 1.0 0.0 0.5 0.75 0.25} 0.5]
    list $crossings [rfpost::nextCrossing $crossings 0.6 -1] [rfpost::nextCrossing $crossings 3.0 1] \
        [rfpost::nextCrossing $crossings 4.0 -1]
} -result {{{0.5 1} {1.5 -1} {3.0 1} {4.5 -1}} 1.5 {} 4.5}

test crossing-2 {unequal lengths} -body {
    errorOf {rfpost::crossings {0 1 2} {0 1} 0.5}
} -result {3 times but 2 values}

# TONE AMPLITUDE TRACK
test track-1 {amplitude step seen one window late, whole cycles} -body {
    set times [uniformGrid 4e-9 2e-12]
    set step [expr {1e-9 + 10.0 / $f0}]
    set values [lmap t $times {expr {($t < $step ? 0.1 : 0.05) * sin(2.0 * $pi * $f0 * $t + 0.3)}}]
    lassign [rfpost::amplitudeTrack $times $values $f0 1e-9 3e-9 8] ends amplitudes
    set period [expr {1.0 / $f0}]
    list [llength $ends] [expr {([lindex $ends 0] - 1e-9) / $period}] [lindex $amplitudes 2] \
        [lindex $amplitudes 6] [lindex $amplitudes 10] [lindex $amplitudes end]
} -match near -result [near {41 8.0 0.1 0.075 0.05 0.05} 5e-4]

test track-2 {window longer than the span, bad cycle count} -body {
    set times [uniformGrid 2e-9 2e-12]
    set values [lmap t $times {expr {sin(2.0 * $pi * $f0 * $t)}}]
    list [errorOf {rfpost::amplitudeTrack $times $values $f0 1e-9 1.2e-9 8}] \
        [errorOf {rfpost::amplitudeTrack $times $values $f0 1e-9 1.5e-9 2.5}]
} -result {{1e-09 s to 1.2e-09 s holds 4 cycles, fewer than the 8 of a window}\
    {cycles must be a whole number of at least 1, got 2.5}}

# SETTLING
# A fall and a rise with the same time constant settle at different times, so a sign error in
# either bound shows; half or twice the time constant is far outside the tolerance.
proc exponentialTrack {from to tau tEdge} {
    set ends {}
    set amplitudes {}
    for {set i 1} {$i <= 2000} {incr i} {
        set t [expr {$tEdge + $i * 5e-12}]
        lappend ends $t
        lappend amplitudes [expr {$to + ($from - $to) * exp(-($t - $tEdge) / $tau)}]
    }
    list $ends $amplitudes
}

test settle-1 {fall and rise settle where the band is crossed} -body {
    set tau 1e-9
    lassign [exponentialTrack 3.0 1.0 $tau 0.0] ends amplitudes
    set fall [rfpost::settleTime $ends $amplitudes 0.0 1.0 0.5]
    lassign [exponentialTrack 1.0 3.0 $tau 0.0] ends amplitudes
    set rise [rfpost::settleTime $ends $amplitudes 0.0 3.0 0.5]
    set band [expr {pow(10.0, 0.025)}]
    list [expr {$fall / ($tau * log(2.0 / ($band - 1.0)))}] [expr {$rise / ($tau * log(2.0 / (3.0 - 3.0 / $band)))}]
} -match near -result [near {1.0 1.0} 0.002]

test settle-2 {a late excursion restarts the count} -body {
    lassign [exponentialTrack 3.0 1.0 1e-9 0.0] ends amplitudes
    lset amplitudes 1500 1.2
    expr {[rfpost::settleTime $ends $amplitudes 0.0 1.0 0.5] / [lindex $ends 1501]}
} -match near -result [near 1.0 1e-12]

test settle-3 {never settles, nothing after the edge, bad final} -body {
    lassign [exponentialTrack 3.0 1.0 1e-9 0.0] ends amplitudes
    list [errorOf {rfpost::settleTime $ends $amplitudes 0.0 0.5 0.5}] \
        [errorOf {rfpost::settleTime $ends $amplitudes 20e-9 1.0 0.5}] \
        [errorOf {rfpost::settleTime $ends $amplitudes 0.0 0.0 0.5}] \
        [errorOf {rfpost::settleTime $ends $amplitudes 0.0 1.0 0.0}]
} -result {{the amplitude is not within 0.50 dB of 0.5 at the end of the record}\
    {no amplitude window ends after the edge at 2e-08 s} {final amplitude must be positive, got 0.0}\
    {settling band must be positive, got 0.0 dB}}

# COMMON-MODE RING
test band-1 {tone inside the band, tone and ramp outside it} -body {
    set times [uniformGrid 2e-9 1e-12]
    set inside [lmap t $times {expr {0.5 + 2e-3 * cos(2.0 * $pi * 19e9 * $t + 0.7)}}]
    set outside [lmap t $times {expr {2e-3 * cos(2.0 * $pi * 48.25e9 * $t) + 1e-3 * cos(2.0 * $pi * 3e9 * $t)}}]
    set sloped [lmap t $times {expr {0.3 + 1e6 * $t}}]
    list [rfpost::bandAmplitude $times $inside 0.5e-9 1.5e-9 10e9 30e9] \
        [rfpost::bandAmplitude $times $outside 0.5e-9 1.5e-9 10e9 30e9] \
        [rfpost::bandAmplitude $times $sloped 0.5e-9 1.5e-9 10e9 30e9]
} -match near -result [near {2e-3 0.0 0.0} 2e-5]

test band-2 {excluded tone fitted out, a ring beside it kept} -body {
    set times [uniformGrid 2e-9 1e-12]
    set values [lmap t $times {expr {5e-3 * sin(2.0 * $pi * $f0 * $t + 0.2) + 1e-3 * cos(2.0 * $pi * 17e9 * $t)}}]
    list [rfpost::bandAmplitude $times $values 0.5e-9 1.5e-9 10e9 30e9 [list $f0]] \
        [expr {[rfpost::bandAmplitude $times $values 0.5e-9 1.5e-9 10e9 30e9] > 4e-3}]
} -match near -result [near {1e-3 1} 3e-5]

test band-3 {coarse steps, no bin in the band, window outside the record} -body {
    set times [uniformGrid 2e-9 5e-12]
    set values [lmap t $times {expr {sin(2.0 * $pi * 19e9 * $t)}}]
    set fine [uniformGrid 2e-9 1e-12]
    set fineValues [lmap t $fine {expr {sin(2.0 * $pi * 19e9 * $t)}}]
    list [errorOf {rfpost::bandAmplitude $times $values 0.5e-9 1.5e-9 10e9 30e9}] \
        [errorOf {rfpost::bandAmplitude $fine $fineValues 0.5e-9 0.55e-9 10e9 15e9}] \
        [errorOf {rfpost::bandAmplitude $fine $fineValues 1.5e-9 2.5e-9 10e9 30e9}]
} -result {{time step 5e-12 s at 5e-10 s is coarser than 1/8 of 3e+10 Hz}\
    {a 5e-11 s window holds no DFT bin from 1e+10 to 1.5e+10 Hz}\
    {window 1.5e-09 s to 2.5e-09 s does not lie inside the record 0 s to 2e-09 s}}

test ring-1 {a ring that decays against one that does not} -body {
    set times [uniformGrid 22e-9 2e-12]
    set decaying [lmap t $times {expr {1.0 + [ring $t {1e-9} 2e-3 2e-9 19e9]}}]
    set steady [lmap t $times {expr {1.0 + [ring $t {1e-9} 2e-3 0 19e9]}}]
    set down [rfpost::ringDecay $times $decaying 1e-9 21e-9 1e-9 10e9 30e9]
    set flat [rfpost::ringDecay $times $steady 1e-9 21e-9 1e-9 10e9 30e9]
    list [dict get $down decay_db] [expr {[dict get $down peak_time] / 1.5e-9}] \
        [expr {[dict get $down final] / (2e-3 * exp(-9.75))}] [dict get $flat decay_db] \
        [expr {[dict get $flat final] / 2e-3}]
} -match near -result [near [list [expr {-20.0 * 9.5 / log(10.0)}] 1.0 1.0 0.0 1.0] 0.02]

test ring-3 {a burst inside a skipped interval is left out of the peak} -body {
    set times [uniformGrid 12e-9 2e-12]
    set values [lmap t $times {expr {1.0 + [ring $t {1e-9} 1e-3 2e-9 19e9]
        + ($t > 6e-9 && $t < 7e-9 ? 5e-3 * sin(2.0 * $pi * 21e9 * $t) : 0.0)}}]
    set kept [rfpost::ringDecay $times $values 1e-9 11e-9 1e-9 10e9 30e9]
    set skipped [rfpost::ringDecay $times $values 1e-9 11e-9 1e-9 10e9 30e9 {} {{6e-9 7e-9}}]
    list [expr {[dict get $kept peak_time] / 6.5e-9}] [expr {[dict get $skipped peak_time] / 1.5e-9}] \
        [expr {[dict get $skipped final] / [dict get $kept final]}]
} -match near -result [near {1.0 1.0 1.0} 1e-9]

test ring-2 {too short, no content} -body {
    set times [uniformGrid 4e-9 2e-12]
    set flat [lmap t $times {expr {1.0}}]
    list [errorOf {rfpost::ringDecay $times $flat 1e-9 2.5e-9 1e-9 10e9 30e9}] \
        [errorOf {rfpost::ringDecay $times $flat 1e-9 3.5e-9 1e-9 10e9 30e9}]
} -result {{1.5e-09 s from the edge to ready holds fewer than two 1e-09 s windows}\
    {no content from 1e+10 to 3e+10 Hz after the edge}}

# CHANGES AND WORST CASES
test change-1 {percent change up and down, zero reference} -body {
    list [rfpost::percentChange 7.0 7.07] [rfpost::percentChange 0.93 0.9207] [errorOf {rfpost::percentChange 0.0 1.0}]
} -match near -result [near {1.0 -1.0 {reference value for a change must be finite and nonzero, got 0.0}} 1e-9]

test extreme-1 {largest and smallest in both orders, first on a tie} -body {
    list [rfpost::extreme {3.0 1.0 2.0} largest] [rfpost::extreme {2.0 1.0 3.0} largest] \
        [rfpost::extreme {3.0 1.0 2.0} smallest] [rfpost::extreme {1.0 3.0 2.0} smallest] \
        [rfpost::extreme {-5.0 -2.0} largest] [rfpost::extreme {2.0 2.0} largest]
} -result {0 2 1 0 1 0}

test extreme-2 {empty list, not a number, unknown sense} -body {
    list [errorOf {rfpost::extreme {} largest}] [errorOf {rfpost::extreme {1.0 nan} largest}] \
        [errorOf {rfpost::extreme {1.0} worst}]
} -result {{no values to pick from} {value 1 is not a finite number: nan} {sense must be largest or smallest, got worst}}

# PEAK EXCURSION
# 7 mA under 5 % of ripple at f0 and 2 % at 2 f0, which a missing average would add to the peak.
proc pairRecord {tStop excursions} {
    set times [uniformGrid $tStop 1e-12]
    set values [lmap t $times {
        set factor 1.0
        foreach {start percent} $excursions {
            set factor [expr {$factor * [bump $t $start $percent]}]
        }
        expr {7e-3 * ($factor + 0.05 * sin(2.0 * $::pi * $::f0 * $t + 0.4) + 0.02 * sin(4.0 * $::pi * $::f0 * $t))}
    }]
    list $times $values
}

test peak-1 {a rise under ripple, a deeper dip beside it} -body {
    lassign [pairRecord 12e-9 {3.5e-9 3.0 8e-9 -5.0}] times values
    set peak [rfpost::peakRise $times $values $f0 8 7e-3 1e-9 11.5e-9]
    list [dict get $peak percent] [expr {[dict get $peak time] > 4e-9 && [dict get $peak time] < 5.5e-9}]
} -match near -result [near {3.0 1} 0.01]

test peak-2 {the larger of two rises in both orders, a dip alone, a level below the reference} -body {
    lassign [pairRecord 12e-9 {3e-9 2.0 7e-9 3.0}] times values
    set later [rfpost::peakRise $times $values $f0 8 7e-3 1e-9 11.5e-9]
    lassign [pairRecord 12e-9 {3e-9 3.0 7e-9 2.0}] times values
    set earlier [rfpost::peakRise $times $values $f0 8 7e-3 1e-9 11.5e-9]
    lassign [pairRecord 12e-9 {5e-9 -4.0}] times values
    set dip [rfpost::peakRise $times $values $f0 8 7e-3 1e-9 11.5e-9]
    set low [rfpost::peakRise $times $values $f0 8 [expr {7e-3 / 0.95}] 1e-9 11.5e-9]
    list [dict get $later percent] [expr {[dict get $later time] > 7e-9}] [dict get $earlier percent] \
        [expr {[dict get $earlier time] < 7e-9}] [dict get $dip percent] [dict get $low percent]
} -match near -result [near {3.0 1 3.0 1 0.0 -5.0} 0.01]

test peak-3 {negated record, bad settings, short or outside span, unequal lengths} -body {
    lassign [pairRecord 4e-9 {}] times values
    set negated [lmap value $values {expr {-$value}}]
    list [errorOf {rfpost::peakRise $times $negated $f0 8 -7e-3 1e-9 3e-9}] \
        [errorOf {rfpost::peakRise $times $values $f0 8 0.0 1e-9 3e-9}] \
        [errorOf {rfpost::peakRise $times $values $f0 2.5 7e-3 1e-9 3e-9}] \
        [errorOf {rfpost::peakRise $times $values 0.0 8 7e-3 1e-9 3e-9}] \
        [errorOf {rfpost::peakRise $times $values $f0 8 7e-3 1e-9 1.2e-9}] \
        [errorOf {rfpost::peakRise $times $values $f0 8 7e-3 3e-9 5e-9}] \
        [errorOf {rfpost::peakRise [lrange $times 1 end] $values $f0 8 7e-3 1e-9 3e-9}]
} -result {{reference must be finite and positive, got -7e-3} {reference must be finite and positive, got 0.0}\
    {cycles must be a whole number of at least 1, got 2.5} {tone frequency must be positive, got 0.0}\
    {1e-09 s to 1.2e-09 s holds 4 cycles, fewer than the 8 of a window}\
    {window 3.99482e-09 s to 4.03627e-09 s does not lie inside the record 0 s to 4e-09 s}\
    {4000 times but 4001 values}}

# END TO END: MODE CHANGE
# Settling: tau 0.8 ns to low gain and 0.5 ns back, so the change to low gain is the worst,
# and ready comes 16 ns after each edge. The base rings 2 mV at 19 GHz and decays with
# 1 ns after each edge. The collectors carry 0.1 mV at 15 GHz that never decays.
set high [expr {pow(10.0, 15.0 / 20.0) / 2.0}]
set low [expr {pow(10.0, 2.0 / 20.0) / 2.0}]
proc settleNs {from to tau} {
    expr {[expectedSettle $from $to $tau $::trackSpan] * 1e9 + 0.02}
}
set settleLow [settleNs $high $low 0.8e-9]

test modechange-1 {figures of a known record} -body {
    lassign [runPost modechange [modechangeRun modechange1]] status out err
    set found [figures $out]
    # the ring in mV, so one tolerance fits every figure
    dict set found cm_ring_uv [expr {[dict get $found cm_ring_uv] / 1000.0}]
    list $status $err [dict keys $found] {*}[dict values $found]
} -match near -result [near [list 0 {} {gain_high_db gain_low_db step_db settle_ns ready_margin_ns cm_ring_db\
    cm_ring_uv ipair_change_pct ipair_peak_pct vbias_change_pct} 15.0 2.0 13.0 $settleLow [expr {16.0 - $settleLow}] \
    0.0 0.1 0.8 0.5 0.3] 0.03]

test modechange-2 {each settling against its own closed form} -body {
    lassign [runPost modechange [modechangeRun modechange2 tau_1 0.3e-9 tau_2 1.0e-9]] status out err
    set settles [regexp -all -inline {settled ([0-9.]+) ns} $out]
    list $status [lindex $settles 1] [lindex $settles 3] [dict get [figures $out] settle_ns] \
        [dict get [figures $out] ready_margin_ns]
} -match near -result [near [list 0 [settleNs $high $low 0.3e-9] [settleNs $low $high 1.0e-9] \
    [settleNs $low $high 1.0e-9] [expr {16.0 - [settleNs $low $high 1.0e-9]}]] 0.03]

test modechange-3 {ready before the output settles gives a negative margin} -body {
    lassign [runPost modechange [modechangeRun modechange3 tau_2 1.2e-9 ready_2 40.5e-9]] status out err
    set found [figures $out]
    list $status [dict get $found ready_margin_ns] [llength [lsearch -all [split $out \n] "*still on at ready*"]]
} -match near -result [near [list 0 [expr {2.5 - [settleNs $low $high 1.2e-9]}] 1] 0.03]

test modechange-4 {both rings decay: the worst stays far below its peak} -body {
    lassign [runPost modechange [modechangeRun modechange4 coll_tau 1e-9]] status out err
    set found [figures $out]
    list $status [expr {[dict get $found cm_ring_db] < -60.0}] [expr {[dict get $found cm_ring_uv] < 0.01}]
} -result {0 1 1}

test modechange-5 {chirp rising while ready is low} -body {
    lassign [runPost modechange [modechangeRun modechange5 chirp {27e-9 27.5e-9 29e-9 29.5e-9}]] status out err
    list $status [figures $out] $err
} -result {1 {} {modechange: chirp_active rises at 29 ns while ready is low}}

test modechange-6 {gate moving inside a chirp} -body {
    lassign [runPost modechange [modechangeRun modechange6 chirp {26.5e-9 38.5e-9}]] status out err
    list $status [figures $out] $err
} -result {1 {} {modechange: change to high gain at 38.000 ns: the gate moves inside a chirp}}

test modechange-7 {still moving at the end of the tone} -body {
    lassign [runPost modechange [modechangeRun modechange7 tau_2 3e-9]] status out err
    list $status [figures $out] $err
} -result {1 {} {modechange: change to high gain at 38.000 ns: the output still moves by more than 0.10 dB in the last 5 ns of the tone}}

test modechange-8 {ready never rises after the second change} -body {
    lassign [runPost modechange [modechangeRun modechange8 ready_2 60e-9]] status out err
    list $status [figures $out] $err
} -result {1 {} {modechange: change to high gain at 38.000 ns: ready never rises after the edge}}

test modechange-9 {missing key, missing column, garbled row, no data} -body {
    set folder [modechangeRun modechange9]
    set params [readText [file join $folder modechange.txt]]
    writeText [file join $folder modechange.txt] [regsub {tone_on_2 \S+\n} $params ""]
    set missingKey [lindex [runPost modechange $folder] 2]
    writeText [file join $folder modechange.txt] $params

    set path [file join $folder modechange.dat]
    set text [readText $path]
    writeText $path [regsub {cm_coll} $text {cm_col}]
    set missingColumn [lindex [runPost modechange $folder] 2]
    set lines [split $text \n]
    lset lines 100 [regsub { \S+$} [lindex $lines 100] " 1.2V"]
    writeText $path [join $lines \n]
    set garbled [lindex [runPost modechange $folder] 2]
    file delete $path
    list $missingKey $missingColumn $garbled [runPost modechange $folder]
} -match glob -result {{modechange: modechange.txt: missing key tone_on_2}\
    {modechange: modechange.dat: no column cm_coll (columns: *)}\
    {modechange: modechange.dat line 101 column v(iref): cannot read "1.2V" as a number}\
    {1 {} {modechange: modechange.dat: file not found in *modechange9}}}

test modechange-10 {a third gate edge} -body {
    set folder [modechangeRun modechange10]
    set path [file join $folder modechange.dat]
    set lines [split [readText $path] \n]
    set index 0
    foreach line $lines {
        incr index
        if {$index > 20000 && $index < 20100} {
            lset lines $index-1 [lreplace $line 3 3 0.6]
        }
    }
    writeText $path [join $lines \n]
    lassign [runPost modechange $folder] status out err
    list $status [figures $out] [string match "*expected a gate edge to low gain and one back*found 4*" $err]
} -result {1 {} 1}

test modechange-12 {the worst peak of the two changes, in both orders} -body {
    set results {}
    foreach {first second} {2.0 1.0 1.0 2.0} {
        lassign [runPost modechange [modechangeRun modechange12 peak_1 $first peak_2 $second]] status out err
        lappend results $status [regexp -all -inline -- {peak ([-+][0-9.]+) %} $out] \
            [dict get [figures $out] ipair_peak_pct]
    }
    set results
} -match near -result [near {0 {{peak +2.000 %} +2.000 {peak +1.000 %} +1.000} 2.0\
    0 {{peak +1.000 %} +1.000 {peak +2.000 %} +2.000} 2.0} 0.01]

test modechange-13 {a dip in the pair current is no peak} -body {
    lassign [runPost modechange [modechangeRun modechange13 peak_1 -3.0 peak_2 -3.0 ipair_1 -0.5]] status out err
    list $status [dict get [figures $out] ipair_peak_pct]
} -match near -result [near {0 0.0} 0.01]

test modechange-14 {missing or garbled pair current} -body {
    set folder [modechangeRun modechange14]
    set path [file join $folder modechange.dat]
    set text [readText $path]
    writeText $path [regsub { iamp } $text { i_amp }]
    set missing [runPost modechange $folder]
    set lines [split $text \n]
    set line [lindex $lines 5000]
    lset lines 5000 [lreplace $line 8 8 14.2mA]
    writeText $path [join $lines \n]
    list $missing [runPost modechange $folder]
} -match glob -result {{1 {} {modechange: modechange.dat: no column iamp (columns: *)}}\
    {1 {} {modechange: modechange.dat line 5001 column iamp: cannot read "14.2mA" as a number}}}

test modechange-11 {no run folder} -body {
    runPost modechange
} -result {1 {} {modechange: no run folder: set SIGNOFF_DIR or give the folder as the first argument}}

# CLEANUP
file delete -force $scratch
if {[info exists savedSignoffDir]} {
    set env(SIGNOFF_DIR) $savedSignoffDir
}
cleanupTests
