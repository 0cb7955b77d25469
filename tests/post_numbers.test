package require tcltest 2.5
namespace import ::tcltest::*

set testsDir [file dirname [file normalize [info script]]]
set benchesDir [file join [file dirname $testsDir] benches]
set casesDir [file join $testsDir cases]
source [file join $benchesDir post_numbers.tcl]

# SCRATCH
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] post-numbers-tests-[pid]]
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

proc writeText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# NUMBERS AND FILES
test number-1 {ngspice number forms read as written} -body {
    lmap text {1.2340000000e-09 -3.2e+00 1E+09 2.4125e10 .5 7. 010} {rfpost::number $text here}
} -match near -result [near {1.234e-9 -3.2 1e9 2.4125e10 0.5 7.0 10.0} 1e-20]

test number-2 {not a number} -body {
    list [errorOf {rfpost::number nan here}] [errorOf {rfpost::number 0x10 here}] \
        [errorOf {rfpost::number 1e400 here}] [errorOf {rfpost::number 1.0V here}]
} -result {{here: "nan" is not a finite number} {here: cannot read "0x10" as a number}\
    {here: "1e400" is not a finite number} {here: cannot read "1.0V" as a number}}

test table-1 {wrdata layout with padded header} -body {
    set table [rfpost::readTable [file join $casesDir ngspice_tran.dat]]
    list [dict get $table names] {*}[rfpost::column $table time] {*}[rfpost::column $table v(out)]
} -match near -result [near {{time v(emf) v(out)} 0.0 1.234e-12 2.734e-12 5e-12 -3.2 0.25 1.0 -0.45} 1e-20]

test table-2 {missing file} -body {
    errorOf {rfpost::readTable [file join $casesDir absent.dat]}
} -match glob -result {absent.dat: file not found in *cases}

test table-3 {missing column names the file and the columns found} -body {
    set table [rfpost::readTable [file join $casesDir ngspice_tran.dat]]
    errorOf {rfpost::column $table v(coll)}
} -result {ngspice_tran.dat: no column v(coll) (columns: time v(emf) v(out))}

test table-4 {text in a data row} -body {
    errorOf {rfpost::readTable [file join $casesDir garbled_row.dat]}
} -result {garbled_row.dat line 3: 6 fields, header has 3}

test table-5 {NaN in a data row} -body {
    errorOf {rfpost::readTable [file join $casesDir nan_row.dat]}
} -result {nan_row.dat line 3 column v(out): "-nan" is not a finite number}

test table-6 {non-numeric field of the right count} -body {
    set path [file join $scratch word.dat]
    writeText $path "time v(out)\n0 1\n1e-12 oops\n"
    errorOf {rfpost::readTable $path}
} -result {word.dat line 3 column v(out): cannot read "oops" as a number}

test table-7 {short row, empty file, header missing} -body {
    set short [file join $scratch short.dat]
    set empty [file join $scratch empty.dat]
    set bare [file join $scratch bare.dat]
    writeText $short "time v(out)\n0 1\n1e-12\n"
    writeText $empty "\n"
    writeText $bare "0 1\n1e-12 2\n3e-12 4\n"
    list [errorOf {rfpost::readTable $short}] [errorOf {rfpost::readTable $empty}] \
        [errorOf {rfpost::readTable $bare}]
} -result {{short.dat line 3: 1 fields, header has 2} {empty.dat: empty file, no column names}\
    {bare.dat: first line holds numbers, not column names (wr_vecnames not set?)}}

test table-8 {time running backwards} -body {
    errorOf {rfpost::checkRising {0 1e-12 3e-12 2e-12} "x.dat time" 0}
} -result {x.dat time: not rising at sample 3 (3e-12 then 2e-12)}

test table-9 {rows outside the plain form are read field by field} -body {
    set odd [file join $scratch odd.dat]
    set huge [file join $scratch huge.dat]
    writeText $odd "time v(out)\n0 010\n1e-12 1.5e-120\n"
    writeText $huge "time v(out)\n0 1\n1e-12 1.0e+400\n"
    set table [rfpost::readTable $odd]
    list {*}[rfpost::column $table v(out)] [errorOf {rfpost::readTable $huge}]
} -result {10.0 1.5e-120 {huge.dat line 3 column v(out): "1.0e+400" is not a finite number}}

test params-1 {echo layout, unknown keys ignored} -body {
    set params [rfpost::readParams [file join $casesDir ngspice_echo.txt]]
    lmap key {f0 t_start t_stop ipair iref} {rfpost::param $params $key}
} -match near -result [near {2.4125e10 3e-10 1.2e-9 4.8e-3 6e-4} 1e-20]

test params-2 {missing key} -body {
    set params [rfpost::readParams [file join $casesDir ngspice_echo.txt]]
    errorOf {rfpost::param $params settle}
} -result {ngspice_echo.txt: missing key settle}

test params-3 {unparsed line} -body {
    errorOf {rfpost::readParams [file join $casesDir quoted_line.txt]}
} -result {quoted_line.txt line 2: expected "key value", got ""t_start 3E-10""}

test params-4 {bad value, repeated key, missing file} -body {
    set bad [file join $scratch bad.txt]
    set twice [file join $scratch twice.txt]
    writeText $bad "f0 24.125GHz\n"
    writeText $twice "f0 1e9\nf0 2e9\n"
    list [errorOf {rfpost::param [rfpost::readParams $bad] f0}] [errorOf {rfpost::readParams $twice}] \
        [errorOf {rfpost::readParams [file join $scratch none.txt]}]
} -match glob -result {{bad.txt key f0: cannot read "24.125GHz" as a number}\
    {twice.txt line 2: key f0 given twice} {none.txt: file not found in *}}

test interpolate-1 {inside, on a sample, outside} -body {
    list [rfpost::interpolate {0 1 3} {10 20 0} 2.0] [rfpost::interpolate {0 1 3} {10 20 0} 1.0] \
        [errorOf {rfpost::interpolate {0 1 3} {10 20 0} 3.5}]
} -result {10.0 20.0 {cannot interpolate at 3.5 outside [0, 3]}}

# COMMAND BENCH ENVIRONMENT
test environment-1 {a set variable is returned, a missing or empty one fails} -body {
    set name REMNEUT_TEST_VARIABLE
    set env($name) /run/folder
    set results [list [rfpost::environment $name]]
    set env($name) ""
    lappend results [errorOf {rfpost::environment $name}]
    unset env($name)
    lappend results [errorOf {rfpost::environment $name}]
} -result {/run/folder {REMNEUT_TEST_VARIABLE is not set: run this bench through signoff}\
    {REMNEUT_TEST_VARIABLE is not set: run this bench through signoff}}

# CLEANUP
file delete -force $scratch
cleanupTests
