package require tcltest 2.5
namespace import ::tcltest::*

set testsDir [file dirname [file normalize [info script]]]
set benchesDir [file join [file dirname $testsDir] benches]
set casesDir [file join $testsDir cases]
source [file join $benchesDir post_touchstone.tcl]

set tclsh [info nameofexecutable]

# SCRATCH AND ENVIRONMENT
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] touchstone-tests-[pid]]
file delete -force $scratch
file mkdir $scratch
foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_LOWGAIN} {
    if {[info exists env($name)]} {
        dict set savedEnv $name $env($name)
        unset env($name)
    }
}

# HELPERS
proc near {expected tolerance} {
    list near $expected $tolerance
}

proc flatten {list} {
    set flat {}
    foreach element $list {
        if {[llength $element] > 1} {
            lappend flat {*}[flatten $element]
        } else {
            lappend flat $element
        }
    }
    return $flat
}

proc nearMatch {expected actual} {
    lassign $expected tag value tolerance
    if {$tag ne "near"} {
        return [expr {$expected eq $actual}]
    }
    set flatValue [flatten $value]
    set flatActual [flatten $actual]
    foreach a $flatActual v $flatValue {
        if {$a eq $v} {
            continue
        }
        if {![string is double -strict $a] || ![string is double -strict $v] || abs($a - $v) > $tolerance} {
            return 0
        }
    }
    expr {[llength $flatActual] == [llength $flatValue]}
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

proc runPost {args} {
    set out [file join $::scratch post.out]
    set err [file join $::scratch post.err]
    set status 0
    if {[catch {exec $::tclsh [file join $::benchesDir touchstone.tcl] {*}$args >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "touchstone.tcl did not run: $message"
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

# Sij = (i/10 + j/100, -k - ij/1000) at frequency k, so every pair names its place.
proc labelledMatrix {k} {
    set matrix {}
    foreach i {1 2 3 4} {
        foreach j {1 2 3 4} {
            lappend matrix [list [expr {$i / 10.0 + $j / 100.0}] [expr {-$k - $i * $j / 1000.0}]]
        }
    }
    return $matrix
}

# Single-ended S from a mixed-mode matrix in the order d1 d2 c1 c2: S = M' Smm M, with M orthogonal.
proc singleEnded {mixed} {
    set h [expr {sqrt(0.5)}]
    set m [list [list $h -$h 0 0] [list 0 0 $h -$h] [list $h $h 0 0] [list 0 0 $h $h]]
    set matrix {}
    for {set a 0} {$a < 4} {incr a} {
        for {set b 0} {$b < 4} {incr b} {
            set re 0.0
            set im 0.0
            for {set p 0} {$p < 4} {incr p} {
                for {set q 0} {$q < 4} {incr q} {
                    set weight [expr {[lindex $m $p $a] * [lindex $m $q $b]}]
                    lassign [lindex $mixed [expr {4 * $p + $q}]] x y
                    set re [expr {$re + $weight * $x}]
                    set im [expr {$im + $weight * $y}]
                }
            }
            lappend matrix [list $re $im]
        }
    }
    return $matrix
}

# Every mixed-mode term distinct, mode conversion included
proc mixedMatrix {sdd11 sdd12 sdd21 sdd22} {
    list $sdd11 $sdd12 {0.03 0.01} {-0.02 0.04} \
        $sdd21 $sdd22 {0.05 -0.06} {0.07 0.02} \
        {0.04 0.09} {-0.08 0.01} {0.6 -0.2} {0.11 0.05} \
        {0.02 -0.03} {0.06 0.07} {1.3 0.4} {-0.5 0.3}
}

proc polarPair {db degrees} {
    set magnitude [expr {pow(10.0, $db / 20.0)}]
    set angle [expr {$degrees * acos(-1.0) / 180.0}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

# wrdata layout: each complex vector as two columns under one name
proc writeWrdata {path frequencies matrices {names {}}} {
    if {![llength $names]} {
        foreach i {1 2 3 4} {
            foreach j {1 2 3 4} {
                lappend names s_${i}_$j
            }
        }
    }
    set text [format " %-17s" frequency]
    foreach name $names {
        append text [format " %-17s %-17s" $name $name]
    }
    append text \n
    foreach f $frequencies matrix $matrices {
        append text [format " % .10e" $f]
        foreach pair $matrix {
            append text [format " % .10e % .10e" {*}$pair]
        }
        append text \n
    }
    writeText $path $text
}

set bandFrequencies {24.0e9 24.125e9 24.25e9}
set bandMatrices {}
foreach sdd21Db {12.0 12.5 11.0} sdd12Db {-41.0 -37.0 -39.0} sdd11Db {-14.0 -11.0 -16.0} {
    lappend bandMatrices [singleEnded [mixedMatrix [polarPair $sdd11Db 30] [polarPair $sdd12Db -100] \
        [polarPair $sdd21Db 145] [polarPair -9.0 -60]]]
}

proc bandRun {name} {
    set folder [runFolder $name]
    writeWrdata [file join $folder touchstone.dat] $::bandFrequencies $::bandMatrices
    return $folder
}

# WRITER
test write-1 {known matrices give the expected file} -body {
    rfpost::touchstoneText {1e9 1.125e9} [list [labelledMatrix 1] [labelledMatrix 2]] 50 {{a note}}
} -result {! a note
# GHz S RI R 50
1.000000000     1.100000000e-01 -1.001000000e+00  1.200000000e-01 -1.002000000e+00  1.300000000e-01 -1.003000000e+00  1.400000000e-01 -1.004000000e+00
                2.100000000e-01 -1.002000000e+00  2.200000000e-01 -1.004000000e+00  2.300000000e-01 -1.006000000e+00  2.400000000e-01 -1.008000000e+00
                3.100000000e-01 -1.003000000e+00  3.200000000e-01 -1.006000000e+00  3.300000000e-01 -1.009000000e+00  3.400000000e-01 -1.012000000e+00
                4.100000000e-01 -1.004000000e+00  4.200000000e-01 -1.008000000e+00  4.300000000e-01 -1.012000000e+00  4.400000000e-01 -1.016000000e+00
1.125000000     1.100000000e-01 -2.001000000e+00  1.200000000e-01 -2.002000000e+00  1.300000000e-01 -2.003000000e+00  1.400000000e-01 -2.004000000e+00
                2.100000000e-01 -2.002000000e+00  2.200000000e-01 -2.004000000e+00  2.300000000e-01 -2.006000000e+00  2.400000000e-01 -2.008000000e+00
                3.100000000e-01 -2.003000000e+00  3.200000000e-01 -2.006000000e+00  3.300000000e-01 -2.009000000e+00  3.400000000e-01 -2.012000000e+00
                4.100000000e-01 -2.004000000e+00  4.200000000e-01 -2.008000000e+00  4.300000000e-01 -2.012000000e+00  4.400000000e-01 -2.016000000e+00
}

test write-2 {wrong matrix size, falling frequency, one point} -body {
    list [errorOf {rfpost::touchstoneText {1e9 2e9} [list [labelledMatrix 1] [lrange [labelledMatrix 2] 0 8]] 50 {}}] \
        [errorOf {rfpost::touchstoneText {2e9 1e9} [list [labelledMatrix 1] [labelledMatrix 2]] 50 {}}] \
        [errorOf {rfpost::touchstoneText {1e9} [list [labelledMatrix 1]] 50 {}}]
} -result {{9 S-parameters at 2e+09 Hz, expected 16} {frequency: not rising at sample 1 (2e9 then 1e9)}\
    {fewer than two frequency points}}

# READER
test read-1 {round trip keeps every S-parameter in its place} -body {
    set path [file join $scratch roundtrip.s4p]
    writeText $path [rfpost::touchstoneText {1e9 1.125e9} [list [labelledMatrix 1] [labelledMatrix 2]] 50 {}]
    set data [rfpost::readTouchstone $path]
    list [dict get $data frequencies] [dict get $data z0] [lindex [dict get $data matrices] 1 1] \
        [lindex [dict get $data matrices] 1 4] [lindex [dict get $data matrices] 0 11]
} -match near -result [near {{1e9 1.125e9} 50.0 {0.12 -2.002} {0.21 -2.002} {0.34 -1.012}} 1e-12]

test read-2 {options in another order, MHz, comments anywhere} -body {
    set path [file join $scratch mhz.s4p]
    set row "0.1 0 0.2 0 0.3 0 0.4 0"
    writeText $path "! first\n# s mhz R 75 ri\n100 $row ! inline\n$row\n! between\n$row\n$row\n200 $row\n$row\n$row\n$row\n"
    set data [rfpost::readTouchstone $path]
    list [dict get $data frequencies] [dict get $data z0] [lindex [dict get $data matrices] 0 2]
} -match near -result [near {{1e8 2e8} 75.0 {0.3 0.0}} 1e-9]

test read-3 {forms other than S in RI} -body {
    set ma [file join $scratch ma.s4p]
    set y [file join $scratch y.s4p]
    set bare [file join $scratch bare.s4p]
    writeText $ma "# GHz S MA R 50\n"
    writeText $y "# GHz Y RI R 50\n"
    writeText $bare "# GHz\n"
    list [errorOf {rfpost::readTouchstone $ma}] [errorOf {rfpost::readTouchstone $y}] \
        [errorOf {rfpost::readTouchstone $bare}]
} -result {{ma.s4p line 1: S parameters in MA form, only S in RI is read}\
    {y.s4p line 1: Y parameters in RI form, only S in RI is read}\
    {bare.s4p line 1: S parameters in MA form, only S in RI is read}}

test read-4 {missing file, no option line, data first, unknown option} -body {
    set none [file join $scratch none.s4p]
    set noOption [file join $scratch nooption.s4p]
    set late [file join $scratch late.s4p]
    set odd [file join $scratch odd.s4p]
    writeText $noOption "! only a comment\n"
    writeText $late "1 0.1 0 0.2 0 0.3 0 0.4 0\n# GHz S RI R 50\n"
    writeText $odd "# GHz S RI R 50 X\n"
    list [errorOf {rfpost::readTouchstone $none}] [errorOf {rfpost::readTouchstone $noOption}] \
        [errorOf {rfpost::readTouchstone $late}] [errorOf {rfpost::readTouchstone $odd}]
} -match glob -result {{none.s4p: file not found in *} {nooption.s4p: no option line}\
    {late.s4p line 1: data before the option line} {odd.s4p line 1: cannot read option "X"}}

test read-5 {garbled data lines} -body {
    set good [rfpost::touchstoneText {1e9 1.125e9} [list [labelledMatrix 1] [labelledMatrix 2]] 50 {}]
    set lines [split $good \n]
    set short [file join $scratch short.s4p]
    set word [file join $scratch word.s4p]
    set cut [file join $scratch cut.s4p]
    set back [file join $scratch back.s4p]
    writeText $short [join [lreplace $lines 3 3 [regsub {\s+\S+$} [lindex $lines 3] ""]] \n]
    writeText $word [join [lreplace $lines 7 7 [regsub {\S+$} [lindex $lines 7] oops]] \n]
    writeText $cut [join [lrange $lines 0 6] \n]
    writeText $back [join [lreplace $lines 5 5 [regsub {^1\.125} [lindex $lines 5] 0.500]] \n]
    list [errorOf {rfpost::readTouchstone $short}] [errorOf {rfpost::readTouchstone $word}] \
        [errorOf {rfpost::readTouchstone $cut}] [errorOf {rfpost::readTouchstone $back}]
} -result {{short.s4p line 4: 7 fields, expected 8} {word.s4p line 8: cannot read "oops" as a number}\
    {cut.s4p: last frequency holds 8 of 16 S-parameters} {back.s4p frequency: not rising at sample 1 (1000000000.0 then 500000000.0)}}

test read-6 {transposed matrix is read as such} -body {
    set path [file join $scratch transposed.s4p]
    set transposed {}
    foreach k {1 2} {
        set matrix [labelledMatrix $k]
        set swapped {}
        foreach j {0 1 2 3} {
            foreach i {0 1 2 3} {
                lappend swapped [lindex $matrix [expr {4 * $i + $j}]]
            }
        }
        lappend transposed $swapped
    }
    writeText $path [rfpost::touchstoneText {1e9 2e9} $transposed 50 {}]
    set matrix [lindex [dict get [rfpost::readTouchstone $path] matrices] 0]
    list [lindex $matrix 1] [lindex $matrix 4]
} -match near -result [near {{0.21 -1.002} {0.12 -1.002}} 1e-12]

# COMPLEX COLUMNS
test complex-1 {real then imaginary under one name} -body {
    set path [file join $scratch complex.dat]
    writeText $path " frequency s_1_1 s_1_1 s_2_1 s_2_1\n 1e9 0.5 -0.25 2 3\n 2e9 0.4 -0.5 4 5\n"
    set table [rfpost::readTable $path]
    list [rfpost::complexColumn $table s_1_1] [rfpost::complexColumn $table s_2_1]
} -result {{{0.5 -0.25} {0.4 -0.5}} {{2 3} {4 5}}}

test complex-2 {one column, three columns, apart} -body {
    set path [file join $scratch apart.dat]
    writeText $path " frequency a b b b c d c\n 1 1 2 3 4 5 6 7\n 2 1 2 3 4 5 6 7\n"
    set table [rfpost::readTable $path]
    list [errorOf {rfpost::complexColumn $table a}] [errorOf {rfpost::complexColumn $table b}] \
        [errorOf {rfpost::complexColumn $table c}] [errorOf {rfpost::complexColumn $table e}]
} -result {{apart.dat: expected a as two adjacent columns (real, imaginary), found 1}\
    {apart.dat: expected b as two adjacent columns (real, imaginary), found 3}\
    {apart.dat: expected c as two adjacent columns (real, imaginary), found 2}\
    {apart.dat: expected e as two adjacent columns (real, imaginary), found 0}}

# MIXED MODE
test mixed-1 {mixed-mode terms back from their single-ended form} -body {
    set matrix [singleEnded [mixedMatrix {0.2 -0.1} {0.01 0.02} {3.0 -1.5} {-0.3 0.25}]]
    set modes [rfpost::mixedMode $matrix]
    lmap name {sdd11 sdd12 sdd21 sdd22} {dict get $modes $name}
} -match near -result [near {{0.2 -0.1} {0.01 0.02} {3.0 -1.5} {-0.3 0.25}} 1e-12]

# A balanced through of gain 2 with 0.5 of crosstalk: Sdd21 = 2 - 0.5, never 2 + 0.5.
proc throughMatrix {forward cross reverse match} {
    set matrix [lrepeat 16 {0.0 0.0}]
    foreach {i j value} [list 1 1 $match 2 2 $match 3 1 $forward 4 2 $forward 3 2 $cross 4 1 $cross \
            1 3 $reverse 2 4 $reverse] {
        lset matrix [expr {4 * ($i - 1) + $j - 1}] [list $value 0.0]
    }
    return $matrix
}

test mixed-2 {differential through with crosstalk} -body {
    set modes [rfpost::mixedMode [throughMatrix 2.0 0.5 0.01 0.1]]
    set db [rfpost::mixedModeDb [dict create path through frequencies {1e9} \
        matrices [list [throughMatrix 2.0 0.5 0.01 0.1]]]]
    list [dict get $modes sdd21] [dict get $modes sdd12] [dict get $modes sdd11] [dict get $modes sdd22] $db
} -match near -result [near [list {1.5 0.0} {0.01 0.0} {0.1 0.0} {0.0 0.0} \
    [list [list 1e9 [expr {20.0 * log10(1.5)}] -40.0 -20.0]]] 1e-9]

test mixed-3 {output ports swapped: Sdd21 and Sdd12 change sign, Sdd11 does not} -body {
    set matrix [throughMatrix 2.0 0.5 0.01 0.1]
    set swapped {}
    foreach i {0 1 3 2} {
        foreach j {0 1 3 2} {
            lappend swapped [lindex $matrix [expr {4 * $i + $j}]]
        }
    }
    set modes [rfpost::mixedMode $swapped]
    list [dict get $modes sdd21] [dict get $modes sdd12] [dict get $modes sdd11]
} -match near -result [near {{-1.5 0.0} {-0.01 0.0} {0.1 0.0}} 1e-12]

test mixed-4 {wrong size, no differential transfer} -body {
    list [errorOf {rfpost::mixedMode [lrepeat 9 {0 0}]}] \
        [errorOf {rfpost::mixedModeDb [dict create path x.s4p frequencies {24e9} \
            matrices [list [throughMatrix 2.0 2.0 0.01 0.1]]]}]
} -result {{9 S-parameters, expected 16} {sdd21 in x.s4p at 24 GHz: cannot take dB of 0.0}}

# POST SCRIPT
test post-1 {figures read back from the written file} -body {
    set folder [bandRun post1]
    lassign [runPost $folder] status out err
    set found [figures $out]
    list $status $err [lsort [dict keys $found]] [dict get $found points] [dict get $found sdd21_db] \
        [dict get $found sdd12_db] [dict get $found sdd11_db]
} -match near -result [near {0 {} {points sdd11_db sdd12_db sdd21_db} 3.0 12.5 -37.0 -11.0} 0.0002]

test post-2 {rows of the file are rows of the matrix, ports and option line given} -setup {
    set env(SIGNOFF_CORNER) typical
    set env(SIGNOFF_PROCESS) tt
    set env(SIGNOFF_VDD) 1.2
    set env(SIGNOFF_TEMP) 27
} -body {
    set folder [runFolder post2]
    writeWrdata [file join $folder touchstone.dat] $bandFrequencies \
        [list [labelledMatrix 1] [labelledMatrix 2] [labelledMatrix 3]]
    lassign [runPost $folder] status out err
    set lines [split [readText [file join $folder remneut.s4p]] \n]
    set header [lsearch -all -inline $lines {[!#]*}]
    set second [lindex $lines [expr {[llength $header] + 1}]]
    list $status $err $header [lrange $second 0 1] [lindex $lines [llength $header] 0]
} -cleanup {
    foreach name {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} {
        unset env($name)
    }
} -match near -result [near {0 {} {{! remneut four-port S-parameters from ngspice .sp}\
    {! corner typical, tt, 1.2 V, 27 C} {! gain state high (lowgain pin at 0 V)}\
    {! port 1 rfinp, port 2 rfinn, port 3 rfoutp, port 4 rfoutn}\
    {! each frequency: rows S11 to S14, S21 to S24, S31 to S34, S41 to S44} {# GHz S RI R 50}}\
    {0.21 -1.002} 24.0} 1e-12]

test post-2a {the gain state from SIGNOFF_LOWGAIN, a garbled one fails} -body {
    set states {}
    foreach value {1.0 0 0.5 on} {
        set env(SIGNOFF_LOWGAIN) $value
        set folder [runFolder post2a]
        writeWrdata [file join $folder touchstone.dat] $bandFrequencies \
            [list [labelledMatrix 1] [labelledMatrix 2] [labelledMatrix 3]]
        lassign [runPost $folder] status out err
        if {$status} {
            lappend states $err
        } else {
            lappend states [lsearch -inline [split [readText [file join $folder remneut.s4p]] \n] {! gain state*}]
        }
    }
    set states
} -cleanup {
    unset env(SIGNOFF_LOWGAIN)
} -match glob -result {{! gain state low (lowgain pin at vdd)} {! gain state high (lowgain pin at 0 V)}\
    {touchstone: SIGNOFF_LOWGAIN is 0.5, not 0 or 1} {touchstone: SIGNOFF_LOWGAIN*}}

test post-3 {S12 and S21 swapped in the data moves Sdd21 and Sdd12} -body {
    set folder [runFolder post3]
    set names {}
    foreach i {1 2 3 4} {
        foreach j {1 2 3 4} {
            lappend names s_${j}_$i
        }
    }
    writeWrdata [file join $folder touchstone.dat] $bandFrequencies $bandMatrices $names
    lassign [runPost $folder] status out err
    set found [figures $out]
    list $status [dict get $found sdd21_db] [dict get $found sdd12_db]
} -match near -result [near {0 -37.0 12.5} 0.0002]

test post-4 {no data file} -body {
    set folder [runFolder post4]
    runPost $folder
} -match glob -result {1 {} {touchstone: touchstone.dat: file not found in *post4}}

test post-5 {garbled row} -body {
    set folder [bandRun post5]
    set path [file join $folder touchstone.dat]
    set lines [split [readText $path] \n]
    lset lines 2 [regsub {\S+$} [lindex $lines 2] "nan"]
    writeText $path [join $lines \n]
    runPost $folder
} -result {1 {} {touchstone: touchstone.dat line 3 column s_4_4: "nan" is not a finite number}}

test post-6 {one S-parameter missing} -body {
    set folder [runFolder post6]
    set names {}
    foreach i {1 2 3 4} {
        foreach j {1 2 3 4} {
            lappend names s_${i}_$j
        }
    }
    lset names 6 s_2_3x
    writeWrdata [file join $folder touchstone.dat] $bandFrequencies $bandMatrices $names
    runPost $folder
} -result {1 {} {touchstone: touchstone.dat: expected s_2_3 as two adjacent columns (real, imaginary), found 0}}

test post-7 {band not covered} -body {
    set folder [runFolder post7]
    writeWrdata [file join $folder touchstone.dat] {1e9 2e9} [lrange $bandMatrices 0 1]
    lassign [runPost $folder] status out err
    list $status $out $err
} -result {1 {} {touchstone: no frequency point from 24.0 to 24.25 GHz}}

# CLEANUP
file delete -force $scratch
if {[info exists savedEnv]} {
    dict for {name value} $savedEnv {
        set env($name) $value
    }
}
cleanupTests
