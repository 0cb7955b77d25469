package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] post_numbers.tcl]
source [file join [file dirname [file normalize [info script]]] post_tone.tcl]

if {[info exists ::rfpost::loaded(touchstone)]} {
    return
}

namespace eval rfpost {
    variable loaded
    set loaded(touchstone) 1
    variable touchstonePorts 4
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
