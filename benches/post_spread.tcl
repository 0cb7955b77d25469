package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] post_numbers.tcl]

if {[info exists ::rfpost::loaded(spread)]} {
    return
}

namespace eval rfpost {
    variable loaded
    set loaded(spread) 1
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
