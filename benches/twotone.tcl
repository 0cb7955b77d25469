#!/usr/bin/env tclsh
source [file join [file dirname [file dirname [file normalize [info script]]]] model fit.tcl]

# One step's tone powers in dBm: both tones at the input (from the emf, per tone) and both tones
# and both IM3 products at the output.
proc twoToneStep {time emf out fLow fHigh start stop} {
    set step {}
    rfpost::within "v(emf)" {
        foreach name {pin_low pin_high} frequency [list $fLow $fHigh] {
            set incident [expr {[rfpost::magnitude [rfpost::toneAmplitude $time $emf $frequency $start $stop]] / 2.0}]
            dict set step $name [modelfit::power $incident "input at $frequency Hz"]
        }
    }
    rfpost::within "v(out)" {
        foreach name {fund_low fund_high im3_low im3_high} \
                frequency [list $fLow $fHigh [expr {2.0 * $fLow - $fHigh}] [expr {2.0 * $fHigh - $fLow}]] {
            set amplitude [rfpost::magnitude [rfpost::toneAmplitude $time $out $frequency $start $stop]]
            dict set step $name [modelfit::power $amplitude "output at $frequency Hz"]
        }
    }
    return $step
}

rfpost::run twotone {
    set folder [rfpost::folder $argv]

    # BENCH SETTINGS
    set params [rfpost::readParams [file join $folder twotone.txt]]
    set fLow [rfpost::positiveParam $params f_low]
    set fHigh [rfpost::positiveParam $params f_high]
    if {$fHigh <= $fLow} {
        rfpost::fail "f_high $fHigh must lie above f_low $fLow"
    }
    set t0 [rfpost::param $params t0]
    set stepLength [rfpost::positiveParam $params step]
    set window [rfpost::positiveParam $params window]
    if {$window > $stepLength} {
        rfpost::fail "window $window is longer than the step $stepLength"
    }
    set pFirst [rfpost::param $params p_first]
    set pStep [rfpost::positiveParam $params p_step]
    set count [rfpost::param $params count]
    if {$count != floor($count) || $count < 3} {
        rfpost::fail "step count must be a whole number of at least 3, got $count"
    }

    # POWER STEPS
    set table [rfpost::readTable [file join $folder twotone.dat]]
    set time [rfpost::column $table time]
    rfpost::checkRising $time "twotone.dat time" 0
    set emf [rfpost::column $table v(emf)]
    set out [rfpost::column $table v(out)]
    set steps {}
    for {set k 0} {$k < int($count)} {incr k} {
        set nominal [expr {$pFirst + $k * $pStep}]
        set stop [expr {$t0 + ($k + 1) * $stepLength}]
        rfpost::within [format "step %d (%.2f dBm)" $k $nominal] {
            set step [twoToneStep $time $emf $out $fLow $fHigh [expr {$stop - $window}] $stop]
            dict with step {}
            if {abs($pin_low - $nominal) > 0.1 || abs($pin_high - $nominal) > 0.1} {
                rfpost::fail [format "input tones %.2f and %.2f dBm, not %.2f" $pin_low $pin_high $nominal]
            }
            set iip3 [modelfit::twoToneIip3 $nominal $fund_low $fund_high $im3_low $im3_high]
        }
        rfpost::note [format "step %6.2f dBm fund %7.2f %7.2f im3 %7.2f %7.2f dBm iip3 %6.2f dBm" \
            $nominal $fund_low $fund_high $im3_low $im3_high $iip3]
        lappend steps [dict create pin $nominal fund [expr {min($fund_low, $fund_high)}] \
            im3 [expr {max($im3_low, $im3_high)}]]
        rfpost::figure [format "iip3_at_m%02d_dbm" [expr {round(-$nominal)}]] $iip3
    }

    # FIGURES
    set sweep [modelfit::sweepIip3 $steps]
    rfpost::note [format "slope range %.2f to %.2f dBm, %d steps" \
        [dict get $sweep first_dbm] [dict get $sweep last_dbm] [dict get $sweep points]]
    rfpost::figure iip3_dbm [dict get $sweep iip3_dbm]
    rfpost::figure fund_slope [dict get $sweep fund_slope]
    rfpost::figure im3_slope [dict get $sweep im3_slope]
}
