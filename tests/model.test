package require tcltest 2.5
namespace import ::tcltest::*

set testsDir [file dirname [file normalize [info script]]]
set root [file dirname $testsDir]
set casesDir [file join $testsDir cases]
source [file join $root model testbench.tcl]
source [file join $root model bench.tcl]
source [file join $root model iip3.tcl]

set pi [expr {acos(-1.0)}]
set tclsh [info nameofexecutable]

# SCRATCH AND ENVIRONMENT
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-tests-[pid]]
file delete -force $scratch
file mkdir $scratch
set savedEnvironment {}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_LOWGAIN SPICE_USERINIT_DIR} {
    if {[info exists env($name)]} {
        dict set savedEnvironment $name $env($name)
        unset env($name)
    }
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

proc writeText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc folder {name} {
    set path [file join $::scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc dbm {watts} {
    expr {10.0 * log10($watts / 1e-3)}
}

# Steps of 1 dB from -30 dBm with the describing-function gain of a1 x + a3 x^3 + a5 x^5
proc sweep {a1 k3 k5 {last -10}} {
    set powers {}
    set gains {}
    for {set p -30} {$p <= $last} {incr p} {
        set amplitude [expr {sqrt(0.2 * pow(10.0, $p / 10.0))}]
        set u [expr {$amplitude * $amplitude}]
        lappend powers [expr {double($p)}]
        lappend gains [expr {20.0 * log10($a1 * (1.0 + 0.75 * $k3 * $u + 0.625 * $k5 * $u * $u))}]
    }
    list $powers $gains
}

# A compression run folder at f0 = 1 GHz, 16 samples a cycle, with the describing-function gain
# of a1 x + a3 x^3 + a5 x^5 at each 1 dB step from -30 to -10 dBm
proc runFolder {name a1 k3 k5} {
    set path [folder $name]
    writeText [file join $path compression.txt] \
        "f0 1e9\nt0 0\nstep 20e-9\nsettle 0.5\np_first -30\np_step 1\ncount 21\n"
    set text " time v(emf) v(out) v(coll)\n"
    set dt [expr {1.0 / 16e9}]
    for {set n 0} {$n <= 21 * 320} {incr n} {
        set t [expr {$n * $dt}]
        set power [expr {-30.0 + min($n / 320, 20)}]
        set emf [expr {sqrt(8.0 * 100.0 * pow(10.0, $power / 10.0) * 1e-3)}]
        set amplitude [expr {$emf / 2.0}]
        set u [expr {$amplitude * $amplitude}]
        set out [expr {$amplitude * $a1 * (1.0 + 0.75 * $k3 * $u + 0.625 * $k5 * $u * $u)}]
        set phase [expr {sin(2.0 * $rfpost::pi * 1e9 * $t)}]
        append text [format " %.9e %.9e %.9e %.9e\n" $t [expr {$emf * $phase}] [expr {$out * $phase}] \
            [expr {0.1 * $phase}]]
    }
    writeText [file join $path compression.dat] $text
    return $path
}

proc runScript {script arguments} {
    set out [file join $::scratch script.out]
    set err [file join $::scratch script.err]
    set status 0
    if {[catch {exec $::tclsh $script {*}$arguments >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "[file tail $script] did not run: $message"
        }
        set status [lindex $code 2]
    }
    list $status [readText $out] [string trim [readText $err]]
}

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

# Uniform record of tones {frequency amplitude phase ...}
proc tones {count rate components} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$n / $rate}]
        set x 0.0
        foreach {frequency amplitude phase} $components {
            set x [expr {$x + $amplitude * cos(2.0 * $::pi * $frequency * $t + $phase)}]
        }
        lappend samples $x
    }
    return $samples
}

# DESCRIBING-FUNCTION FIT
test fit-1 {a known polynomial's describing function gives back its coefficients} -body {
    lassign [sweep 5.7 -30.0 300.0] powers gains
    set fit [modelfit::describingFit $powers $gains]
    list [dict get $fit a1] [dict get $fit k3] [dict get $fit k5] [dict get $fit rms_db]
} -match near -result [near {5.7 -30.0 300.0 0.0} 1e-6]

test fit-2 {an expansive cubic keeps its sign} -body {
    lassign [sweep 2.0 12.0 0.0 -20] powers gains
    set fit [modelfit::describingFit $powers $gains]
    list [dict get $fit k3] [dict get $fit k5]
} -match near -result [near {12.0 0.0} 1e-6]

test fit-3 {the range ends at the first step 1.5 dB down} -body {
    # gain falls 1.42 dB at -15 dBm and 1.71 dB at -14 dBm
    lassign [sweep 5.7 -30.0 0.0] powers gains
    set fit [modelfit::compressionFit $powers $gains]
    list [dict get $fit last_dbm] [dict get $fit points] [dict get $fit bounded] \
        [dict get $fit k3] [dict get $fit k5] [dict get $fit peak_v]
} -match near -result [near [list -14.0 17 0 -30.0 0.0 [expr {sqrt(1.0 / 90.0)}]] 1e-6]

test fit-3b {a sweep that never compresses by 1.5 dB is fitted whole} -body {
    # gain falls 0.67 dB by -10 dBm
    lassign [sweep 5.7 -5.0 0.0] powers gains
    set fit [modelfit::compressionFit $powers $gains]
    list [dict get $fit last_dbm] [dict get $fit points] [dict get $fit bounded] \
        [dict get $fit k3] [dict get $fit k5]
} -match near -result [near {-10.0 21 0 -5.0 0.0} 1e-6]

test fit-4 {a fit with no peak is redone on the bound k5 = 9 k3^2 / 20} -body {
    # k5 at 1.6 times the bound leaves the slope positive everywhere
    lassign [sweep 5.7 -40.0 1152.0] powers gains
    set fit [modelfit::compressionFit $powers $gains]
    list [dict get $fit bounded] [expr {[dict get $fit k5] / (0.45 * [dict get $fit k3] ** 2)}] \
        [expr {[dict get $fit peak_v] > 0.0}] [expr {[dict get $fit rms_db] > 0.0}]
} -match near -result [near {1 1.0 1 1} 1e-5]

test fit-4b {an expanding sweep keeps its free fit, with no peak} -body {
    lassign [sweep 2.0 12.0 0.0 -20] powers gains
    set fit [modelfit::compressionFit $powers $gains]
    list [dict get $fit bounded] [dict get $fit k3] [dict get $fit k5] [dict get $fit peak_v] \
        [modelfit::boundedFit $powers $gains]
} -match near -result [near {0 12.0 0.0 0.0 {}} 1e-6]

test fit-4c {the starved pair's sweep dips by 0.03 dB and then rises, and keeps its free fit} -body {
    # power and gain of each 2 dB step, from the model bench under the replica fault at skew_over_hot
    set powers {}
    set gains {}
    foreach line [split [string trim [readText [file join $casesDir expanding_sweep.txt]]] \n] {
        lassign $line power gain
        lappend powers $power
        lappend gains $gain
    }
    set fit [modelfit::compressionFit $powers $gains]
    set free [modelfit::describingFit $powers $gains]
    list [dict get $fit bounded] [dict get $fit peak_v] [expr {[dict get $fit k3] == [dict get $free k3]}] \
        [expr {[dict get $fit k5] == [dict get $free k5]}] [expr {[dict get $fit k3] > 0.0}] \
        [expr {[dict get $fit rms_db] < 0.02}]
} -result {0 0.0 1 1 1 1}

test fit-5 {the bounded fit gives back a polynomial on the bound} -body {
    lassign [sweep 5.7 -40.0 720.0 -16] powers gains
    set fit [modelfit::boundedFit $powers $gains]
    list [dict get $fit a1] [dict get $fit k3] [dict get $fit k5]
} -match near -result [near {5.7 -40.0 720.0} 1e-3]

test fit-6 {the peak of the clamped polynomial} -body {
    list [modelfit::peakInput -30.0 0.0] [modelfit::peakInput -30.0 1e-9] [modelfit::peakInput 30.0 0.0] \
        [modelfit::peakInput -30.0 1000.0] [modelfit::peakInput 30.0 -300.0]
} -match near -result [near [list [expr {sqrt(1.0 / 90.0)}] [expr {sqrt(1.0 / 90.0)}] 0.0 0.0 \
    [expr {sqrt((90.0 + sqrt(8100.0 + 6000.0)) / 3000.0)}]] 1e-12]

test fit-7 {a run folder through the command line} -body {
    set path [runFolder run7 5.7 -30.0 300.0]
    lassign [runScript [file join $root model fit.tcl] [list $path]] status out err
    set found [figures $out]
    list $status [dict get $found a1_db] [dict get $found k3] [dict get $found k5] [dict get $found cubic_iip3_dbm]
} -match near -result [near [list 0 [expr {20.0 * log10(5.7)}] -30.0 300.0 -6.53] 0.01]

# SWEEP INPUT THAT MUST FAIL
test input-1 {missing files of a run folder} -body {
    set noData [runFolder run_no_data 5.7 -30.0 0.0]
    file delete [file join $noData compression.dat]
    lassign [runScript [file join $root model fit.tcl] [list [file join $scratch absent_run]]] status out err
    list [errorOf {modelfit::readRunFolder [folder empty_run]}] [errorOf {modelfit::readRunFolder $noData}] \
        $status [string match {*compression.txt: file not found*} $err]
} -match glob -result {{compression.txt: file not found in *} {compression.dat: file not found in *} 1 1}

test input-2 {garbled data in a run folder} -body {
    set garbled [runFolder run_garbled 5.7 -30.0 0.0]
    file copy -force [file join $casesDir garbled_row.dat] [file join $garbled compression.dat]
    set nan [runFolder run_nan 5.7 -30.0 0.0]
    set text [readText [file join $nan compression.dat]]
    set lines [split $text \n]
    lset lines 100 " [lindex [lindex $lines 100] 0] nan 0.0 0.0"
    writeText [file join $nan compression.dat] [join $lines \n]
    list [errorOf {modelfit::readRunFolder $garbled}] [errorOf {modelfit::readRunFolder $nan}]
} -result {{compression.dat line 3: 6 fields, header has 3}\
    {compression.dat line 101 column v(emf): "nan" is not a finite number}}

test input-4 {too few points, powers out of order} -body {
    lassign [sweep 5.7 -30.0 0.0] powers gains
    list [errorOf {modelfit::compressionFit [lrange $powers 0 3] [lrange $gains 0 3]}] \
        [errorOf {modelfit::compressionFit [lreverse $powers] $gains}] \
        [errorOf {modelfit::describingFit [lrange $powers 0 3] [lrange $gains 0 3]}]
} -result {{4 steps in the sweep, at least 5 needed} {sweep power: not rising at sample 1 (-10.0 then -11.0)}\
    {4 points to fit, at least 5 needed}}

test input-5 {a sweep of one repeated power is singular} -body {
    errorOf {modelfit::leastSquares {{1.0 2.0} {1.0 2.0} {1.0 2.0}} {1.0 2.0 3.0}}
} -result {singular least-squares system}

# CUBIC CLOSED FORMS
# a1 = 5 and a3 = -150: A_IIP3^2 = 4/90 V^2 is 2.222e-4 W in 100 ohm, -6.532 dBm, and the 1 dB
# point is 9.636 dB below it.
test cubic-1 {IIP3 and 1 dB point of a known cubic} -body {
    list [modelfit::cubicIip3 5.0 -150.0] [modelfit::cubicP1db 5.0 -150.0]
} -match near -result [near {-6.532 -16.168} 0.001]

test cubic-2 {the 1 dB point is 1 dB of compression} -body {
    set amplitude [modelfit::amplitude [modelfit::cubicP1db 5.0 -150.0]]
    expr {20.0 * log10([modelfit::describingGain 5.0 -30.0 0.0 $amplitude] / 5.0)}
} -match near -result [near -1.0 1e-9]

test cubic-3 {a swapped sign has the same IIP3 and no 1 dB point} -body {
    list [modelfit::cubicIip3 5.0 150.0] [errorOf {modelfit::cubicP1db 5.0 150.0}] \
        [errorOf {modelfit::cubicIip3 5.0 0.0}]
} -match near -result [near {-6.532 {no 1 dB compression: a3 is 150.0, not negative}\
    {IIP3 needs non-zero a1 and a3, got 5.0 and 0.0}} 0.001]

test cubic-4 {power and amplitude in 100 ohm} -body {
    list [modelfit::amplitude 0.0] [modelfit::power 1.0 here] [errorOf {modelfit::power 0.0 here}]
} -match near -result [near [list [expr {sqrt(0.2)}] [dbm 5e-3] {here: cannot take the power of amplitude 0.0}] 1e-9]

# TWO-TONE IIP3
# Tones of 1 V at the output and IM3 of 1 mV: 30 dB down, so IIP3 is Pin + 30 dB.
test twotone-1 {synthetic two-tone spectrum} -body {
    set rate 1e12
    set record [tones 20000 $rate {24.1e9 1.0 0.3 24.15e9 1.0 1.1 24.05e9 1e-3 -0.7 24.2e9 1e-3 2.0}]
    set levels {}
    foreach frequency {24.1e9 24.15e9 24.05e9 24.2e9} {
        lappend levels [modelfit::power [rfpost::magnitude [modelfit::dft $record $rate $frequency]] x]
    }
    modelfit::twoToneIip3 -30.0 {*}$levels
} -match near -result [near 0.0 1e-6]

test twotone-2 {the stronger IM3 side sets the figure, in both orders} -body {
    list [modelfit::twoToneIip3 -30.0 10.0 10.0 -50.0 -46.0] [modelfit::twoToneIip3 -30.0 10.0 10.0 -46.0 -50.0] \
        [modelfit::twoToneIip3 -30.0 8.0 10.0 -50.0 -50.0] [modelfit::twoToneIip3 -30.0 10.0 8.0 -50.0 -50.0]
} -result {-2.0 -2.0 -1.0 -1.0}

test twotone-3 {missing tone power} -body {
    errorOf {modelfit::twoToneIip3 -30.0 10.0 10.0 -50.0 nan}
} -result {two-tone powers must be finite numbers, got "nan"}

test twotone-4 {a record without whole cycles of the tone} -body {
    errorOf {modelfit::dft [lrepeat 1000 0.0] 1e12 24.125e9}
} -result {1000 samples at 1e+12 Hz hold 24.125000 cycles of 2.4125e+10 Hz, not a whole number}

# Cubic law with IIP3 at -5 dBm and 15 dB of gain, 0.6 dB compressed at -25 dBm
test twotone-5 {sweep slopes and extrapolated IIP3} -body {
    set steps {}
    foreach pin {-45 -40 -35 -30 -25 -20} {
        set squash [expr {$pin >= -25 ? 0.6 * ($pin + 26) : 0.0}]
        lappend steps [dict create pin $pin fund [expr {$pin + 15.0 - $squash}] \
            im3 [expr {3.0 * $pin + 15.0 + 10.0}]]
    }
    set fit [modelfit::sweepIip3 $steps]
    dict with fit {}
    list $iip3_dbm $fund_slope $im3_slope $last_dbm $points
} -match near -result [near {-5.0 1.0 3.0 -30 4} 1e-9]

test twotone-6 {sweep too short or out of order} -body {
    set a [dict create pin -40 fund -25 im3 -95]
    set b [dict create pin -35 fund -20 im3 -80]
    list [errorOf {modelfit::sweepIip3 [list $a $b]}] [errorOf {modelfit::sweepIip3 [list $b $a $b]}]
} -result {{2 two-tone steps, at least 3 needed} {two-tone power not rising at -40 dBm}}

# TWO-TONE POST
# A cubic with a1 = 5, a3 = -150 (IIP3 -6.532 dBm) on a grid like the solver's: 1 ps steps,
# one in five of them shortened to 0.85 to 1 ps.
proc twoToneRecord {folder count} {
    set channel [open [file join $folder twotone.dat] w]
    puts $channel " time v(emf) v(out)"
    expr {srand(7)}
    set stop [expr {30e-9 + $count * 30e-9}]
    set t 0.0
    while {1} {
        set x 0.0
        if {$t >= 30e-9} {
            set k [expr {min(int(floor(($t - 30e-9) / 30e-9)), $count - 1)}]
            set amplitude [modelfit::amplitude [expr {-35.0 + 5.0 * $k}]]
            set x [expr {$amplitude * (sin(2.0 * $::pi * 24.1e9 * ($t - 30e-9)) + sin(2.0 * $::pi * 24.15e9 * ($t - 30e-9)))}]
        }
        set y [expr {5.0 * $x - 150.0 * $x * $x * $x}]
        puts $channel [format "% .15e % .15e % .15e" $t [expr {2.0 * $x}] $y]
        if {$t >= $stop} {
            break
        }
        set step [expr {rand() < 0.2 ? 1e-12 * (0.85 + 0.15 * rand()) : 1e-12}]
        set t [expr {min($t + $step, $stop)}]
    }
    close $channel
    writeText [file join $folder twotone.txt] "f_low 24.1e9\nf_high 24.15e9\nt0 30e-9\nstep 30e-9\nwindow 20e-9\np_first -35\np_step 5\ncount $count\n"
}

# Pin + (P_fund - P_im3) / 2 of the cubic itself, with the fundamental's own compression
proc cubicTwoTone {pin} {
    set u [expr {0.2 * pow(10.0, $pin / 10.0)}]
    expr {$pin + 10.0 * log10((1.0 - 2.25 * 30.0 * $u) / (0.75 * 30.0 * $u))}
}

test post-1 {two-tone post on a known cubic} -body {
    set run [folder twotone_cubic]
    twoToneRecord $run 3
    lassign [runScript [file join $root benches twotone.tcl] [list $run]] status out err
    set found [figures $out]
    list $status [dict get $found iip3_at_m35_dbm] [dict get $found iip3_at_m25_dbm] \
        [dict get $found iip3_dbm] [dict get $found im3_slope]
} -match near -result [near [list 0 [cubicTwoTone -35] [cubicTwoTone -25] \
    [expr {([cubicTwoTone -35] + [cubicTwoTone -30] + [cubicTwoTone -25]) / 3.0}] 3.0] 0.03]

test post-2 {two-tone post without its record} -body {
    set run [folder twotone_missing]
    writeText [file join $run twotone.txt] "f_low 24.1e9\nf_high 24.15e9\nt0 30e-9\nstep 30e-9\nwindow 20e-9\np_first -35\np_step 5\ncount 3\n"
    lassign [runScript [file join $root benches twotone.tcl] [list $run]] status out err
    list $status $out $err
} -match glob -result {1 {} {twotone: twotone.dat: file not found in *}}

# MODEL BENCH DECKS
test deck-1 {a deck keeps its title and takes the corner's files in place of the amplifier} -body {
    set run [folder deck]
    set deck [modelbench::deck [file join $root benches noise.spice] /corner/header.spice /corner/cells.spice $run]
    set lines [split [readText $deck] \n]
    set source [split [readText [file join $root benches noise.spice]] \n]
    list [expr {[lindex $lines 0] eq [lindex $source 0]}] [lrange $lines 1 8] \
        [expr {[lrange $lines 9 end] eq [lrange $source 2 end]}]
} -result [list 1 [list ".include /corner/header.spice" ".include /corner/cells.spice" \
    ".include [file join $root spice remneut.spice]" ".include [file join $root benches supplies.spice]" \
    "" ".param lowgain=0" "Vlowgain lowgain 0 dc {lowgain*vdd}" \
    "Xdut rfinp rfinn rfoutp rfoutn iref lowgain vdd 0 remneut"] 1]

test deck-3 {a low-gain deck sets the state parameter} -body {
    set run [folder deck_low]
    set deck [modelbench::deck [file join $root benches noise.spice] /corner/header.spice /corner/cells.spice $run 1]
    lsearch -all -inline -glob [split [readText $deck] \n] ".param lowgain=*"
} -result {{.param lowgain=1}}

test deck-4 {the fit's power steps replace the compression deck's own, and a missing or doubled one fails} -body {
    set run [folder deck_steps]
    set deck [modelbench::deck [file join $root benches compression.spice] h n $run 0 $modelbench::fitSteps]
    set steps [lsearch -all -inline -regexp [split [readText $deck] \n] {^\.param (p_step|count|step)=}]
    set none [file join $run none.spice]
    set twice [file join $run twice.spice]
    writeText $none "title\n.include amplifier.spice\n.param step=5n\n.end\n"
    writeText $twice "title\n.include amplifier.spice\n.param count=21\n.param count=11\n.end\n"
    list $steps [errorOf {modelbench::deck $none h n $run 0 {count 11}}] \
        [errorOf {modelbench::deck $twice h n $run 0 {count 11}}]
} -result {{{.param step=5n} {.param count=11} {.param p_step=2}} {none.spice: expected one ".param count=" line, found 0}\
    {twice.spice: expected one ".param count=" line, found 2}}

test state-1 {the bench's argument sets the state, and SIGNOFF_LOWGAIN may agree with it} -body {
    set results [list [modelbench::state high] [modelbench::state low]]
    foreach {argument value} {high {} low {} high 0 low 1 low 1.0 high 0.0} {
        set env(SIGNOFF_LOWGAIN) $value
        lappend results [modelbench::state $argument]
    }
    unset env(SIGNOFF_LOWGAIN)
    set results
} -result {0 1 0 1 0 1 1 0}

test state-2 {a missing or garbled argument fails} -body {
    lmap arguments {{} medium HIGH 1 {high low}} {errorOf {modelbench::state $arguments}}
} -result {{usage: tclsh model/bench.tcl high|low, got ""} {usage: tclsh model/bench.tcl high|low, got "medium"}\
    {usage: tclsh model/bench.tcl high|low, got "HIGH"} {usage: tclsh model/bench.tcl high|low, got "1"}\
    {usage: tclsh model/bench.tcl high|low, got "high low"}}

test state-3 {SIGNOFF_LOWGAIN garbled or against the argument fails} -body {
    set results {}
    foreach {argument value} {high 2 low high high -1 high 1 low 0 low 0.0} {
        set env(SIGNOFF_LOWGAIN) $value
        lappend results [errorOf {modelbench::state $argument}]
    }
    unset env(SIGNOFF_LOWGAIN)
    set results
} -result {{SIGNOFF_LOWGAIN is "2", not 0 or 1} {SIGNOFF_LOWGAIN is "high", not 0 or 1}\
    {SIGNOFF_LOWGAIN is "-1", not 0 or 1} {SIGNOFF_LOWGAIN is 1, but the bench runs the high-gain state}\
    {SIGNOFF_LOWGAIN is 0, but the bench runs the low-gain state}\
    {SIGNOFF_LOWGAIN is 0.0, but the bench runs the low-gain state}}

test deck-2 {a bench without the amplifier include, or with two} -body {
    set run [folder deck_bad]
    set none [file join $run none.spice]
    set twice [file join $run twice.spice]
    writeText $none "title\n.include other.spice\n.end\n"
    writeText $twice "title\n.include amplifier.spice\n.include amplifier.spice\n.end\n"
    list [errorOf {modelbench::deck $none h n $run}] [errorOf {modelbench::deck $twice h n $run}]
} -result {{none.spice: expected one ".include amplifier.spice" line, found 0}\
    {twice.spice: expected one ".include amplifier.spice" line, found 2}}

test bench-1 {the bench outside signoff fails} -body {
    lassign [runScript [file join $root model bench.tcl] {low}] status out err
    list $status $out $err
} -result {1 {} {model: SIGNOFF_HEADER is not set: run this bench through signoff}}

test bench-3 {the bench without its state, or with a garbled one, fails before any deck} -body {
    set results {}
    foreach arguments {{} {middle} {low high}} {
        lassign [runScript [file join $root model bench.tcl] $arguments] status out err
        lappend results $status $out $err
    }
    set results
} -result {1 {} {model: usage: tclsh model/bench.tcl high|low, got ""}\
    1 {} {model: usage: tclsh model/bench.tcl high|low, got "middle"}\
    1 {} {model: usage: tclsh model/bench.tcl high|low, got "low high"}}

test bench-2 {a failed simulation stops the bench} -body {
    set run [folder bench_fail]
    writeText [file join $run header.spice] "* nokit\n.lib [file join $run nokit models.lib] tt\n.param vdd=1.2\n"
    writeText [file join $run cells.spice] "* empty\n"
    set env(SIGNOFF_DIR) $run
    set env(SIGNOFF_HEADER) [file join $run header.spice]
    set env(SIGNOFF_NETLIST) [file join $run cells.spice]
    set env(SPICE_USERINIT_DIR) $run
    try {
        lassign [runScript [file join $root model bench.tcl] {high}] status out err
        list $status [string trim $out] $err
    } finally {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SPICE_USERINIT_DIR} {
            unset env($name)
        }
    }
} -match glob -result {1 {# corner unnamed
# gain state high} {model: ngspice sparam deck*}}

# MODEL IN ICARUS
set defaults [dict create GAIN_DB 15.16 NF_DB 3.0 K3 -30.0 K5 300.0 SEED 1 NOISE_ON 1]

test icarus-1 {a -40 dBm tone gives the set gain, noise on} -body {
    modeltb::toneGain [folder icarus_tone] $defaults 24.125e9 -40.0
} -match near -result [near 15.16 0.05]

test icarus-2 {zero input with noise gives back the noise figure} -body {
    set run [folder icarus_noise]
    foreach nf {2.0 5.0} {
        set parameters [dict replace $defaults NF_DB $nf SEED 17]
        lassign [modeltb::run $run [dict merge $parameters {TONE1_HZ 24.125e9 TONE2_HZ 0.0 AMPLITUDE 0.0 SKIP 0 SAMPLES 20000}]] vin vout
        set sum 0.0
        foreach v $vout {
            set sum [expr {$sum + $v * $v}]
        }
        set variance [expr {$sum / [llength $vout]}]
        set gain [expr {pow(10.0, 15.16 / 10.0)}]
        set source [expr {1.380649e-23 * 290.0 * 100.0 * 1e12 / 2.0}]
        lappend measured [expr {10.0 * log10(1.0 + $variance / ($gain * $source))}]
    }
    return $measured
} -match near -result [near {2.0 5.0} 0.2]

test icarus-3 {past the peak the output holds the peak value} -body {
    set parameters [dict replace $defaults K5 0.0 NOISE_ON 0]
    lassign [modeltb::run [folder icarus_peak] [dict merge $parameters {TONE1_HZ 24.125e9 TONE2_HZ 0.0 AMPLITUDE 1.0 SKIP 0 SAMPLES 8000}]] vin vout
    set largest 0.0
    foreach v $vout {
        set largest [expr {max($largest, abs($v))}]
    }
    set peak [expr {sqrt(1.0 / 90.0)}]
    expr {$largest / (pow(10.0, 15.16 / 20.0) * ($peak - 30.0 * $peak ** 3))}
} -match near -result [near 1.0 1e-9]

test icarus-4 {two tones give the cubic's IIP3} -body {
    set parameters [dict replace $defaults K5 0.0 NOISE_ON 0]
    dict get [modeltb::twoTone [folder icarus_twotone] $parameters 24.1e9 24.15e9 -40.0] iip3_dbm
} -match near -result [near -6.532 0.01]

test icarus-5 {the first sample after the first clock is a number} -body {
    lassign [modeltb::run [folder icarus_first] [dict merge $defaults {TONE1_HZ 24.125e9 TONE2_HZ 0.0 AMPLITUDE 0.01 SKIP 0 SAMPLES 2}]] vin vout
    string is double -strict [lindex $vout 0]
} -result 1

# LOW-GAIN STATE
set lowSet [dict create GAIN_DB_LOW 2.16 NF_DB_LOW 17.0 K3_LOW -3.0 K5_LOW 3.0]

# The low state's tone is 10 dB louder, because its noise figure of 17 dB would put a 0.03 dB
# sigma on the gain at -40 dBm.
test lowgain-1 {a tone gives the low state's gain, and the high state ignores the low set} -body {
    set low [modeltb::toneGain [folder lowgain_tone] [dict merge $defaults $lowSet {LOWGAIN 1}] 24.125e9 -30.0]
    set high [modeltb::toneGain [folder lowgain_high] [dict merge $defaults $lowSet {LOWGAIN 0}] 24.125e9 -40.0]
    list $low $high
} -match near -result [near {2.16 15.16} 0.05]

test lowgain-2 {zero input in the low state gives back its own noise figure} -body {
    set parameters [dict merge $defaults $lowSet {LOWGAIN 1 SEED 17}]
    lassign [modeltb::run [folder lowgain_noise] [dict merge $parameters {TONE1_HZ 24.125e9 TONE2_HZ 0.0 AMPLITUDE 0.0 SKIP 0 SAMPLES 20000}]] vin vout
    set sum 0.0
    foreach v $vout {
        set sum [expr {$sum + $v * $v}]
    }
    set variance [expr {$sum / [llength $vout]}]
    set gain [expr {pow(10.0, 2.16 / 10.0)}]
    set source [expr {1.380649e-23 * 290.0 * 100.0 * 1e12 / 2.0}]
    expr {10.0 * log10(1.0 + $variance / ($gain * $source))}
} -match near -result [near 17.0 0.2]

# Gain of each half of a 16000-sample record (386 cycles of the tone) with the state toggled
# at its middle, noise off
proc halfGains {name parameters} {
    set record [dict merge $parameters [dict create NOISE_ON 0 TONE1_HZ 24.125e9 TONE2_HZ 0.0 \
        AMPLITUDE [modelfit::amplitude -40.0] SKIP 100 SAMPLES 16000 SWITCH_AT 8000]]
    lassign [modeltb::run [folder $name] $record] vin vout
    set gains {}
    foreach first {0 8000} {
        set last [expr {$first + 7999}]
        set in [rfpost::magnitude [modelfit::dft [lrange $vin $first $last] 1e12 24.125e9]]
        set out [rfpost::magnitude [modelfit::dft [lrange $vout $first $last] 1e12 24.125e9]]
        lappend gains [expr {20.0 * log10($out / $in)}]
    }
    return $gains
}

test lowgain-3 {the state switches within a record, in both directions} -body {
    concat [halfGains lowgain_down [dict merge $defaults $lowSet {LOWGAIN 0}]] \
        [halfGains lowgain_up [dict merge $defaults $lowSet {LOWGAIN 1}]]
} -match near -result [near {15.16 2.16 2.16 15.16} 0.05]

test lowgain-4 {the low state clamps at its own peak} -body {
    set parameters [dict merge $defaults $lowSet {LOWGAIN 1 K5_LOW 0.0 NOISE_ON 0}]
    lassign [modeltb::run [folder lowgain_peak] [dict merge $parameters {TONE1_HZ 24.125e9 TONE2_HZ 0.0 AMPLITUDE 1.0 SKIP 0 SAMPLES 8000}]] vin vout
    set largest 0.0
    foreach v $vout {
        set largest [expr {max($largest, abs($v))}]
    }
    set peak [expr {sqrt(1.0 / 9.0)}]
    expr {$largest / (pow(10.0, 2.16 / 20.0) * ($peak - 3.0 * $peak ** 3))}
} -match near -result [near 1.0 1e-9]

# IIP3 RECORD INPUT
# The parameter files are those that a run of each half leaves, with values from a typical run.
proc parameterFolder {name case} {
    set path [folder $name]
    file copy [file join $::casesDir $case] [file join $path model_parameters.txt]
    return $path
}

test record-1 {each state's parameters are read under its own names} -body {
    list [iip3::parameters [parameterFolder record_high model_parameters_high.txt] high] \
        [iip3::parameters [parameterFolder record_low model_parameters_low.txt] low]
} -result {{{SEED 1.0 LOWGAIN 0 GAIN_DB 14.53 NF_DB 3.19 K3 -26.3 K5 310.0}\
    {GAIN_DB 14.53 NF_DB 3.19 K3 -26.3 K5 310.0}}\
    {{SEED 1.0 LOWGAIN 1.0 GAIN_DB_LOW 2.688 NF_DB_LOW 11.867 K3_LOW -1.7846 K5_LOW 1.4331}\
    {GAIN_DB 2.688 NF_DB 11.867 K3 -1.7846 K5 1.4331}}}

test record-2 {a run of the other state, a missing key or a missing file fails} -body {
    set high [parameterFolder record_swap_high model_parameters_high.txt]
    set low [parameterFolder record_swap_low model_parameters_low.txt]
    set short [parameterFolder record_short model_parameters_short.txt]
    list [errorOf {iip3::parameters $high low}] [errorOf {iip3::parameters $low high}] \
        [errorOf {iip3::parameters $short low}] [errorOf {iip3::parameters [folder record_empty] high}]
} -match glob -result {{model_parameters.txt in * holds LOWGAIN 0, not a low-gain run}\
    {model_parameters.txt in * holds LOWGAIN 1.0, not a high-gain run}\
    {model_parameters.txt: missing key K5_LOW} {model_parameters.txt: file not found in *}}

# Cubics with a3 / a1 of -30 and -3 per V^2 have IIP3 of -6.532 and +3.468 dBm (cubic-1). The
# sweep's mean lies up to 0.04 dB lower, because the fundamental compresses over its range.
test record-3 {the record sweeps each state from its own set} -body {
    set runs [folder record_runs]
    foreach bench {model model_low} state {high low} gain {15.2 2.2} {
        foreach corner {typical slow_cold} {
            set run [file join $runs spec $bench $corner]
            file mkdir $run
            file copy [file join $casesDir model_parameters_cubic_$state.txt] [file join $run model_parameters.txt]
            writeText [file join $run command.log] "gain_db = $gain\ntransistor_gain_db = $gain\niip3_dbm = 0.0\n"
        }
    }
    set high [folder record_twotone_high]
    set low [folder record_twotone_low]
    file copy [file join $casesDir twotone_post.log] [file join $high post.log]
    writeText [file join $low post.log] "iip3_dbm = 6.4\n"
    lassign [runScript [file join $root model iip3.tcl] [list $runs $high $low typical slow_cold]] status out err
    set found [figures [join [lsearch -all -inline -regexp [split $out \n] {^iip3_}] \n]]
    list $status [dict get $found iip3_high_typical_dbm] [dict get $found iip3_high_slow_cold_dbm] \
        [dict get $found iip3_low_typical_dbm] [dict get $found iip3_low_slow_cold_dbm] \
        [dict get $found iip3_transistors_high_typical_dbm] [dict get $found iip3_transistors_low_typical_dbm]
} -match near -result [near {0 -6.532 -6.532 3.468 3.468 -5.88 6.4} 0.05]

test record-4 {a twotone post log and its IIP3, missing or doubled} -body {
    set run [folder record_twotone]
    file copy [file join $casesDir twotone_post.log] [file join $run post.log]
    set doubled [folder record_doubled]
    writeText [file join $doubled post.log] "iip3_dbm = -5.0\niip3_dbm = -6.0\n"
    set garbled [folder record_garbled]
    writeText [file join $garbled post.log] "iip3_dbm = -5.0e\n"
    list [lindex [iip3::twotoneLog $run] 1] [errorOf {iip3::twotoneLog [folder record_no_log]}] \
        [errorOf {iip3::twotoneLog $doubled}] [errorOf {iip3::twotoneLog $garbled}]
} -match glob -result {-5.88 {post.log: file not found in *} {post.log in * holds 2 iip3_dbm lines, not one}\
    {post.log iip3_dbm: cannot read "-5.0e" as a number}}

test record-5 {the record without its folders fails} -body {
    lassign [runScript [file join $root model iip3.tcl] [list $scratch a b]] status out err
    lassign [runScript [file join $root model iip3.tcl] [list [file join $scratch none] a b typical]] status2 out2 err2
    list $status $err $status2 $err2
} -match glob -result {1 {iip3: usage: tclsh model/iip3.tcl MODEL_RUNS TWOTONE_HIGH TWOTONE_LOW CORNER...}\
    1 {iip3: no model run for typical in *}}

# CLEANUP
file delete -force $scratch
dict for {name value} $savedEnvironment {
    set env($name) $value
}
cleanupTests
