#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] benches post_tone.tcl]

namespace eval modelfit {
    variable portOhms 100.0
    variable fitDepth 1.5       ;# dB of compression that the fit range reaches
    variable leastPoints 5
    variable linearBand 0.5     ;# dB of gain change allowed in the two-tone slope range
}

# POWER AND AMPLITUDE
# Amplitudes are peak voltages across the 100 ohm differential port: the incident wave (emf / 2)
# at the input and the load voltage at the output.

proc modelfit::amplitude {dbm} {
    variable portOhms
    expr {sqrt(2.0 * $portOhms * 1e-3 * pow(10.0, $dbm / 10.0))}
}

proc modelfit::power {amplitude where} {
    variable portOhms
    if {![rfpost::finite $amplitude] || $amplitude <= 0.0} {
        rfpost::fail "$where: cannot take the power of amplitude $amplitude"
    }
    expr {10.0 * log10($amplitude * $amplitude / (2.0 * $portOhms) / 1e-3)}
}

# SWEEP INPUT

proc modelfit::checkSweep {powers gains} {
    variable leastPoints
    if {[llength $powers] != [llength $gains]} {
        rfpost::fail "[llength $powers] powers against [llength $gains] gains"
    }
    if {[llength $powers] < $leastPoints} {
        rfpost::fail "[llength $powers] steps in the sweep, at least $leastPoints needed"
    }
    foreach value [concat $powers $gains] {
        if {![string is double -strict $value] || ![rfpost::finite $value]} {
            rfpost::fail "sweep holds \"$value\", not a finite number"
        }
    }
    rfpost::checkRising $powers "sweep power" 1
}

# compression.txt and compression.dat of a compression or model bench run
proc modelfit::readRunFolder {folder} {
    set params [rfpost::readParams [file join $folder compression.txt]]
    set f0 [rfpost::positiveParam $params f0]
    set windows [rfpost::stepWindows [rfpost::param $params t0] [rfpost::positiveParam $params step] \
        [rfpost::param $params settle] [rfpost::param $params count]]
    set pFirst [rfpost::param $params p_first]
    set pStep [rfpost::positiveParam $params p_step]

    set table [rfpost::readTable [file join $folder compression.dat]]
    set time [rfpost::column $table time]
    rfpost::checkRising $time "compression.dat time" 0
    set steps [rfpost::stepTable $time [rfpost::column $table v(emf)] [rfpost::column $table v(out)] \
        [rfpost::column $table v(coll)] $f0 $windows $pFirst $pStep]

    set powers {}
    set gains {}
    foreach row $steps {
        lappend powers [dict get $row power]
        lappend gains [dict get $row gain]
    }
    checkSweep $powers $gains
    list $powers $gains
}

# LEAST SQUARES

# Solves the square system by Gaussian elimination with partial pivoting.
proc modelfit::solve {matrix vector} {
    set size [llength $vector]
    for {set i 0} {$i < $size} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    set scale 0.0
    foreach row $matrix {
        foreach value [lrange $row 0 end-1] {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $scale} {
            rfpost::fail "singular least-squares system"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            set updated {}
            foreach a [lindex $matrix $row] b [lindex $matrix $column] {
                lappend updated [expr {$a - $factor * $b}]
            }
            lset matrix $row $updated
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Least squares of y on the given basis rows, through the normal equations
proc modelfit::leastSquares {basis ys} {
    set size [llength [lindex $basis 0]]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach row $basis y $ys {
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $y}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    solve $matrix $vector
}

# DESCRIBING FUNCTION
# y = a1 x + a3 x^3 + a5 x^5 gives A_out / A = a1 + (3/4) a3 A^2 + (5/8) a5 A^4 for a tone of
# amplitude A.

proc modelfit::describingGain {a1 k3 k5 amplitude} {
    set squared [expr {$amplitude * $amplitude}]
    expr {$a1 * (1.0 + 0.75 * $k3 * $squared + 0.625 * $k5 * $squared * $squared)}
}

proc modelfit::residual {a1 k3 k5 amplitudes gains} {
    set sum 0.0
    set worst 0.0
    foreach amplitude $amplitudes gain $gains {
        set fitted [describingGain $a1 $k3 $k5 $amplitude]
        if {$fitted <= 0.0} {
            rfpost::fail [format "fit gives no gain at %.4g V" $amplitude]
        }
        set error [expr {20.0 * log10($fitted) - $gain}]
        set sum [expr {$sum + $error * $error}]
        set worst [expr {max($worst, abs($error))}]
    }
    dict create rms_db [expr {sqrt($sum / [llength $gains])}] max_db $worst
}

proc modelfit::fitInput {powers gains} {
    variable leastPoints
    if {[llength $powers] < $leastPoints} {
        rfpost::fail "[llength $powers] points to fit, at least $leastPoints needed"
    }
    set amplitudes [lmap power $powers {amplitude $power}]
    set ratios [lmap gain $gains {expr {pow(10.0, $gain / 20.0)}}]
    set largest [expr {[lindex [lsort -real $amplitudes] end] ** 2}]
    list $amplitudes $ratios $largest
}

proc modelfit::describingFit {powers gains} {
    lassign [fitInput $powers $gains] amplitudes ratios largest

    # A^2 is scaled to its largest value to keep the normal equations well conditioned.
    set basis {}
    foreach amplitude $amplitudes {
        set u [expr {$amplitude * $amplitude / $largest}]
        lappend basis [list 1.0 $u [expr {$u * $u}]]
    }
    lassign [leastSquares $basis $ratios] b0 b1 b2
    if {$b0 <= 0.0} {
        rfpost::fail "fitted linear gain $b0 is not positive"
    }
    set a1 $b0
    set k3 [expr {4.0 / 3.0 * $b1 / $largest / $a1}]
    set k5 [expr {8.0 / 5.0 * $b2 / ($largest * $largest) / $a1}]
    dict merge [dict create a1 $a1 k3 $k3 k5 $k5 points [llength $gains] bounded 0] \
        [residual $a1 $k3 $k5 $amplitudes $gains]
}

# Fit with k5 = 9 k3^2 / 20, where the slope of the polynomial just reaches zero at
# x^2 = -2 / (3 k3). For each k3 the best a1 is linear; k3 is scanned, then refined by golden
# section. k5 sits a millionth inside the bound, so rounding never loses the peak. A sweep that
# never compresses puts the best k3 at the small end of the scan, and gives no bounded fit.
proc modelfit::boundedFit {powers gains} {
    lassign [fitInput $powers $gains] amplitudes ratios largest
    set us [lmap amplitude $amplitudes {expr {$amplitude * $amplitude / $largest}}]
    set cost {{c} {
        upvar 1 us us ratios ratios
        set ff 0.0
        set fr 0.0
        set shapes {}
        foreach u $us r $ratios {
            set f [expr {1.0 + 0.75 * $c * $u + 0.28125 * $c * $c * $u * $u}]
            lappend shapes $f
            set ff [expr {$ff + $f * $f}]
            set fr [expr {$fr + $f * $r}]
        }
        set a1 [expr {$fr / $ff}]
        set sum 0.0
        foreach f $shapes r $ratios {
            set sum [expr {$sum + ($a1 * $f - $r) ** 2}]
        }
        list $sum $a1
    }}

    # c = k3 A_max^2, from -1e-3 to -100
    set grid {}
    for {set i 0} {$i <= 250} {incr i} {
        lappend grid [expr {-pow(10.0, -3.0 + 5.0 * $i / 250.0)}]
    }
    set best 0
    set bestCost {}
    for {set i 0} {$i <= 250} {incr i} {
        set value [lindex [apply $cost [lindex $grid $i]] 0]
        if {$bestCost eq "" || $value < $bestCost} {
            set best $i
            set bestCost $value
        }
    }
    if {$best == 0} {
        return {}
    }
    if {$best == 250} {
        rfpost::fail "no compressive fit with a peak: the best k3 lies at the end of the search"
    }
    set low [lindex $grid [expr {$best + 1}]]
    set high [lindex $grid [expr {$best - 1}]]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set i 0} {$i < 80} {incr i} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[lindex [apply $cost $left] 0] < [lindex [apply $cost $right] 0]} {
            set high $right
        } else {
            set low $left
        }
    }
    set c [expr {0.5 * ($low + $high)}]
    set a1 [lindex [apply $cost $c] 1]
    set k3 [expr {$c / $largest}]
    set k5 [expr {0.45 * $k3 * $k3 * (1.0 - 1e-6)}]
    dict merge [dict create a1 $a1 k3 $k3 k5 $k5 points [llength $gains] bounded 1] \
        [residual $a1 $k3 $k5 $amplitudes $gains]
}

# Input amplitude where the slope of x + k3 x^3 + k5 x^5 first reaches zero, 0 if it never does.
# The roots in x^2 of 1 + 3 k3 u + 5 k5 u^2 come from the stable form, so a small k5 keeps the
# cubic's root.
proc modelfit::peakInput {k3 k5} {
    set a [expr {5.0 * $k5}]
    set b [expr {3.0 * $k3}]
    set roots {}
    if {$a == 0.0} {
        if {$b < 0.0} {
            lappend roots [expr {-1.0 / $b}]
        }
    } else {
        set discriminant [expr {$b * $b - 4.0 * $a}]
        if {$discriminant >= 0.0} {
            set q [expr {-0.5 * ($b + ($b < 0.0 ? -1.0 : 1.0) * sqrt($discriminant))}]
            if {$q != 0.0} {
                lappend roots [expr {$q / $a}] [expr {1.0 / $q}]
            }
        }
    }
    set positive [lmap root $roots {expr {$root > 0.0 ? $root : [continue]}}]
    if {![llength $positive]} {
        return 0.0
    }
    expr {sqrt([lindex [lsort -real $positive] 0])}
}

# The fit runs from the first step to the first one compressed by fitDepth, so it holds P1dB with
# half a dB to spare, or over the whole sweep when the gain never falls that far. A free
# fifth-order fit can come out with no slope zero (fast_cold does), and the model's gain would
# then rise again past the sweep, so such a fit is redone on the bound. A sweep with no
# compression to bound (a starved pair expands) keeps the free fit, whose slope then never
# reaches zero, so the model has no peak and rises as the circuit did.
proc modelfit::compressionFit {powers gains} {
    variable fitDepth
    checkSweep $powers $gains
    set smallSignal [lindex $gains 0]

    set end {}
    for {set k 0} {$k < [llength $gains]} {incr k} {
        if {$end eq "" && $smallSignal - [lindex $gains $k] >= $fitDepth} {
            set end $k
        }
    }
    if {$end eq ""} {
        set end [expr {[llength $gains] - 1}]
    }

    set powers [lrange $powers 0 $end]
    set gains [lrange $gains 0 $end]
    set fit [describingFit $powers $gains]
    if {[peakInput [dict get $fit k3] [dict get $fit k5]] == 0.0} {
        set bounded [boundedFit $powers $gains]
        if {$bounded ne ""} {
            set fit $bounded
        }
    }
    set peak [peakInput [dict get $fit k3] [dict get $fit k5]]
    if {$peak == 0.0 && [dict get $fit bounded]} {
        rfpost::fail "the bounded fit has no peak"
    }
    dict merge $fit [dict create peak_v $peak first_dbm [lindex $powers 0] last_dbm [lindex $powers end]]
}

# CUBIC CLOSED FORMS
# Tone powers are per tone, available at the input, in dBm.

proc modelfit::cubicIip3 {a1 a3} {
    if {$a1 == 0.0 || $a3 == 0.0} {
        rfpost::fail "IIP3 needs non-zero a1 and a3, got $a1 and $a3"
    }
    power [expr {sqrt(4.0 / 3.0 * abs($a1 / $a3))}] "IIP3"
}

proc modelfit::cubicP1db {a1 a3} {
    if {$a1 <= 0.0} {
        rfpost::fail "1 dB point needs a positive a1, got $a1"
    }
    if {$a3 >= 0.0} {
        rfpost::fail "no 1 dB compression: a3 is $a3, not negative"
    }
    power [expr {sqrt(4.0 / 3.0 * ($a1 / -$a3) * (1.0 - pow(10.0, -0.05)))}] "1 dB point"
}

# Two equal tones f1 < f2 of Pin each; output powers of f1, f2, 2 f1 - f2 and 2 f2 - f1 in dBm.
# Each side gives Pin + (P_fund - P_im3) / 2, and the lower one is the figure.
proc modelfit::twoToneIip3 {pin fundLow fundHigh im3Low im3High} {
    foreach value [list $pin $fundLow $fundHigh $im3Low $im3High] {
        if {![string is double -strict $value] || ![rfpost::finite $value]} {
            rfpost::fail "two-tone powers must be finite numbers, got \"$value\""
        }
    }
    set low [expr {$pin + ($fundLow - $im3Low) / 2.0}]
    set high [expr {$pin + ($fundHigh - $im3High) / 2.0}]
    expr {min($low, $high)}
}

# TWO-TONE SWEEP
# Steps are dicts of pin, fund (dBm, the weaker fundamental) and im3 (dBm, the stronger IM3).
# The range is the steps whose gain stays within linearBand of the first step's, the slopes are
# free fits over it, and the IIP3 is the mean of Pin + (P_fund - P_im3) / 2 there, which is the
# crossing of lines of slope 1 and 3 fitted to the same points.
proc modelfit::sweepIip3 {steps} {
    variable linearBand
    if {[llength $steps] < 3} {
        rfpost::fail "[llength $steps] two-tone steps, at least 3 needed"
    }
    set smallSignal [expr {[dict get [lindex $steps 0] fund] - [dict get [lindex $steps 0] pin]}]
    set pins {}
    set funds {}
    set im3s {}
    set previous {}
    foreach step $steps {
        dict with step {}
        if {$previous ne "" && $pin <= $previous} {
            rfpost::fail "two-tone power not rising at $pin dBm"
        }
        set previous $pin
        if {abs($fund - $pin - $smallSignal) > $linearBand} {
            break
        }
        lappend pins $pin
        lappend funds $fund
        lappend im3s $im3
    }
    if {[llength $pins] < 3} {
        rfpost::fail "[llength $pins] two-tone steps within $linearBand dB of the small-signal gain, at least 3 needed"
    }
    set basis [lmap pin $pins {list 1.0 $pin}]
    lassign [leastSquares $basis $funds] fundOffset fundSlope
    lassign [leastSquares $basis $im3s] im3Offset im3Slope
    set sum 0.0
    foreach pin $pins fund $funds im3 $im3s {
        set sum [expr {$sum + $pin + ($fund - $im3) / 2.0}]
    }
    dict create iip3_dbm [expr {$sum / [llength $pins]}] fund_slope $fundSlope im3_slope $im3Slope \
        first_dbm [lindex $pins 0] last_dbm [lindex $pins end] points [llength $pins]
}

# DFT ON A UNIFORM GRID

# Complex amplitude of one tone over the whole record, which must hold whole cycles of it.
proc modelfit::dft {samples rate frequency} {
    set count [llength $samples]
    if {$count < 2} {
        rfpost::fail "$count samples, too few for a DFT"
    }
    set cycles [expr {$frequency * $count / $rate}]
    if {abs($cycles - round($cycles)) > 1e-6 || round($cycles) < 1} {
        rfpost::fail [format "%d samples at %.6g Hz hold %.6f cycles of %.6g Hz, not a whole number" \
            $count $rate $cycles $frequency]
    }
    set step [expr {2.0 * $rfpost::pi * $frequency / $rate}]
    set re 0.0
    set im 0.0
    set n 0
    foreach x $samples {
        set angle [expr {$step * $n}]
        set re [expr {$re + $x * cos($angle)}]
        set im [expr {$im - $x * sin($angle)}]
        incr n
    }
    list [expr {2.0 * $re / $count}] [expr {2.0 * $im / $count}]
}

# COMMAND LINE
# tclsh model/fit.tcl RUN_FOLDER, a folder of the compression or model bench

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    rfpost::run fit {
        if {[llength $argv] != 1} {
            rfpost::fail "usage: tclsh model/fit.tcl RUN_FOLDER"
        }
        lassign [modelfit::readRunFolder [lindex $argv 0]] powers gains
        set fit [modelfit::compressionFit $powers $gains]
        set a3 [expr {[dict get $fit a1] * [dict get $fit k3]}]
        rfpost::note [format "fit from %.2f to %.2f dBm, %d points" \
            [dict get $fit first_dbm] [dict get $fit last_dbm] [dict get $fit points]]
        rfpost::figure a1_db [expr {20.0 * log10([dict get $fit a1])}]
        rfpost::figure k3 [dict get $fit k3]
        rfpost::figure k5 [dict get $fit k5]
        rfpost::figure fit_rms_db [dict get $fit rms_db]
        rfpost::figure fit_max_db [dict get $fit max_db]
        rfpost::figure fit_bounded [dict get $fit bounded]
        rfpost::figure peak_in_v [dict get $fit peak_v]
        rfpost::figure cubic_iip3_dbm [modelfit::cubicIip3 [dict get $fit a1] $a3]
        if {$a3 < 0.0} {
            rfpost::figure cubic_p1db_dbm [modelfit::cubicP1db [dict get $fit a1] $a3]
        } else {
            rfpost::note "the cubic term expands, so there is no 1 dB point"
        }
    }
}
