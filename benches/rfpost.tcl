package require Tcl 8.6

namespace eval rfpost {
    variable numberPattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable largest 1.7976931348623157e308
    variable pi [expr {acos(-1.0)}]
    variable minimumStepsPerCycle 8
    variable figures {}
    variable smallestStep 1e-5      ;# volts, below it a step record is flat
    variable settledShare 0.01      ;# spread allowed in a settled window, share of the step
    variable touchstonePorts 4
}

# ERRORS AND NUMBERS

proc rfpost::fail {message} {
    throw {RFPOST FAIL} $message
}

proc rfpost::within {label body} {
    try {
        uplevel 1 $body
    } trap {RFPOST FAIL} message {
        fail "$label: $message"
    }
}

proc rfpost::finite {value} {
    variable largest
    expr {$value == $value && abs($value) <= $largest}
}

proc rfpost::number {text where} {
    variable numberPattern
    if {[regexp -nocase {^[-+]?(nan|inf)} $text]} {
        fail "$where: \"$text\" is not a finite number"
    }
    if {![regexp $numberPattern $text]} {
        fail "$where: cannot read \"$text\" as a number"
    }
    set value [scan $text %g]
    if {![finite $value]} {
        fail "$where: \"$text\" is not a finite number"
    }
    return $value
}

proc rfpost::db20 {value where} {
    if {![finite $value] || $value <= 0.0} {
        fail "$where: cannot take dB of $value"
    }
    expr {20.0 * log10($value)}
}

# DATA FILES

proc rfpost::readLines {path} {
    if {![file isfile $path]} {
        fail "[file tail $path]: file not found in [file dirname $path]"
    }
    if {[catch {open $path r} channel]} {
        fail "[file tail $path]: cannot open: $channel"
    }
    set text [read $channel]
    close $channel
    split $text \n
}

proc rfpost::readTable {path} {
    variable numberPattern
    set label [file tail $path]
    set lines [readLines $path]

    set names {}
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        if {[string trim $line] ne ""} {
            set names [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {![llength $names]} {
        fail "$label: empty file, no column names"
    }
    foreach name $names {
        if {[regexp $numberPattern $name]} {
            fail "$label: first line holds numbers, not column names (wr_vecnames not set?)"
        }
    }

    # Rows of plain decimals with two-digit exponents are kept as written, for speed on long
    # records. Any other row is read field by field, which catches NaN, overflow and octal-looking
    # integers that expr would misread.
    set width [llength $names]
    set token {[-+]?(?:(?:[0-9]+\.[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]{1,2})?|[0-9]+[eE][-+]?[0-9]{1,2}|0|[1-9][0-9]*)}
    set plain "^\\s*${token}(?:\\s+${token}){[expr {$width - 1}]}\\s*\$"
    set rows {}
    foreach line [lrange $lines $lineNumber end] {
        incr lineNumber
        if {[regexp $plain $line]} {
            lappend rows $line
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            fail "$label line $lineNumber: [llength $fields] fields, header has $width"
        }
        set row {}
        foreach field $fields name $names {
            lappend row [number $field "$label line $lineNumber column $name"]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        fail "$label: fewer than two rows of data"
    }

    dict create path $path names $names rows $rows
}

proc rfpost::column {table name} {
    set names [dict get $table names]
    set label [file tail [dict get $table path]]
    set index [lsearch -all -exact $names $name]
    if {![llength $index]} {
        set index [lsearch -all -exact -nocase $names $name]
    }
    if {![llength $index]} {
        fail "$label: no column $name (columns: $names)"
    }
    if {[llength $index] > 1} {
        fail "$label: column $name appears [llength $index] times"
    }
    set index [lindex $index 0]
    lmap row [dict get $table rows] {lindex $row $index}
}

proc rfpost::checkRising {values label strict} {
    set previous [lindex $values 0]
    set index 0
    foreach value [lrange $values 1 end] {
        incr index
        if {$value < $previous || ($strict && $value == $previous)} {
            fail "$label: not rising at sample $index ($previous then $value)"
        }
        set previous $value
    }
}

# PARAMETER FILES

proc rfpost::readParams {path} {
    set label [file tail $path]
    set values {}
    set lineNumber 0
    foreach line [readLines $path] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail "$label line $lineNumber: expected \"key value\", got \"[string trim $line]\""
        }
        lassign $fields key value
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $key]} {
            fail "$label line $lineNumber: expected \"key value\", got \"[string trim $line]\""
        }
        if {[dict exists $values $key]} {
            fail "$label line $lineNumber: key $key given twice"
        }
        dict set values $key $value
    }
    dict create path $path values $values
}

proc rfpost::param {params key} {
    set label [file tail [dict get $params path]]
    if {![dict exists $params values $key]} {
        fail "$label: missing key $key"
    }
    number [dict get $params values $key] "$label key $key"
}

proc rfpost::positiveParam {params key} {
    set value [param $params $key]
    if {$value <= 0.0} {
        fail "[file tail [dict get $params path]]: $key must be positive, got $value"
    }
    return $value
}

# INTERPOLATION

proc rfpost::bracket {xs x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc rfpost::interpolate {xs ys x} {
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < $first || $x > $last} {
        fail "cannot interpolate at $x outside \[$first, $last\]"
    }
    set i [bracket $xs $x]
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys $i+1]
    if {$x1 == $x0} {
        return $y1
    }
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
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

# COMPLEX COLUMNS

# wrdata writes a complex vector as two columns under one name, the real part first.
proc rfpost::complexColumn {table name} {
    set label [file tail [dict get $table path]]
    set index [lsearch -all -exact [dict get $table names] $name]
    if {[llength $index] != 2 || [lindex $index 1] != [lindex $index 0] + 1} {
        fail "$label: expected $name as two adjacent columns (real, imaginary), found [llength $index]"
    }
    set re [lindex $index 0]
    set im [lindex $index 1]
    lmap row [dict get $table rows] {list [lindex $row $re] [lindex $row $im]}
}

# TOUCHSTONE

# Four ports only: from three ports up, version 1.1 writes one matrix row per line, and up to
# four pairs fit on a line, so a frequency takes exactly four lines.
proc rfpost::touchstoneText {frequencies matrices z0 comments} {
    variable touchstonePorts
    set ports $touchstonePorts
    if {[llength $frequencies] != [llength $matrices]} {
        fail "[llength $frequencies] frequencies but [llength $matrices] matrices"
    }
    if {[llength $frequencies] < 2} {
        fail "fewer than two frequency points"
    }
    checkRising $frequencies "frequency" 1

    set text ""
    foreach comment $comments {
        append text "! $comment\n"
    }
    append text "# GHz S RI R [format %g $z0]\n"
    set width 14
    foreach f $frequencies matrix $matrices {
        if {[llength $matrix] != $ports * $ports} {
            fail [format "%d S-parameters at %.6g Hz, expected %d" [llength $matrix] $f [expr {$ports * $ports}]]
        }
        set lead [format "%-*.9f" $width [expr {$f / 1e9}]]
        for {set row 0} {$row < $ports} {incr row} {
            append text $lead
            for {set column 0} {$column < $ports} {incr column} {
                set pair [lindex $matrix [expr {$row * $ports + $column}]]
                lassign $pair re im
                if {[llength $pair] != 2 || ![finite $re] || ![finite $im]} {
                    fail [format "S%d%d at %.6g Hz is not a pair of finite numbers: %s" \
                        [expr {$row + 1}] [expr {$column + 1}] $f $pair]
                }
                append text [format " % .9e % .9e" $re $im]
            }
            append text \n
            set lead [string repeat " " $width]
        }
    }
    return $text
}

proc rfpost::touchstoneUnit {token} {
    switch -- [string toupper $token] {
        HZ {return 1.0}
        KHZ {return 1e3}
        MHZ {return 1e6}
        GHZ {return 1e9}
    }
    return ""
}

proc rfpost::readTouchstone {path} {
    variable touchstonePorts
    set ports $touchstonePorts
    set label [file tail $path]
    set option ""
    set scale 1e9
    set z0 50.0
    set frequencies {}
    set matrices {}
    set lineNumber 0
    set pending {}
    foreach line [readLines $path] {
        incr lineNumber
        set line [string trim [regsub {!.*$} $line ""]]
        if {$line eq ""} {
            continue
        }

        # OPTION LINE
        if {[string index $line 0] eq "#"} {
            if {$option ne ""} {
                fail "$label line $lineNumber: second option line"
            }
            if {[llength $matrices] || [llength $pending]} {
                fail "$label line $lineNumber: option line after the data"
            }
            set option [string range $line 1 end]
            set tokens [regexp -all -inline {\S+} $option]
            set kind S
            set form MA
            for {set i 0} {$i < [llength $tokens]} {incr i} {
                set token [string toupper [lindex $tokens $i]]
                if {[touchstoneUnit $token] ne ""} {
                    set scale [touchstoneUnit $token]
                } elseif {$token in {S Y Z H G}} {
                    set kind $token
                } elseif {$token in {RI MA DB}} {
                    set form $token
                } elseif {$token eq "R" && $i + 1 < [llength $tokens]} {
                    incr i
                    set z0 [number [lindex $tokens $i] "$label line $lineNumber reference"]
                } else {
                    fail "$label line $lineNumber: cannot read option \"[lindex $tokens $i]\""
                }
            }
            if {$kind ne "S" || $form ne "RI"} {
                fail "$label line $lineNumber: $kind parameters in $form form, only S in RI is read"
            }
            if {$z0 <= 0.0} {
                fail "$label line $lineNumber: reference must be positive, got $z0"
            }
            continue
        }
        if {$option eq ""} {
            fail "$label line $lineNumber: data before the option line"
        }

        # DATA LINES
        set fields [regexp -all -inline {\S+} $line]
        set expected [expr {[llength $pending] ? 2 * $ports : 2 * $ports + 1}]
        if {[llength $fields] != $expected} {
            fail "$label line $lineNumber: [llength $fields] fields, expected $expected"
        }
        set values [lmap field $fields {number $field "$label line $lineNumber"}]
        if {![llength $pending]} {
            lappend frequencies [expr {[lindex $values 0] * $scale}]
            set values [lrange $values 1 end]
        }
        foreach {re im} $values {
            lappend pending [list $re $im]
        }
        if {[llength $pending] == $ports * $ports} {
            lappend matrices $pending
            set pending {}
        }
    }

    if {$option eq ""} {
        fail "$label: no option line"
    }
    if {[llength $pending]} {
        fail "$label: last frequency holds [llength $pending] of [expr {$ports * $ports}] S-parameters"
    }
    if {[llength $frequencies] < 2} {
        fail "$label: fewer than two frequency points"
    }
    checkRising $frequencies "$label frequency" 1
    dict create path $path frequencies $frequencies matrices $matrices z0 $z0
}

# MIXED MODE

# Ports 1 and 2 are the input pair, 3 and 4 the output pair, each listed true side first.
proc rfpost::mixedMode {matrix} {
    if {[llength $matrix] != 16} {
        fail "[llength $matrix] S-parameters, expected 16"
    }
    set result {}
    foreach {name out in} {sdd11 0 0 sdd12 0 1 sdd21 1 0 sdd22 1 1} {
        set p [expr {2 * $out}]
        set q [expr {2 * $in}]
        lassign [lindex $matrix [expr {4 * $p + $q}]] a b
        lassign [lindex $matrix [expr {4 * $p + $q + 1}]] c d
        lassign [lindex $matrix [expr {4 * ($p + 1) + $q}]] e g
        lassign [lindex $matrix [expr {4 * ($p + 1) + $q + 1}]] h k
        dict set result $name [list [expr {($a - $c - $e + $h) / 2.0}] [expr {($b - $d - $g + $k) / 2.0}]]
    }
    return $result
}

# Sdd21, Sdd12 and Sdd11 in dB at every frequency of a Touchstone data set
proc rfpost::mixedModeDb {data} {
    set label [file tail [dict get $data path]]
    set rows {}
    foreach f [dict get $data frequencies] matrix [dict get $data matrices] {
        set where [format "%s at %.6g GHz" $label [expr {$f / 1e9}]]
        set row [list $f]
        set modes [mixedMode $matrix]
        foreach name {sdd21 sdd12 sdd11} {
            lappend row [db20 [magnitude [dict get $modes $name]] "$name in $where"]
        }
        lappend rows $row
    }
    return $rows
}

proc rfpost::writeText {path text} {
    if {[catch {open $path w} channel]} {
        fail "[file tail $path]: cannot write: $channel"
    }
    puts -nonewline $channel $text
    close $channel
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

# MISMATCH SPREAD

# spec/values.csv of a signoff run, one figure a line
proc rfpost::readValues {path} {
    set label [file tail $path]
    set lines [readLines $path]
    set header [string trim [lindex $lines 0]]
    if {$header ne "row,where,value,unit,netlist"} {
        fail "$label line 1: expected the header row,where,value,unit,netlist, got \"$header\""
    }
    set values {}
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split [string trim $line] ,]
        if {[llength $fields] != 5} {
            fail "$label line $lineNumber: [llength $fields] fields, expected 5: \"[string trim $line]\""
        }
        lassign $fields row where value unit netlist
        lappend values [dict create row $row where $where unit $unit netlist $netlist line $lineNumber \
            value [number $value "$label line $lineNumber value"]]
    }
    return $values
}

# Values of one row by corner and sample, each corner holding exactly samples 1 to count
proc rfpost::sampleValues {values row corners count} {
    set samples {}
    foreach corner $corners {
        dict set samples $corner {}
    }
    foreach entry $values {
        if {[dict get $entry row] ne $row} {
            continue
        }
        set where [dict get $entry where]
        set line [dict get $entry line]
        if {![regexp {^(\S+) sample ([1-9][0-9]*)$} $where -> corner sample]} {
            fail "values.csv line $line: row $row at \"$where\" is not a sample"
        }
        if {![dict exists $samples $corner]} {
            fail "values.csv line $line: row $row at unexpected corner $corner"
        }
        if {[dict exists $samples $corner $sample]} {
            fail "values.csv line $line: $corner sample $sample given twice"
        }
        dict set samples $corner $sample [dict get $entry value]
    }
    dict for {corner found} $samples {
        if {[dict size $found] != $count} {
            fail "row $row has [dict size $found] samples at $corner, expected $count"
        }
        for {set sample 1} {$sample <= $count} {incr sample} {
            if {![dict exists $found $sample]} {
                fail "row $row has no sample $sample at $corner"
            }
        }
    }
    return $samples
}

# Worst is the largest value, the earliest sample on a tie. Sigma uses n - 1, as signoff prints it.
proc rfpost::spread {samples limit} {
    set count [dict size $samples]
    if {$count < 2} {
        fail "$count sample(s), at least 2 are needed for a spread"
    }
    set worst {}
    set sum 0.0
    set over 0
    foreach sample [lsort -integer [dict keys $samples]] {
        set value [dict get $samples $sample]
        if {$worst eq "" || $value > $worst} {
            set worst $value
            set worstSample $sample
        }
        set sum [expr {$sum + $value}]
        if {$value > $limit} {
            incr over
        }
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    dict for {sample value} $samples {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    dict create count $count worst $worst sample $worstSample mean $mean \
        sigma [expr {sqrt($squares / ($count - 1))}] over $over
}

proc rfpost::deckSeed {path} {
    set seeds {}
    foreach line [readLines $path] {
        if {[regexp -nocase {^\s*\.option.*\mseed\s*=\s*([0-9]+)\M} $line -> seed]} {
            lappend seeds $seed
        }
    }
    if {[llength $seeds] != 1} {
        fail "[file tail [file dirname $path]]/[file tail $path]: [llength $seeds] seed options, expected 1"
    }
    lindex $seeds 0
}

# POST SCRIPTS

proc rfpost::folder {arguments} {
    if {[llength $arguments] > 1} {
        fail "expected at most one argument, the run folder; got: $arguments"
    }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        fail "no run folder: set SIGNOFF_DIR or give the folder as the first argument"
    }
    if {![file isdirectory $folder]} {
        fail "run folder $folder does not exist"
    }
    return $folder
}

proc rfpost::figure {name value} {
    variable figures
    if {![finite $value]} {
        fail "figure $name is not a finite number: $value"
    }
    lappend figures $name $value
}

proc rfpost::note {text} {
    puts "# $text"
}

# Figures are held back until the whole post succeeds, so a failed run prints none.
proc rfpost::run {post body} {
    variable figures
    set figures {}
    try {
        uplevel #0 $body
    } trap {RFPOST FAIL} message {
        flush stdout
        puts stderr "$post: $message"
        exit 1
    } on error {message options} {
        flush stdout
        puts stderr "$post: internal error: $message"
        puts stderr [dict get $options -errorinfo]
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
    flush stdout
    exit 0
}
