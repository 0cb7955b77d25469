package require Tcl 8.6

if {[info exists ::rfpost::loaded(numbers)]} {
    return
}

namespace eval rfpost {
    variable loaded
    set loaded(numbers) 1
    variable numberPattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable largest 1.7976931348623157e308
    variable pi [expr {acos(-1.0)}]
    variable figures {}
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

# POST SCRIPTS

# A variable that signoff sets for a command bench
proc rfpost::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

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
