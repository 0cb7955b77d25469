package require tcltest 2.5
namespace import ::tcltest::*

set testsDir [file dirname [file normalize [info script]]]
set projectDir [file dirname $testsDir]
source [file join $projectDir benches post_touchstone.tcl]
source [file join $projectDir benches post_tone.tcl]
source [file join $projectDir benches nfsweep.tcl]

set tclsh [info nameofexecutable]
set driver [file join $projectDir doc figures datasheet.tcl]

# SCRATCH
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet-tests-[pid]]
file delete -force $scratch
file mkdir $scratch
if {[info exists env(GNUPLOT)]} {
    set savedGnuplot $env(GNUPLOT)
    unset env(GNUPLOT)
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
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc runDriver {args} {
    set out [file join $::scratch driver.out]
    set err [file join $::scratch driver.err]
    set status 0
    if {[catch {exec $::tclsh $::driver {*}$args >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "datasheet.tcl did not run: $message"
        }
        set status [lindex $code 2]
    }
    list $status [readText $out] [string trim [readText $err]]
}

proc dataRows {path} {
    set rows {}
    foreach line [split [string trim [readText $path]] \n] {
        if {![string match "#*" $line]} {
            lappend rows $line
        }
    }
    return $rows
}

# Balanced through: Sdd21 = forward - cross, Sdd12 = reverse, Sdd11 = match.
proc throughMatrix {forward cross reverse match} {
    set matrix [lrepeat 16 {0.0 0.0}]
    foreach {i j value} [list 1 1 $match 2 2 $match 3 1 $forward 4 2 $forward 3 2 $cross 4 1 $cross \
            1 3 $reverse 2 4 $reverse] {
        lset matrix [expr {4 * ($i - 1) + $j - 1}] [list $value 0.0]
    }
    return $matrix
}

proc compressionLog {gains {p1db -16.5}} {
    set text ""
    set power -30.0
    foreach gain $gains {
        append text [format "# step %6.2f dBm gain %7.3f dB coll %8.3f mV\n" $power $gain 80.0]
        set power [expr {$power + 1.0}]
    }
    append text [format "gain_ss_db = %.4f\nip1db_dbm = %.4f\ncoll_amp_m23_mv = 178.9390\n" [lindex $gains 0] $p1db]
}

proc compressionFolder {name gains args} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    writeText [file join $folder compression.txt] \
        "f0 24.125e9\nt0 30e-9\nstep 10e-9\nsettle 0.5\np_first -30\np_step 1\ncount [llength $gains]\n"
    writeText [file join $folder post.log] [compressionLog $gains {*}$args]
    return $folder
}

proc noiseTable {path rows} {
    set text "frequency nf_db gain_db\n"
    foreach row $rows {
        append text [format "%.6e %.6f %.6f\n" {*}$row 12.0]
    }
    writeText $path $text
}

# A record set of two corners in both gain states: Touchstone files, compression folders and
# noise sweeps. The low-gain state has other values, so a swapped state shows.
proc recordSet {name} {
    set root [file join $::scratch $name]
    file delete -force $root
    file mkdir [file join $root touchstone]
    foreach corner {typical slow_cold} forward {4.0 3.0} forwardLow {1.0 0.5} {
        set matrices [list [throughMatrix $forward 1.0 0.01 0.1] [throughMatrix $forward 0.0 0.02 0.2]]
        writeText [file join $root touchstone remneut_$corner.s4p] \
            [rfpost::touchstoneText {24.0e9 24.125e9} $matrices 50 {}]
        set matrices [list [throughMatrix $forwardLow 0.0 0.001 0.3] [throughMatrix $forwardLow 0.0 0.001 0.3]]
        writeText [file join $root touchstone remneut_${corner}_lowgain.s4p] \
            [rfpost::touchstoneText {24.0e9 24.125e9} $matrices 50 {}]
    }
    compressionFolder $name/compression/typical {15.0 14.9 14.5 13.8}
    compressionFolder $name/compression/slow_cold {12.0 11.5 10.8 10.0} -28.6
    compressionFolder $name/compression/typical_lowgain_1.0 {2.0 1.9 1.5 0.8} -4.2
    compressionFolder $name/compression/slow_cold_lowgain_1.0 {1.0 0.5 -0.2 -1.0} -5.1
    foreach folder {typical_lowgain_0.0 slow_cold_lowgain_0.0 typical_lowgain_1.0 slow_cold_lowgain_1.0} \
            nf {3.0 3.5 12.0 12.5} {
        noiseTable [file join $root nfsweep $folder nfsweep.dat] \
            [list [list 23.875e9 [expr {$nf + 0.2}]] [list 24.125e9 $nf] [list 24.375e9 [expr {$nf - 0.2}]]]
    }
    return $root
}

proc driverArguments {root args} {
    list [file join $root touchstone] [file join $root compression] [file join $root nfsweep] \
        [file join $root data] {*}$args
}

# NOISE SWEEP
test noise-1 {NF at the centre by interpolation, the worst in the band} -body {
    set path [file join $::scratch noise1 nfsweep.dat]
    noiseTable $path {{23.9e9 4.0} {24.0e9 3.0} {24.25e9 3.5} {24.3e9 9.0}}
    rfpost::noiseSweep $path
} -match near -result [near {nf_db 3.25 nf_band_max_db 3.5 points 4} 1e-9]

test noise-2 {the worst in the band in the other order} -body {
    set path [file join $::scratch noise2 nfsweep.dat]
    noiseTable $path {{23.9e9 1.0} {24.0e9 3.5} {24.25e9 3.0} {24.3e9 0.5}}
    rfpost::noiseSweep $path
} -match near -result [near {nf_db 3.25 nf_band_max_db 3.5 points 4} 1e-9]

test noise-3 {no point in the band, garbled value, falling frequency, missing file} -body {
    set outside [file join $::scratch noise3a nfsweep.dat]
    noiseTable $outside {{20.0e9 3.0} {28.0e9 3.5}}
    set garbled [file join $::scratch noise3b nfsweep.dat]
    writeText $garbled "frequency nf_db gain_db\n24.0e9 3.0 12.0\n24.125e9 nan 12.0\n"
    set falling [file join $::scratch noise3c nfsweep.dat]
    noiseTable $falling {{24.25e9 3.0} {24.0e9 3.5}}
    list [errorOf {rfpost::noiseSweep $outside}] [errorOf {rfpost::noiseSweep $garbled}] \
        [errorOf {rfpost::noiseSweep $falling}] [errorOf {rfpost::noiseSweep [file join $::scratch none nfsweep.dat]}]
} -match glob -result {{nfsweep.dat: no point from 24.0 to 24.25 GHz}\
    {nfsweep.dat line 3 column nf_db: *} {nfsweep.dat frequency*} {nfsweep.dat: file not found*}}

# COMPRESSION RECORD
test steps-1 {steps and P1dB read from post.log} -body {
    set steps [rfpost::compressionSteps [compressionFolder steps1 {15.0 14.9 14.5 13.8}]]
    list [dict get $steps powers] [dict get $steps gains] [dict get $steps p1db]
} -match near -result [near {{-30.0 -29.0 -28.0 -27.0} {15.0 14.9 14.5 13.8} -16.5} 1e-9]

test steps-2 {wrong count, wrong power, no P1dB} -body {
    set short [compressionFolder steps2a {15.0 14.9 14.5}]
    writeText [file join $short compression.txt] "p_first -30\np_step 1\ncount 4\n"
    set skipped [compressionFolder steps2b {15.0 14.9 14.5}]
    writeText [file join $skipped post.log] [string map {-29.00 -28.00} [readText [file join $skipped post.log]]]
    set none [compressionFolder steps2c {15.0 14.9 14.5}]
    writeText [file join $none post.log] [string map {ip1db_dbm ip1db} [readText [file join $none post.log]]]
    list [errorOf {rfpost::compressionSteps $short}] [errorOf {rfpost::compressionSteps $skipped}] \
        [errorOf {rfpost::compressionSteps $none}]
} -match glob -result {{post.log in */steps2a: 3 steps, expected 4}\
    {post.log line 2: step at -28.00 dBm, expected -29.00 dBm} {post.log in */steps2c: no ip1db_dbm figure}}

test steps-3 {garbled lines and missing files} -body {
    set word [compressionFolder steps3a {15.0 14.9 14.5}]
    writeText [file join $word post.log] [string map {"gain  14.900" "gain  14.9x0"} [readText [file join $word post.log]]]
    set stray [compressionFolder steps3b {15.0 14.9 14.5}]
    writeText [file join $stray post.log] "[readText [file join $stray post.log]]ngspice stopped\n"
    set noLog [compressionFolder steps3c {15.0 14.9 14.5}]
    file delete [file join $noLog post.log]
    set noParams [compressionFolder steps3d {15.0 14.9 14.5}]
    file delete [file join $noParams compression.txt]
    list [errorOf {rfpost::compressionSteps $word}] [errorOf {rfpost::compressionSteps $stray}] \
        [errorOf {rfpost::compressionSteps $noLog}] [errorOf {rfpost::compressionSteps $noParams}]
} -match glob -result {{post.log line 2 gain: cannot read "14.9x0" as a number}\
    {post.log line 7: cannot read "ngspice stopped"} {post.log: file not found in */steps3c}\
    {compression.txt: file not found in */steps3d}}

# DRIVER
test driver-1 {mixed-mode data in dB per corner and state} -body {
    set root [recordSet driver1]
    set data [file join $root data]
    lassign [runDriver --data-only {*}[driverArguments $root typical slow_cold]] status out err
    list $status $err [dataRows [file join $data sparam_typical.dat]] [dataRows [file join $data sparam_slow_cold.dat]] \
        [dataRows [file join $data sparam_low_slow_cold.dat]]
} -match near -result [near [list 0 {} \
    [list [list 24.0 [expr {20.0 * log10(3.0)}] -40.0 -20.0] [list 24.125 [expr {20.0 * log10(4.0)}] \
        [expr {20.0 * log10(0.02)}] [expr {20.0 * log10(0.2)}]]] \
    [list [list 24.0 [expr {20.0 * log10(2.0)}] -40.0 -20.0] [list 24.125 [expr {20.0 * log10(3.0)}] \
        [expr {20.0 * log10(0.02)}] [expr {20.0 * log10(0.2)}]]] \
    [list [list 24.0 [expr {20.0 * log10(0.5)}] -60.0 [expr {20.0 * log10(0.3)}]] \
        [list 24.125 [expr {20.0 * log10(0.5)}] -60.0 [expr {20.0 * log10(0.3)}]]]] 1e-6]

test driver-2 {compression data and P1dB points in corner order, both states} -body {
    set root [recordSet driver2]
    set data [file join $root data]
    runDriver --data-only {*}[driverArguments $root typical slow_cold]
    list [dataRows [file join $data compression_slow_cold.dat]] [dataRows [file join $data p1db.dat]] \
        [dataRows [file join $data p1db_low.dat]]
} -match near -result [near {{{-30.0 12.0 -18.0} {-29.0 11.5 -17.5} {-28.0 10.8 -17.2} {-27.0 10.0 -17.0}}\
    {{-16.5 14.0} {-28.6 11.0}} {{-4.2 1.0} {-5.1 0.0}}} 1e-9]

test driver-3 {noise figure data per corner and state} -body {
    set root [recordSet driver3]
    set data [file join $root data]
    runDriver --data-only {*}[driverArguments $root slow_cold typical]
    list [dataRows [file join $data nf_slow_cold.dat]] [dataRows [file join $data nf_low_typical.dat]]
} -match near -result [near {{{23.875 3.7} {24.125 3.5} {24.375 3.3}} {{23.875 12.2} {24.125 12.0} {24.375 11.8}}} 1e-9]

test driver-4 {missing Touchstone file, missing corner folder, missing low-gain sweep} -body {
    set root [recordSet driver4]
    set data [file join $root data]
    set first [runDriver --data-only {*}[driverArguments $root typical fast_cold]]
    set none [lindex [runDriver --data-only [file join $root touchstone] [file join $root none] \
        [file join $root nfsweep] $data typical] 2]
    file delete [file join $root nfsweep typical_lowgain_1.0 nfsweep.dat]
    list $first $none [lindex [runDriver --data-only {*}[driverArguments $root typical]] 2]
} -match glob -result {{1 {} {datasheet: remneut_fast_cold.s4p: file not found in */driver4/touchstone}}\
    {datasheet: compression.txt: file not found in */driver4/none/typical}\
    {datasheet: nfsweep.dat: file not found in */driver4/nfsweep/typical_lowgain_1.0}}

test driver-5 {no gnuplot fails before any data is written} -setup {
    set env(GNUPLOT) nogp
} -body {
    set root [recordSet driver5]
    list [runDriver {*}[driverArguments $root typical]] [file exists [file join $root data]]
} -cleanup {
    unset env(GNUPLOT)
} -result {{1 {} {datasheet: nogp not found (Debian's gnuplot-nox)}} 0}

test driver-6 {too few arguments} -body {
    runDriver --data-only a b c d
} -result {1 {} {datasheet: usage: tclsh doc/figures/datasheet.tcl ?--data-only? TOUCHSTONES COMPRESSION NOISE DATA CORNER ...}}

# CLEANUP
file delete -force $scratch
if {[info exists savedGnuplot]} {
    set env(GNUPLOT) $savedGnuplot
}
cleanupTests
