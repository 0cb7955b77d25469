#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] post_settling.tcl]

namespace eval modechange {
    variable bandDb 0.5             ;# settled: within this of the final amplitude
    variable trackCycles 8          ;# tone cycles in each window of the amplitude track
    variable flatDb 0.1             ;# largest movement over the last flatWindow of a tone
    variable flatWindow 5e-9
    variable toneSettle 2e-9        ;# from the end of a tone's ramp to its first window
    variable edgeGuard 0.5e-9       ;# between a window and the gate edge or a tone's ramp
    variable window 2e-9            ;# gain, final amplitude and bias windows
    variable ringWindow 1e-9
    variable ringBand {10e9 30e9}   ;# the tone and its second harmonic are fitted out first
    variable rampRing 1e-9          ;# after a tone's ramp, left out of the ring's peak
}

rfpost::run modechange {
    set folder [rfpost::folder $argv]

    # BENCH SETTINGS
    set params [rfpost::readParams [file join $folder modechange.txt]]
    set f0 [rfpost::positiveParam $params f0]
    set vdd [rfpost::positiveParam $params vdd]
    set changes [rfpost::param $params changes]
    if {$changes != 2} {
        rfpost::fail "modechange.txt: expected 2 changes, to low gain and back, got [format %g $changes]"
    }

    # RECORD
    set table [rfpost::readTable [file join $folder modechange.dat]]
    set time [rfpost::column $table time]
    rfpost::checkRising $time "modechange.dat time" 0
    foreach {name column} {emf v(emf) out v(out) edge edge ready v(ready) chirp v(chirp_active)
            base cm_base coll cm_coll iamp iamp vbias v(iref)} {
        set record($name) [rfpost::column $table $column]
    }

    # EDGES
    # The gate edge is the buffer output crossing half of its own supply. ready comes from a
    # bridge with a 0 to 1 swing, chirp_active from the controller at vdd.
    set gates [rfpost::crossings $time $record(edge) 0.0]
    set readies [rfpost::crossings $time $record(ready) 0.5]
    set chirps [rfpost::crossings $time $record(chirp) [expr {0.5 * $vdd}]]
    if {[llength $gates] != 2 || [lindex $gates 0 1] != 1 || [lindex $gates 1 1] != -1} {
        rfpost::fail "expected a gate edge to low gain and one back in the record, found\
            [llength $gates]: [lmap gate $gates {format "%.4g s %s" {*}$gate}]"
    }
    foreach chirp $chirps {
        lassign $chirp t sense
        if {$sense == 1 && [rfpost::interpolate $time $record(ready) $t] < 0.5} {
            rfpost::fail [format "chirp_active rises at %.4g ns while ready is low" [expr {$t * 1e9}]]
        }
    }

    # EACH CHANGE
    set ramp [rfpost::positiveParam $params tone_ramp]
    set results {}
    foreach gate $gates state {low high} index {1 2} {
        set tEdge [lindex $gate 0]
        set toneOn [rfpost::param $params tone_on_$index]
        set toneOff [rfpost::param $params tone_off_$index]
        set label [format "change to %s gain at %.3f ns" $state [expr {$tEdge * 1e9}]]
        rfpost::within $label {
            if {[rfpost::interpolate $time $record(ready) $tEdge] >= 0.5} {
                rfpost::fail "ready is still high at the gate edge"
            }
            if {[rfpost::interpolate $time $record(chirp) $tEdge] >= 0.5 * $vdd} {
                rfpost::fail "the gate moves inside a chirp"
            }
            set tReady [rfpost::nextCrossing $readies $tEdge 1]
            if {$tReady eq ""} {
                rfpost::fail "ready never rises after the edge"
            }

            # WINDOWS
            # The bias is read with the tone off on both sides, the gain with it on.
            set biasBefore [list [expr {$toneOn - $modechange::edgeGuard - $modechange::window}] \
                [expr {$toneOn - $modechange::edgeGuard}]]
            set gainBefore [list [expr {$toneOn + $ramp + $modechange::toneSettle}] \
                [expr {$tEdge - $modechange::edgeGuard}]]
            set gainFinal [list [expr {$toneOff - $modechange::window}] $toneOff]
            set biasAfter [list [expr {$tReady - $modechange::window}] $tReady]
            if {[lindex $gainBefore 1] - [lindex $gainBefore 0] < $modechange::window} {
                rfpost::fail [format "the tone starts at %.3f ns, too late for a %.3g ns window before the edge" \
                    [expr {$toneOn * 1e9}] [expr {$modechange::window * 1e9}]]
            }
            if {$toneOff - $tEdge < $modechange::flatWindow + $modechange::window} {
                rfpost::fail [format "the tone stops at %.3f ns, too soon after the edge" [expr {$toneOff * 1e9}]]
            }
            set toneAtReady [expr {$toneOff + $ramp + $modechange::edgeGuard > [lindex $biasAfter 0]}]
            if {$toneAtReady} {
                rfpost::note [format "%s: the tone is still on at ready's rise, so the bias and the ring\
                    there include it" $label]
            }

            # GAIN AND SETTLING
            foreach name {gainBefore gainFinal} {
                lassign [set $name] start stop
                set emfTone [rfpost::toneAmplitude $time $record(emf) $f0 $start $stop]
                set outTone($name) [rfpost::toneAmplitude $time $record(out) $f0 $start $stop]
                set gain($name) [rfpost::transducerGainDb $emfTone $outTone($name)]
            }
            set final [rfpost::magnitude $outTone(gainFinal)]
            lassign [rfpost::amplitudeTrack $time $record(out) $f0 $tEdge $toneOff $modechange::trackCycles] \
                ends amplitudes
            set flatStart [expr {$toneOff - $modechange::flatWindow}]
            foreach t $ends amplitude $amplitudes {
                if {$t >= $flatStart && abs([rfpost::db20 [expr {$amplitude / $final}] "amplitude"]) > $modechange::flatDb} {
                    rfpost::fail [format "the output still moves by more than %.2f dB in the last %.3g ns of the tone" \
                        $modechange::flatDb [expr {$modechange::flatWindow * 1e9}]]
                }
            }
            set settled [rfpost::settleTime $ends $amplitudes $tEdge $final $modechange::bandDb]

            # COMMON-MODE RING
            lassign $modechange::ringBand fLow fHigh
            set rings {}
            foreach node {base coll} {
                dict set rings $node [rfpost::ringDecay $time $record($node) $tEdge $tReady \
                    $modechange::ringWindow $fLow $fHigh [list $f0 [expr {2.0 * $f0}]] \
                    [list [list $toneOff [expr {$toneOff + $ramp + $modechange::rampRing}]]]]
            }

            # BIAS
            set ipairBefore [expr {0.5 * [dict get [rfpost::windowStats $time $record(iamp) {*}$biasBefore] mean]}]
            set ipairAfter [expr {0.5 * [dict get [rfpost::windowStats $time $record(iamp) {*}$biasAfter] mean]}]
            set vbiasBefore [dict get [rfpost::windowStats $time $record(vbias) {*}$biasBefore] mean]
            set vbiasAfter [dict get [rfpost::windowStats $time $record(vbias) {*}$biasAfter] mean]
        }

        set result [dict create state $state edge $tEdge ready $tReady gain_before $gain(gainBefore) \
            gain_final $gain(gainFinal) settle [expr {($settled - $tEdge) * 1e9}] \
            margin [expr {($tReady - $settled) * 1e9}] \
            ipair [rfpost::percentChange $ipairBefore $ipairAfter] \
            vbias [rfpost::percentChange $vbiasBefore $vbiasAfter]]
        foreach node {base coll} {
            dict set result ring_$node [dict get $rings $node]
        }
        lappend results $result

        rfpost::note [format "%s: gain %.3f dB before and %.3f dB at the end of the tone, settled %.3f ns\
            after the edge, ready %.3f ns after it" $label $gain(gainBefore) $gain(gainFinal) \
            [dict get $result settle] [expr {($tReady - $tEdge) * 1e9}]]
        foreach node {base coll} {
            set ring [dict get $rings $node]
            rfpost::note [format "%s: %s ring %.3g mV peak at %.3f ns, %.3g mV at ready (%.2f dB)" \
                $label $node [expr {1e3 * [dict get $ring peak]}] [expr {1e9 * [dict get $ring peak_time]}] \
                [expr {1e3 * [dict get $ring final]}] [dict get $ring decay_db]]
        }
        rfpost::note [format "%s: pair current %.5g A to %.5g A (%+.3f %%), vbias %.5g V to %.5g V (%+.3f %%)" \
            $label $ipairBefore $ipairAfter [dict get $result ipair] $vbiasBefore $vbiasAfter \
            [dict get $result vbias]]
    }

    # FIGURES
    set gainHigh [dict get [lindex $results 0] gain_before]
    set gainLow [dict get [lindex $results 1] gain_before]
    set settles [lmap result $results {dict get $result settle}]
    set margins [lmap result $results {dict get $result margin}]
    set decays {}
    set finals {}
    foreach result $results {
        foreach node {base coll} {
            lappend decays [dict get $result ring_$node decay_db]
            lappend finals [expr {1e6 * [dict get $result ring_$node final]}]
        }
    }
    set ipairs [lmap result $results {expr {abs([dict get $result ipair])}}]
    set vbiases [lmap result $results {expr {abs([dict get $result vbias])}}]

    # PEAK PAIR CURRENT
    # Means over trackCycles whole tone cycles (332 ps) remove the tone's ripple and keep the gate
    # edge's bump of a few ns. The reference is the tone-off window of the bias figures.
    set peaks [lmap result $results index {1 2} {
        set toneOn [rfpost::param $params tone_on_$index]
        set before [rfpost::windowStats $time $record(iamp) \
            [expr {$toneOn - $modechange::edgeGuard - $modechange::window}] [expr {$toneOn - $modechange::edgeGuard}]]
        set peak [rfpost::peakRise $time $record(iamp) $f0 $modechange::trackCycles [dict get $before mean] \
            [dict get $result edge] [dict get $result ready]]
        rfpost::note [format "change to %s gain: pair current peak %+.3f %% at %.3f ns" [dict get $result state] \
            [dict get $peak percent] [expr {1e9 * [dict get $peak time]}]]
        dict get $peak percent
    }]

    rfpost::figure gain_high_db $gainHigh
    rfpost::figure gain_low_db $gainLow
    rfpost::figure step_db [expr {$gainHigh - $gainLow}]
    rfpost::figure settle_ns [lindex $settles [rfpost::extreme $settles largest]]
    rfpost::figure ready_margin_ns [lindex $margins [rfpost::extreme $margins smallest]]
    rfpost::figure cm_ring_db [lindex $decays [rfpost::extreme $decays largest]]
    rfpost::figure cm_ring_uv [lindex $finals [rfpost::extreme $finals largest]]
    rfpost::figure ipair_change_pct [lindex $ipairs [rfpost::extreme $ipairs largest]]
    rfpost::figure ipair_peak_pct [lindex $peaks [rfpost::extreme $peaks largest]]
    rfpost::figure vbias_change_pct [lindex $vbiases [rfpost::extreme $vbiases largest]]
}
