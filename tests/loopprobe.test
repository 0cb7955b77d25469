package require tcltest 2.5
namespace import ::tcltest::*

set testsDir [file dirname [file normalize [info script]]]
set benchesDir [file join [file dirname $testsDir] benches]
source [file join $benchesDir post_response.tcl]

set pi [expr {acos(-1.0)}]
set tclsh [info nameofexecutable]

# SCRATCH AND ENVIRONMENT
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loopprobe-tests-[pid]]
file delete -force $scratch
file mkdir $scratch
if {[info exists env(SIGNOFF_DIR)]} {
    set savedSignoffDir $env(SIGNOFF_DIR)
    unset env(SIGNOFF_DIR)
}

# HELPERS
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

proc runPost {folder} {
    set out [file join $::scratch post.out]
    set err [file join $::scratch post.err]
    set status 0
    if {[catch {exec $::tclsh [file join $::benchesDir loopprobe.tcl] $folder >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "loopprobe.tcl did not run: $message"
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

proc c {re {im 0.0}} {
    list $re $im
}

proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc cmul {a b} {
    rfpost::complexMultiply $a $b
}

proc cdiv {a b} {
    rfpost::complexDivide $a $b
}

# A bilateral loop broken at the probe: the forward side is a source -A(f) v(base) behind
# Ro driving rm, and the base side is a resistor Rb to ground. Its return ratio is
# A Rb / (Rb + Ro), so with A = A0 exp(-j 2 pi f delay) / (1 + j f / pole) the unity-gain
# frequency and the phase margin have closed forms.
proc probeRecord {folder a0 pole delay {ro 1e3} {rb 3e3}} {
    file mkdir $folder
    set channel [open [file join $folder loopprobe.dat] w]
    puts $channel " frequency vrm_re vrm_im vbase_re vbase_im iprobe_re iprobe_im"
    for {set i 0} {$i <= 212} {incr i} {
        set f [expr {1e5 * pow(10.0, $i / 40.0)}]
        set angle [expr {-2.0 * $::pi * $f * $delay}]
        set a [cdiv [c [expr {$a0 * cos($angle)}] [expr {$a0 * sin($angle)}]] [c 1.0 [expr {$f / $pole}]]]
        set onePlusA [cadd [c 1.0] $a]

        # Voltage injection: one volt from rm up to the base.
        set current [cdiv [c 1.0] [cadd [cmul $onePlusA [c $rb]] [c $ro]]]
        set vbase [cmul $current [c $rb]]
        set vrm [cadd $vbase [c -1.0]]

        # Current injection: one ampere into the joined node, i(Vprobe) flows base to rm.
        set admittance [cadd [c [expr {1.0 / $rb}]] [cdiv $onePlusA [c $ro]]]
        set vjoint [cdiv [c 1.0] $admittance]
        set iprobe [cdiv $vjoint [c [expr {-$rb}]]]

        puts $channel [format "%.12e %.12e %.12e %.12e %.12e %.12e %.12e" $f {*}$vrm {*}$vbase {*}$iprobe]
    }
    close $channel
    writeText [file join $folder loopprobe.txt] "iref 6.0e-4\nipair 4.8e-3\n"
    return $folder
}

# Loop gain K = 100 (40 dB) with its pole at 5 MHz: unity gain at 5 MHz sqrt(K^2 - 1), and the
# margin is 180 - atan(sqrt(K^2 - 1)) - 360 fc delay.
proc expected {delay} {
    set k 100.0
    set fc [expr {5e6 * sqrt($k * $k - 1.0)}]
    set margin [expr {180.0 - atan(sqrt($k * $k - 1.0)) * 180.0 / $::pi - 360.0 * $fc * $delay}]
    list loop_gain_db 40.00 unity_mhz [format %.1f [expr {$fc / 1e6}]] phase_margin_deg [format %.1f $margin]
}

proc rounded {found} {
    list loop_gain_db [format %.2f [dict get $found loop_gain_db]] \
        unity_mhz [format %.1f [dict get $found unity_mhz]] \
        phase_margin_deg [format %.1f [dict get $found phase_margin_deg]]
}

# A0 for K = 100 with Ro 1k and Rb 3k.
set a0 [expr {100.0 * 4.0 / 3.0}]

# KNOWN LOOPS
test loopprobe-1 {delay of 0.2 ns: 55 degrees} -body {
    lassign [runPost [probeRecord [file join $scratch delay2] $a0 5e6 0.2e-9]] status out err
    list $status $err {*}[rounded [figures $out]]
} -result [list 0 {} {*}[expected 0.2e-9]]

test loopprobe-2 {delay of 0.05 ns: 82 degrees} -body {
    lassign [runPost [probeRecord [file join $scratch delay05] $a0 5e6 0.05e-9]] status out err
    list $status $err {*}[rounded [figures $out]]
} -result [list 0 {} {*}[expected 0.05e-9]]

test loopprobe-3 {unequal sides give the same loop} -body {
    set folder [probeRecord [file join $scratch sides] [expr {100.0 * 1.1 / 1.0}] 5e6 0.2e-9 100 1e3]
    lassign [runPost $folder] status out err
    list $status $err {*}[rounded [figures $out]]
} -result [list 0 {} {*}[expected 0.2e-9]]

# BROKEN RECORDS
test loopprobe-4 {positive feedback fails} -body {
    lassign [runPost [probeRecord [file join $scratch positive] [expr {-$a0}] 5e6 0.2e-9]] status out err
    list $status $out [string match "*far from 0: positive feedback or a reversed probe" $err]
} -result {1 {} 1}

test loopprobe-5 {no crossing of 0 dB} -body {
    lassign [runPost [probeRecord [file join $scratch low] 0.5 5e6 0.2e-9]] status out err
    list $status $out [string match "loopprobe: loopprobe.dat: |T| never crosses 0 dB*" $err]
} -result {1 {} 1}

test loopprobe-6 {missing record} -body {
    set folder [probeRecord [file join $scratch missing] $a0 5e6 0.2e-9]
    file delete [file join $folder loopprobe.dat]
    lassign [runPost $folder] status out err
    list $status $out $err
} -match glob -result {1 {} {loopprobe: loopprobe.dat: file not found in *missing}}

test loopprobe-7 {garbled record} -body {
    set folder [probeRecord [file join $scratch garbled] $a0 5e6 0.2e-9]
    set path [file join $folder loopprobe.dat]
    set lines [split [readText $path] \n]
    writeText $path [join [lreplace $lines 3 3 "1e5 nan 0 1 0 1 0"] \n]
    lassign [runPost $folder] status out err
    list $status $out $err
} -result {1 {} {loopprobe: loopprobe.dat line 4 column vrm_re: "nan" is not a finite number}}

test loopprobe-8 {operating point with the pair off} -body {
    set folder [probeRecord [file join $scratch pairoff] $a0 5e6 0.2e-9]
    writeText [file join $folder loopprobe.txt] "iref 6.0e-4\nipair 1.0e-6\n"
    lassign [runPost $folder] status out err
    list $status $out [string match "loopprobe: pair current *more than 20% away from 8" $err]
} -result {1 {} 1}

# COPIES IN THE DECK
# The probe deck carries its own mirror and core, which must follow the schematic and
# remneut_core.spice.
proc subcktLines {path name} {
    set lines {}
    set inside 0
    foreach line [split [readText $path] \n] {
        set line [string trim $line]
        if {[regexp "^\\.subckt $name " $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\.ends} $line]} {
            break
        } elseif {$inside && $line ne "" && ![string match "\\**" $line]} {
            lappend lines $line
        }
    }
    return $lines
}

proc schematicDevices {path} {
    set devices {}
    foreach {- symbol attributes} [regexp -all -inline {C \{([^\}]*)\} \S+ \S+ \S+ \S+ \{([^\}]*)\}} [readText $path]] {
        set fields {}
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $attributes] {
            dict set fields $key $value
        }
        if {[dict exists $fields model]} {
            dict set devices [dict get $fields name] $fields
        }
    }
    return $devices
}

proc deckDevices {lines} {
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set fields {}
        foreach word $words {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set fields $key $value
            } elseif {[regexp {^(npn13G2|rppd|cap_cmim)$} $word]} {
                dict set fields model $word
            }
        }
        dict set devices [string range [lindex $words 0] 1 end] $fields
    }
    return $devices
}

test loopprobe-9 {the probed mirror has the schematic's devices and sizes} -body {
    set root [file dirname $testsDir]
    set drawn [schematicDevices [file join $root cells remneut_mirror.sch]]
    set copied [deckDevices [subcktLines [file join $benchesDir loopprobe.spice] probe_mirror]]
    set differences {}
    foreach name [lsort [dict keys $drawn]] {
        if {![dict exists $copied $name]} {
            lappend differences "$name missing"
            continue
        }
        foreach key {model Nx w l b} {
            if {![dict exists $drawn $name $key]} {
                continue
            }
            set want [dict get $drawn $name $key]
            set have [expr {[dict exists $copied $name $key] ? [dict get $copied $name $key] : "none"}]
            if {$want ne $have && !([string is double -strict $want] && [string is double -strict $have]
                    && $want == $have)} {
                lappend differences "$name $key $have, schematic $want"
            }
        }
    }
    list [lsort [dict keys $drawn]] [lsort [dict keys $copied]] $differences
} -result {{Cff QR Rm1 Rm2 Rm3 Rm4 Rm5 Rm6 Rm7 Rm8} {Cff QR Rm1 Rm2 Rm3 Rm4 Rm5 Rm6 Rm7 Rm8} {}}

test loopprobe-10 {the probed core matches remneut_core but for its mirror} -body {
    set root [file dirname $testsDir]
    set core [subcktLines [file join $root spice remneut_core.spice] remneut_core]
    set copy [subcktLines [file join $benchesDir loopprobe.spice] probe_core]
    set coreRest [lsearch -all -inline -not -glob $core "Xmirror *"]
    set copyRest [lsearch -all -inline -not -glob $copy "Xmirror *"]
    list [expr {$coreRest eq $copyRest}] [llength $coreRest] [llength $copy]
} -result {1 3 4}

test loopprobe-11 {the probed top matches remneut but for its core} -body {
    set root [file dirname $testsDir]
    set top [subcktLines [file join $root spice remneut.spice] remneut]
    set copy [subcktLines [file join $benchesDir loopprobe.spice] probe_top]
    set topRest [lsearch -all -inline -not -glob $top "Xcore *"]
    set copyRest [lsearch -all -inline -not -glob $copy "Xcore *"]
    list [expr {$topRest eq $copyRest}] [llength $topRest] [llength $copy]
} -result {1 7 8}

# CLEANUP
file delete -force $scratch
if {[info exists savedSignoffDir]} {
    set env(SIGNOFF_DIR) $savedSignoffDir
}
cleanupTests
