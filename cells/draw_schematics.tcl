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
    resistor   sg13g2_pr/rppd.sym      {P {0 -30} M {0 30}}                       {w l model=rppd body=vss spiceprefix=X b=0 m=1}
    coil       cells/coil.sym          {a {0 -30} b {0 30}}                       {l spiceprefix=X}
    coil_ct    cells/coil_ct.sym       {a {0 -40} ct {-20 0} b {0 40}}            {lh k spiceprefix=X}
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

cell remneut_feed {
    ports {
        ipin   -120  -100  0 0  vbias
        opin    -60    30  2 0  bp
        opin    460    30  0 0  bn
        iopin  -120   400  0 0  vss
    }

    sizes {
        Rf    {w 0.5e-6 l 10e-6}  -300 -240 38 {
            Rfp, Rfn 0.5 x 10 um, 5.2 kohm: base current drop of 8 mV, bias time constant
            near 1 ns with the base capacitance
        }
        Cdec  {w 36e-6 l 36e-6}    160 -240 36 {
            Cdec 36 x 36 um, 1.95 pF: holds vbias at RF, so Rf loads both modes alike
        }
        Cd    {w 4e-6 l 4e-6}      540   60 36 {
            Cdp, Cdn base common-mode damper: 4 x 4 um (24.6 fF) each, small enough to keep
            the differential input match low-Q
        }
        Rd    {w 2e-6 l 0.8e-6}    100  290 44 {
            Rd 2 x 0.8 um, 138 ohm: near the reactance of the two damper caps in parallel
            around 20 GHz
        }
    }

    devices {
        Rfp   resistor   Rf       0   -40  0 1
        Rfn   resistor   Rf     400   -40  0 0
        Cdec  capacitor  Cdec   200   -40  0 0
        Cdp   capacitor  Cd       0    90  0 0
        Cdn   capacitor  Cd     400    90  0 0
        Rd    resistor   Rd     200   220  0 0
    }

    # BIAS RAIL
    wire vbias {-120 -100} {0 -100} {200 -100} {400 -100}
    foreach point {Rfp.P Cdec.c0 Rfn.P} {
        wire vbias [column $point -100] $point
    }
    label Cdec.c1 vss

    # BASE FEEDS
    foreach resistor {Rfp Rfn} capacitor {Cdp Cdn} net {bp bn} end {-60 460} {
        set node [column $resistor.M 30]
        wire $net $resistor.M $node $capacitor.c0
        wire $net $node [list $end 30]
    }

    # DAMPER
    wire damp Cdp.c1 {0 160} {200 160} {400 160} Cdn.c1
    wire damp {200 160} Rd.P
    label {200 160} damp
    label Rd.M vss
}

cell remneut_mirror {
    ports {
        ipin   -120  -160  0 0  vbias
        iopin  -120   560  0 0  vss
    }

    sizes {
        QR  {Nx 1}              -420 380 34 {
            QR: one unit of the pair, same Vbe at 1/8 of a side's current
        }
        Rm  {w 0.5e-6 l 10e-6}  -340  60 32 {
            Rm1..Rm8: Rm = 8 Rf as eight Rf segments in series, same base-current drop as Rf
            carries for eight units
        }
        Cff {w 5e-6 l 5e-6}     -620 -60 32 {
            Cff 5 x 5 um, 41 fF across Rm: bypasses the pole of Rm with the base of QR,
            which left the mirror loop 94 % overshoot at fast_cold on the extracted core
        }
    }

    devices {
        QR   npn       QR  -300   300  0 0
        Cff  capacitor Cff -440   60  0 0
        Rm1  resistor  Rm     0   -60  0 0
        Rm2  resistor  Rm     0    40  0 0
        Rm3  resistor  Rm     0   140  0 0
        Rm4  resistor  Rm     0   240  0 0
        Rm5  resistor  Rm     0   340  0 0
        Rm6  resistor  Rm     0   440  0 0
        Rm7  resistor  Rm     0   540  0 0
        Rm8  resistor  Rm     0   640  0 0
    }

    # RESISTOR CHAIN
    wire vbias {-120 -160} {0 -160} Rm1.P
    for {set k 1} {$k < 8} {incr k} {
        wire m$k Rm$k.M Rm[expr {$k + 1}].P
        label Rm$k.M m$k
    }
    label Rm8.M base

    # SPEED-UP CAPACITOR
    label Cff.c0 vbias
    label Cff.c1 base

    # REFERENCE UNIT
    label QR.B base
    lassign [pin QR.C] x y
    set stub [list $x [expr {$y - 20}]]
    wire vbias QR.C $stub
    label $stub vbias right
    wire vss QR.S QR.E
    label QR.E vss right
}

cell remneut_match_in {
    ports {
        ipin   -360    0  0 0  rfp
        ipin   -360  340  0 0  rfn
        opin    760  180  0 0  bp
        opin    760  520  0 0  bn
        iopin  -360  640  0 0  vss
    }

    sizes {
        Csh  {w 11.5e-6 l 11.5e-6}  -340   60 32 {
            Cshp, Cshn shunt 11.5 x 11.5 um, 200 fF: with Lin, transforms the 50 ohm port
            down to the base resistance
        }
        Cb   {w 20e-6 l 20e-6}       140 -110 34 {
            Cbp, Cbn DC block 20 x 20 um, 603 fF: -11 ohm at 24 GHz, absorbed into Lin
        }
        Lin  {l 590p}                480   90 34 {
            Lp, Ln: Lin 590 pH, Q 12, series-resonates the extracted base capacitance a
            little above 24 GHz, so the slow corners stay matched
        }
    }

    devices {
        Cshp  capacitor  Csh     0    30  0 0
        Cshn  capacitor  Csh     0   370  0 0
        Cbp   capacitor  Cb    200    30  0 0
        Cbn   capacitor  Cb    200   370  0 0
        Lp    coil       Lin   400   120  0 0
        Ln    coil       Lin   400   460  0 0
    }

    # SIDES
    foreach side {p n} y {0 340} {
        set node [list 200 [expr {$y + 90}]]
        set output [expr {$y + 180}]
        wire rf$side [list -360 $y] Csh$side.c0 Cb$side.c0
        label Csh$side.c1 vss
        wire x$side Cb$side.c1 $node L$side.a
        label $node x$side
        wire b$side L$side.b [list 400 $output] [list 760 $output]
    }
}

cell remneut_match_out {
    ports {
        ipin   -360    0  0 0  cp
        ipin   -360  300  0 0  cn
        opin    860  -90  0 0  rfp
        opin    860  390  0 0  rfn
        iopin  -360  440  0 0  vdd
        iopin  -360  480  0 0  vss
    }

    sizes {
        L   {lh 53p k 0.6}         -300 -150 36 {
            L 2 x 53 pH, k 0.6: tunes the extracted collector capacitance and the damper caps to
            24.1 GHz, Q 12 differential
        }
        Cv  {w 30e-6 l 30e-6}      -360  170 22 {
            Cv centre-tap decoupling 30 x 30 um, 1.35 pF
        }
        Cd  {w 16e-6 l 16e-6}       100 -150 34 {
            Cdp, Cdn collector common-mode damper: 16 x 16 um (387 fF) each, tuned out
            differentially by the coil
        }
        Rl  {w 2e-6 l 0.6e-6}       400 -150 34 {
            Rl load 2 x 0.6 um, 113 ohm across the collectors: holds Sdd21 near 15.4 dB at
            0.94 mA a unit rather than the 25 dB of the bare network, for isolation margin
            at the lot skews
        }
        Rd  {w 4e-6 l 0.4e-6}       180  340 36 {
            Rd 4 x 0.4 um, 43 ohm: the cmloop figure moves by 0.3 dB only between 43 and
            80 ohm
        }
        Cs  {w 20e-6 l 20e-6}       740  -40 26 {
            Csp, Csn output DC block 20 x 20 um, 603 fF
        }
    }

    devices {
        L    coil_ct    L      0   150  0 0
        Cv   capacitor  Cv  -120   210  0 0
        Rl   resistor   Rl   440   150  0 0
        Cdp  capacitor  Cd   160    60  0 0
        Cdn  capacitor  Cd   160   240  2 0
        Rd   resistor   Rd   280   180  0 0
        Csp  capacitor  Cs   720   -30  2 0
        Csn  capacitor  Cs   720   330  0 0
    }

    # COLLECTOR RAILS
    foreach net {cp cn} output {rfp rfn} y {0 300} outputY {-90 390} \
            coil {L.a L.b} damper {Cdp.c0 Cdn.c0} load {Rl.P Rl.M} block {Csp Csn} {
        set taps [list [column $coil $y] [column $damper $y] [column $load $y]]
        wire $net [list -360 $y] {*}$taps $block.c0
        foreach tap $taps point [list $coil $damper $load] {
            wire $net $tap $point
        }
        wire $output $block.c1 [list 720 $outputY] [list 860 $outputY]
    }

    # CENTRE TAP
    wire vdd L.ct {-120 150} Cv.c0
    label {-120 150} vdd
    label Cv.c1 vss

    # DAMPER
    wire damp Cdp.c1 {160 150} Cdn.c1
    wire damp {160 150} Rd.P
    label {160 150} damp
    label Rd.M vss
}
