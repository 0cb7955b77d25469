package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc coil_figures {root} {
    set log [exec ngspice -b [file join $root benches coil_q.spice] 2>@1]
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(q_\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {q_single q_diff q_common} {
        if {![dict exists $figures $name]} {
            error "coil_q.spice printed no $name"
        }
    }
    return $figures
}

test coil-single-q {single coil has Q 12 at 24.125 GHz} -body {
    format %.2f [dict get [coil_figures $root] q_single]
} -result 12.00

test coil-differential-q {centre-tapped coil has differential Q 12} -body {
    format %.2f [dict get [coil_figures $root] q_diff]
} -result 12.00

# common-mode Q is 12 (1 - k) / (1 + k), 3.0 at k = 0.6
test coil-common-q {centre-tapped coil common-mode Q} -body {
    format %.2f [dict get [coil_figures $root] q_common]
} -result 3.00

cleanupTests
