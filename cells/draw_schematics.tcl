#!/usr/bin/env tclsh
package require Tcl 8.6

if {$argc != 1} {
    puts stderr "usage: [file tail $argv0] output_folder"
    exit 2
}
set folder [lindex $argv 0]
file mkdir $folder

namespace eval sheet {
    variable banner "Typed out by cells/draw_schematics.tcl; edit the script, not this file."
    variable units {x um fF pF GHz ohm kohm mV ns pH dB %}  ;# glued to the word before
    variable leadWords {x Q k}                             ;# glued to the word after
    variable symbols {}
}

# SYMBOLS
# Pin offsets are at rotation 0 without flip. A property without a value takes its value from
# the size table of the cell.
foreach {kind symbol pins properties} {
    npn        sg13g2_pr/npn13G2.sym   {C {20 -30} B {-20 0} E {20 30} S {20 0}}  {model=npn13G2 spiceprefix=X Nx}
    capacitor  sg13g2_pr/cap_cmim.sym  {c0 {0 -30} c1 {0 30}}                     {model=cap_cmim w l m=1 spiceprefix=X}
} {
    dict set sheet::symbols $kind [dict create symbol $symbol pins $pins properties $properties]
}

# NOTE TEXT

# Units and the numbers around them are glued with no-break spaces so that a note never
# breaks a line inside a value such as "2 x 55 pH".
proc sheet::glue {text} {
    variable units
    variable leadWords
    set words {}
    foreach word [split $text " "] {
        set previous [lindex [split [lindex $words end] \u00a0] end]
        if {[llength $words] && ([string trim $word ",:;()"] in $units || $previous in $leadWords)} {
            lset words end "[lindex $words end]\u00a0$word"
        } else {
            lappend words $word
        }
    }
    join $words " "
}

proc sheet::wrap {text width} {
    set lines {}
    set line ""
    foreach word [split [glue $text] " "] {
        set candidate [expr {$line eq "" ? $word : "$line $word"}]
        if {[string length $candidate] <= $width} {
            set line $candidate
            continue
        }
        if {[string length $word] <= $width} {
            lappend lines $line
            set line $word
            continue
        }

        # over-long word
        set room [expr {$width - [string length $line] - 1}]
        if {$line ne "" && $room > 0} {
            lappend lines "$line [string range $word 0 $room-1]"
            set word [string range $word $room end]
        } elseif {$line ne ""} {
            lappend lines $line
        }
        while {[string length $word] > $width} {
            lappend lines [string range $word 0 $width-1]
            set word [string range $word $width end]
        }
        set line $word
    }
    if {$line ne ""} {
        lappend lines $line
    }
    string map [list \u00a0 " "] [join $lines \n]
}

# SHEET CONTENTS

proc sheet::begin {name} {
    variable sheet [dict create name $name texts {} wires {} ports {} devices {} labels {} sizes {} pins {}]
}

proc sheet::instance {section symbol x y rotation flip properties} {
    variable sheet
    dict lappend sheet $section [list $symbol $x $y $rotation $flip $properties]
}

proc sheet::ports {table} {
    variable sheet
    foreach {kind x y rotation flip net} $table {
        set number [expr {[llength [dict get $sheet ports]] + 1}]
        instance ports $kind.sym $x $y $rotation $flip "name=p$number lab=$net"
    }
}

proc sheet::sizes {table} {
    variable sheet
    foreach {group values x y width text} $table {
        dict set sheet sizes $group $values
        set text [regsub -all {\s+} [string trim $text] " "]
        dict lappend sheet texts [list [wrap $text $width] $x $y]
    }
}

proc sheet::devices {table} {
    variable sheet
    variable symbols
    foreach {name kind group x y rotation flip} $table {
        set symbol [dict get $symbols $kind]
        set values [dict get $sheet sizes $group]
        set properties [list name=$name]
        foreach property [dict get $symbol properties] {
            if {[string match *=* $property]} {
                lappend properties $property
            } elseif {![dict exists $values $property]} {
                error "$name: size group $group gives no $property"
            } else {
                lappend properties $property=[dict get $values $property]
                dict unset values $property
            }
        }
        if {[dict size $values]} {
            error "$name: $kind takes no [join [dict keys $values] {, }]"
        }
        instance devices [dict get $symbol symbol] $x $y $rotation $flip [join $properties \n]

        dict for {pin offset} [dict get $symbol pins] {
            lassign [turn $rotation $flip {*}$offset] dx dy
            dict set sheet pins $name $pin [list [expr {$x + $dx}] [expr {$y + $dy}]]
        }
    }
}

proc sheet::turn {rotation flip x y} {
    if {$flip} {
        set x [expr {-$x}]
    }
    switch $rotation {
        0 {list $x $y}
        1 {list [expr {-$y}] $x}
        2 {list [expr {-$x}] [expr {-$y}]}
        3 {list $y [expr {-$x}]}
    }
}

# A point is either a coordinate pair or a device pin written as Device.pin.
proc sheet::pin {point} {
    variable sheet
    if {[llength $point] == 2} {
        return $point
    }
    lassign [split $point .] device pin
    dict get $sheet pins $device $pin
}

proc sheet::column {point y} {
    list [lindex [pin $point] 0] $y
}

proc sheet::wire {net args} {
    variable sheet
    foreach from [lrange $args 0 end-1] to [lrange $args 1 end] {
        dict lappend sheet wires [list {*}[pin $from] {*}[pin $to] $net]
    }
}

proc sheet::label {point net {side left}} {
    variable sheet
    set number [expr {[llength [dict get $sheet labels]] + 1}]
    lassign [pin $point] x y
    instance labels lab_pin.sym $x $y 0 [expr {$side eq "right"}] "name=l$number sig_type=std_logic lab=$net"
}

# OUTPUT

proc sheet::write {folder} {
    variable sheet
    variable banner
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]

    # BANNER
    # Notes hang below their anchor and no symbol reaches 80 above its origin, so the banner
    # sits 80 above the highest anchor, origin or wire end.
    set xs {}
    set ys {}
    foreach item [concat [dict get $sheet texts] [dict get $sheet ports] [dict get $sheet devices] [dict get $sheet labels]] {
        lappend xs [lindex $item 1]
        lappend ys [lindex $item 2]
    }
    foreach item [dict get $sheet wires] {
        lassign $item x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set left [tcl::mathfunc::min {*}$xs]
    set top [expr {[tcl::mathfunc::min {*}$ys] - 80}]
    lappend lines "T {$banner} $left $top 0 0 0.3 0.3 {}"

    foreach item [dict get $sheet texts] {
        lassign $item body x y
        lappend lines "T {$body} $x $y 0 0 0.3 0.3 {}"
    }
    foreach item [dict get $sheet wires] {
        lassign $item x1 y1 x2 y2 net
        lappend lines "N $x1 $y1 $x2 $y2 {lab=$net}"
    }
    foreach item [concat [dict get $sheet ports] [dict get $sheet devices] [dict get $sheet labels]] {
        lassign $item symbol x y rotation flip properties
        lappend lines "C {$symbol} $x $y $rotation $flip {$properties}"
    }

    set channel [open [file join $folder [dict get $sheet name].sch] w]
    fconfigure $channel -translation lf -encoding utf-8
    puts $channel [join $lines \n]
    close $channel
}

proc cell {name body} {
    sheet::begin $name
    apply [list {} $body ::sheet]
    sheet::write $::folder
}

# CELLS
# Ports: kind, x, y, rotation, flip, net. Sizes: group, values, then the note giving the reason
# with its x, y and wrap width in characters. Devices: name, kind, size group, x, y, rotation,
# flip.

cell remneut_pair {
    ports {
        ipin     40    70  0 0  inp
        ipin     40   370  0 0  inn
        opin   1040   -70  0 0  outp
        opin   1040   230  0 0  outn
        iopin    40  -160  0 0  vss
    }

    sizes {
        Q   {Nx 1}                 100 120 90 {
            Qp1..Qp8, Qn1..Qn8: eight separate Nx=1 units a side; each instance gets its own
            mismatch draw, so 8 units give about 2.5 % sigma per side
        }
        Cn  {w 2.93e-6 l 2.93e-6}  1120 220 44 {
            Cn1, Cn2 2.93 x 2.93 um, 13.4 fF: centred on the extracted core between the two
            MIM against HBT lot skews, since the drawn cross wires add to Cn
        }
    }

    devices {
        Qp1  npn        Q    120     0  0 0
        Qp2  npn        Q    240     0  0 0
        Qp3  npn        Q    360     0  0 0
        Qp4  npn        Q    480     0  0 0
        Qp5  npn        Q    600     0  0 0
        Qp6  npn        Q    720     0  0 0
        Qp7  npn        Q    840     0  0 0
        Qp8  npn        Q    960     0  0 0
        Qn1  npn        Q    120   300  0 0
        Qn2  npn        Q    240   300  0 0
        Qn3  npn        Q    360   300  0 0
        Qn4  npn        Q    480   300  0 0
        Qn5  npn        Q    600   300  0 0
        Qn6  npn        Q    720   300  0 0
        Qn7  npn        Q    840   300  0 0
        Qn8  npn        Q    960   300  0 0
        Cn1  capacitor  Cn  1180   150  0 0
        Cn2  capacitor  Cn  1380   150  0 0
    }

    # UNIT ROWS
    foreach side {p n} collector {outp outn} base {inp inn} collectorY {-70 230} baseY {70 370} {
        set collectorTaps {}
        set baseTaps {}
        for {set k 1} {$k <= 8} {incr k} {
            set unit Q$side$k
            lappend collectorTaps [column $unit.C $collectorY]
            lappend baseTaps [column $unit.B $baseY]
            wire $collector $unit.C [lindex $collectorTaps end]
            wire $base $unit.B [lindex $baseTaps end]
            wire vss $unit.S $unit.E
            label $unit.E vss right
        }
        wire $collector {*}$collectorTaps [list 1040 $collectorY]
        wire $base [list 40 $baseY] {*}$baseTaps
    }

    # NEUTRALIZATION
    label Cn1.c0 outp
    label Cn1.c1 inn
    label Cn2.c0 outn
    label Cn2.c1 inp
}
