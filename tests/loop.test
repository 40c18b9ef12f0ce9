# Tests of the loop gain, phase margin, open-loop gain and worst cases in benches/measure/loop.tcl
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches measure loop.tcl]
set cases [file join $here cases loop]
set work [file join $root build tests loop]
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ngspice runs in the test folder so that loop.raw lands there
file delete [file join $work loop.raw]
set previous [pwd]
cd $work
catch {exec ngspice -b [file join $cases two_pole.sp] >[file join $work two_pole.log] 2>@1}
cd $previous
set plot [raw::open_file [file join $work loop.raw]]
set frequencies [loop::frequencies $plot]

# Reference: the network's loop gain in closed form, its crossing found by bisection
proc reference {gm} {
    set pi [expr {acos(-1)}]
    set low 1e3
    set high 1e9
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        set w [expr {2 * $pi * $middle}]
        set gain [loop::div [list [expr {$gm * 1e-4}] 0] \
            [loop::sub [loop::mul [list 1.01e-4 [expr {$w * 1e-12}]] [list 1e-4 [expr {$w * 10e-12}]]] {1e-8 0}]]
        if {hypot([lindex $gain 0], [lindex $gain 1]) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list [expr {180 + atan2([lindex $gain 1], [lindex $gain 0]) * 180 / $pi}] $middle]
}

proc measured {case} {
    loop::margin $::frequencies [loop::loop_gain {*}[loop::responses $::plot $case]]
}

test two-pole {gm 1 mS: 56.1 deg at 11.9 MHz, as the closed form} -body {
    lassign [reference 1e-3] pm fu
    set margin [measured negative]
    list [near [dict get $margin pm_deg] $pm 0.5] [near [dict get $margin ugb_hz] $fu [expr {0.02 * $fu}]] \
        [near $pm 56.1 0.1]
} -result {1 1 1}

test two-pole-double {twice the gm: 42.4 deg, so a factor of 2 in the loop gain shows} -body {
    lassign [reference 2e-3] pm fu
    set margin [measured double]
    list [near [dict get $margin pm_deg] $pm 0.5] [near [dict get $margin ugb_hz] $fu [expr {0.02 * $fu}]]
} -result {1 1}

test open-loop {gm over the output conductance with the summing node held: 19.91 dB} -body {
    set gain [lindex [loop::open_loop_gain {*}[loop::responses $plot negative]] 0]
    near [loop::gain_db $gain] [expr {20 * log10(1e-3 / 1.01e-4)}] 0.01
} -result 1

test positive-feedback {a loop with the sign swapped fails} -body {
    measured positive
} -returnCodes error -match glob -result "*not large and positive*"

test no-crossing {a loop gain that never reaches 1 fails} -body {
    measured weak
} -returnCodes error -match glob -result "*never falls through 1*"

# Worst cases in both orders
test worst-orders {the smallest figure wins whatever the order} -body {
    list [loop::worst {a 70.0 b 60.0 c 80.0} {a b c}] [loop::worst {a 60.0 b 70.0 c 80.0} {c b a}] \
        [loop::worst {a 61.0 b 70.0 c 59.5} {a b c}]
} -result {60.0 60.0 59.5}

test worst-missing {a worst of a figure that is not there fails} -body {
    loop::worst {a 70.0} {a b}
} -returnCodes error -result "no figure b"

test worst-empty {a worst of nothing fails} -body {
    loop::worst {a 70.0} {}
} -returnCodes error -result "no figure to take the worst of"

# Garbled and missing inputs
test fails-missing {a missing raw file fails} -body {
    loop::figures [file join $work none.raw]
} -returnCodes error -match glob -result "missing*"

test fails-case {a raw file without the bench's cases fails} -body {
    loop::figures [file join $work loop.raw]
} -returnCodes error -match glob -result "no vector *"

test fails-truncated {a truncated raw file fails} -body {
    set handle [open [file join $work loop.raw] rb]
    set data [read $handle]
    close $handle
    set handle [open [file join $work truncated.raw] wb]
    puts -nonewline $handle [string range $data 0 end-100]
    close $handle
    raw::open_file [file join $work truncated.raw]
} -returnCodes error -match glob -result "*truncated or garbled*"

test fails-nan {an impedance that is not a number fails} -body {
    loop::loop_gain {{1 0}} {{NaN 0}} {{0 0}} {{1 0}}
} -returnCodes error -match glob -result "*not a finite number*"

test fails-real-plot {a plot that is not an AC analysis fails} -body {
    set handle [open [file join $work real.raw] wb]
    puts -nonewline $handle "Title: t\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\nBinary:\n"
    puts -nonewline $handle [binary format q 1.0]
    close $handle
    loop::frequencies [raw::open_file [file join $work real.raw]]
} -returnCodes error -result "not an AC analysis"

set failed [expr {$::tcltest::numTests(Failed)}]
set passed [expr {$::tcltest::numTests(Passed)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
