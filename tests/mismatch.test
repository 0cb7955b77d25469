package require tcltest 2.5
namespace import ::tcltest::*

set testsDir [file dirname [file normalize [info script]]]
set benchesDir [file join [file dirname $testsDir] benches]
source [file join $benchesDir post_spread.tcl]

set tclsh [info nameofexecutable]

# SCRATCH
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mismatch-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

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
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# An out folder as signoff sim leaves it: values.csv, a deck per sample, the core's netlist.
# The seed is 100 more than the sample number, so a seed taken from the number shows.
proc runFolder {name samples {core remneut_core.spice}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    set text "row,where,value,unit,netlist\n"
    dict for {corner values} $samples {
        append text "gain,$corner,15.1,dB,schematic\n"
        set sample 0
        foreach value $values {
            incr sample
            append text "isolation_mismatch,$corner sample $sample,$value,dB,schematic\n"
            writeText [file join $folder spec sparam ${corner}_sample_$sample run.sp] \
                "* run\n.option seed=[expr {100 + $sample}] method=gear reltol=1e-4\n.end\n"
        }
        set sample 0
        foreach value $values {
            incr sample
            append text "isolation_mismatch_skew,$corner sample $sample,$value,dB,schematic\n"
        }
    }
    writeText [file join $folder spec values.csv] $text
    writeText [file join $folder netlists $core] "* core\n"
    return $folder
}

proc runSummary {args} {
    set out [file join $::scratch summary.out]
    set err [file join $::scratch summary.err]
    set status 0
    if {[catch {exec $::tclsh [file join $::benchesDir mismatch.tcl] {*}$args >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "mismatch.tcl did not run: $message"
        }
        set status [lindex $code 2]
    }
    list $status [readText $out] [string trim [readText $err]]
}

set typicalValues {-40.0 -35.0 -28.0 -45.0 -32.0}
set coldValues {-29.5 -41.0 -38.0 -33.0 -26.0}

# VALUES FILE
test values-1 {rows read with their line numbers} -body {
    set folder [runFolder values1 [dict create typical {-40.0 -35.5}]]
    set values [rfpost::readValues [file join $folder spec values.csv]]
    list [llength $values] [dict get [lindex $values 1] row] [dict get [lindex $values 1] where] \
        [dict get [lindex $values 1] value] [dict get [lindex $values 2] line]
} -result {5 isolation_mismatch {typical sample 1} -40.0 4}

test values-2 {header, field count, value, missing file} -body {
    set header [file join $scratch header.csv]
    set fields [file join $scratch fields.csv]
    set value [file join $scratch value.csv]
    writeText $header "row,where,value\n"
    writeText $fields "row,where,value,unit,netlist\ngain,typical,15.1,dB\n"
    writeText $value "row,where,value,unit,netlist\ngain,typical,15.1,dB,schematic\ngain,slow_cold,nan,dB,schematic\n"
    list [errorOf {rfpost::readValues $header}] [errorOf {rfpost::readValues $fields}] \
        [errorOf {rfpost::readValues $value}] [errorOf {rfpost::readValues [file join $scratch none.csv]}]
} -match glob -result {{header.csv line 1: expected the header row,where,value,unit,netlist, got "row,where,value"}\
    {fields.csv line 2: 4 fields, expected 5: "gain,typical,15.1,dB"}\
    {value.csv line 3 value: "nan" is not a finite number} {none.csv: file not found in *}}

# SAMPLES
proc valuesOf {text} {
    set path [file join $::scratch values.csv]
    writeText $path "row,where,value,unit,netlist\n$text"
    rfpost::readValues $path
}

test samples-1 {by corner and sample, other rows left out} -body {
    set values [valuesOf "gain,typical,15,dB,x\nisolation_mismatch,slow_cold sample 2,-33,dB,x\nisolation_mismatch,typical sample 2,-31,dB,x\nisolation_mismatch,slow_cold sample 1,-34,dB,x\nisolation_mismatch,typical sample 1,-41,dB,x\nisolation_mismatch_skew,typical sample 3,-20,dB,x\n"]
    rfpost::sampleValues $values isolation_mismatch {typical slow_cold} 2
} -result {typical {2 -31.0 1 -41.0} slow_cold {2 -33.0 1 -34.0}}

test samples-2 {short, missing corner, unexpected corner} -body {
    set values [valuesOf "isolation_mismatch,typical sample 1,-41,dB,x\nisolation_mismatch,typical sample 2,-31,dB,x\nisolation_mismatch,slow_cold sample 1,-34,dB,x\n"]
    list [errorOf {rfpost::sampleValues $values isolation_mismatch {typical slow_cold} 2}] \
        [errorOf {rfpost::sampleValues $values isolation_mismatch {typical slow_cold fast_cold} 1}] \
        [errorOf {rfpost::sampleValues $values isolation_mismatch {typical} 2}]
} -result {{row isolation_mismatch has 1 samples at slow_cold, expected 2}\
    {row isolation_mismatch has 2 samples at typical, expected 1}\
    {values.csv line 4: row isolation_mismatch at unexpected corner slow_cold}}

test samples-3 {gap, repeat, a figure that is no sample} -body {
    set gap [valuesOf "isolation_mismatch,typical sample 1,-41,dB,x\nisolation_mismatch,typical sample 3,-31,dB,x\n"]
    set twice [valuesOf "isolation_mismatch,typical sample 1,-41,dB,x\nisolation_mismatch,typical sample 1,-31,dB,x\n"]
    set plain [valuesOf "isolation_mismatch,typical,-41,dB,x\n"]
    list [errorOf {rfpost::sampleValues $gap isolation_mismatch {typical} 2}] \
        [errorOf {rfpost::sampleValues $twice isolation_mismatch {typical} 2}] \
        [errorOf {rfpost::sampleValues $plain isolation_mismatch {typical} 1}]
} -result {{row isolation_mismatch has no sample 2 at typical} {values.csv line 3: typical sample 1 given twice}\
    {values.csv line 2: row isolation_mismatch at "typical" is not a sample}}

# SPREAD
proc numbered {values} {
    set samples {}
    set sample 0
    foreach value $values {
        dict set samples [incr sample] $value
    }
    return $samples
}

test spread-1 {worst, mean, sigma and count over the limit} -body {
    set figures [rfpost::spread [numbered $typicalValues] -30.0]
    lmap key {count worst sample mean sigma over} {dict get $figures $key}
} -match near -result [near [list 5 -28.0 3 -36.0 [expr {sqrt(44.5)}] 1] 1e-12]

test spread-2 {worst first, worst last} -body {
    list [dict get [rfpost::spread [numbered {-31.0 -40.0 -35.0}] -30.0] sample] \
        [dict get [rfpost::spread [numbered {-35.0 -40.0 -31.0}] -30.0] sample]
} -result {1 3}

test spread-3 {a tie goes to the earlier sample, also when listed later} -body {
    list [dict get [rfpost::spread [numbered {-40.0 -31.0 -31.0}] -30.0] sample] \
        [dict get [rfpost::spread {3 -31.0 1 -40.0 2 -31.0} -30.0] sample]
} -result {2 2}

test spread-4 {a value on the limit is not over it, one sample is no spread} -body {
    list [dict get [rfpost::spread [numbered {-30.0 -29.99 -45.0}] -30.0] over] \
        [errorOf {rfpost::spread {1 -40.0} -30.0}]
} -result {1 {1 sample(s), at least 2 are needed for a spread}}

# SEED
test seed-1 {seed from the option line of the deck} -body {
    set path [file join $scratch deck run.sp]
    writeText $path "* deck\n.option seed=9 method=gear reltol=1e-4\n.temp 27\n"
    rfpost::deckSeed $path
} -result 9

test seed-2 {no seed, two seeds, no deck} -body {
    set none [file join $scratch noseed run.sp]
    set two [file join $scratch twoseeds run.sp]
    writeText $none "* deck\n.option method=gear\n"
    writeText $two "* deck\n.option seed=9\n.options seed=10\n"
    list [errorOf {rfpost::deckSeed $none}] [errorOf {rfpost::deckSeed $two}] \
        [errorOf {rfpost::deckSeed [file join $scratch nodeck run.sp]}]
} -match glob -result {{noseed/run.sp: 0 seed options, expected 1} {twoseeds/run.sp: 2 seed options, expected 1}\
    {run.sp: file not found in *nodeck}}

# SUMMARY SCRIPT
test summary-1 {record of two corners} -body {
    set folder [runFolder summary1 [dict create typical $typicalValues slow_cold $coldValues]]
    lassign [runSummary $folder 5 typical slow_cold] status out err
    list $status $err [lrange [split $out \n] 4 end]
} -result [list 0 {} [list {|---|---|---|---|---|---|---|} \
    [format {| typical | -28.00 | 3 | 103 | -36.00 | %.2f | 1 of 5 |} [expr {sqrt(44.5)}]] \
    [format {| slow_cold | -26.00 | 5 | 105 | -33.50 | %.2f | 2 of 5 |} [expr {sqrt(149.0 / 4.0)}]] {}]]

test summary-2 {heading names the row, the count and the core netlist} -body {
    set folder [runFolder summary2 [dict create typical $typicalValues] remneut_core.schematic.spice]
    lassign [runSummary $folder 5 typical] status out err
    list $status [lrange [split $out \n] 0 3]
} -result [list 0 [list "Row isolation_mismatch (sparam.sdd12_db, largest |Sdd12| from 24.0 to 24.25 GHz), 5 samples at each corner," \
    "from $scratch/summary2/spec/values.csv, remneut_core schematic." {} \
    {| Corner | Worst (dB) | Sample | Seed | Mean (dB) | Sigma (dB) | Over -30 dB |}]]

test summary-3 {wrong sample count, missing corner} -body {
    set folder [runFolder summary3 [dict create typical $typicalValues]]
    list [runSummary $folder 200 typical] [runSummary $folder 5 typical slow_cold]
} -result {{1 {} {mismatch: row isolation_mismatch has 5 samples at typical, expected 200}}\
    {1 {} {mismatch: row isolation_mismatch has 0 samples at slow_cold, expected 5}}}

test summary-4 {garbled line} -body {
    set folder [runFolder summary4 [dict create typical $typicalValues]]
    set path [file join $folder spec values.csv]
    writeText $path [string map {"typical sample 2,-35.0" "typical sample 2,-35.0 dB"} [readText $path]]
    runSummary $folder 5 typical
} -result {1 {} {mismatch: values.csv line 4 value: cannot read "-35.0 dB" as a number}}

test summary-5 {no folder, no values, no deck for the worst, no core netlist, bad arguments} -body {
    set noValues [runFolder summary5a [dict create typical $typicalValues]]
    file delete [file join $noValues spec values.csv]
    set noDeck [runFolder summary5b [dict create typical $typicalValues]]
    file delete [file join $noDeck spec sparam typical_sample_3 run.sp]
    set noCore [runFolder summary5c [dict create typical $typicalValues]]
    file delete -force [file join $noCore netlists]
    list [runSummary [file join $scratch absent] 5 typical] [lindex [runSummary $noValues 5 typical] 2] \
        [runSummary $noDeck 5 typical] [lindex [runSummary $noCore 5 typical] 2] \
        [runSummary $noDeck 5] [runSummary $noDeck five typical]
} -match glob -result {{1 {} {mismatch: run folder */absent does not exist}}\
    {mismatch: values.csv: file not found in */summary5a/spec}\
    {1 {} {mismatch: run.sp: file not found in */summary5b/spec/sparam/typical_sample_3}}\
    {mismatch: no netlist of remneut_core in */summary5c/netlists}\
    {1 {} {mismatch: usage: tclsh benches/mismatch.tcl FOLDER SAMPLES CORNER ...}}\
    {1 {} {mismatch: sample count must be a whole number of at least 2, got "five"}}}

# CLEANUP
file delete -force $scratch
cleanupTests
