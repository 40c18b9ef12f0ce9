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
proc reference {gm {r1 1e6} {r2 1e4}} {
    set pi [expr {acos(-1)}]
    set low 10
    set high 1e9
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        set w [expr {2 * $pi * $middle}]
        set g2 [expr {1 / $r2}]
        set gain [loop::div [list [expr {$gm * $g2}] 0] \
            [loop::sub [loop::mul [list [expr {1 / $r1 + $g2}] [expr {$w * 1e-12}]] [list $g2 [expr {$w * 10e-12}]]] \
            [list [expr {$g2 * $g2}] 0]]]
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

# A loop whose feedback is positive reads 180 deg less than the same loop with the sign it should
# have, so its margin is negative
test positive-feedback {gm -1 mS: -123.9 deg at 11.9 MHz} -body {
    lassign [reference 1e-3] pm fu
    set margin [measured positive]
    list [near [dict get $margin pm_deg] [expr {$pm - 180}] 0.5] \
        [near [dict get $margin ugb_hz] $fu [expr {0.02 * $fu}]] [near [expr {$pm - 180}] -123.9 0.1]
} -result {1 1 1}

test positive-feedback-double {gm -2 mS: -137.6 deg} -body {
    lassign [reference 2e-3] pm fu
    set margin [measured positive_double]
    list [near [dict get $margin pm_deg] [expr {$pm - 180}] 0.5] [near [expr {$pm - 180}] -137.6 0.1]
} -result {1 1}

# With the first pole far below the sweep, T starts near -90 deg, or near +90 deg with the sign swapped
test slow-pole {R1 of 1 Tohm: 55.7 deg at 12.0 MHz, as the closed form} -body {
    lassign [reference 1e-3 1e12] pm fu
    set margin [measured slow]
    list [near [dict get $margin pm_deg] $pm 0.5] [near [dict get $margin ugb_hz] $fu [expr {0.02 * $fu}]] \
        [near $pm 55.7 0.1]
} -result {1 1 1}

test slow-pole-positive {the same with gm -1 mS: -124.3 deg} -body {
    lassign [reference 1e-3 1e12] pm fu
    set margin [measured positive_slow]
    near [dict get $margin pm_deg] [expr {$pm - 180}] 0.5
} -result 1

# Two poles far below the sweep: T starts near -180 deg, or near 0 deg with the sign swapped, and the
# slope of |T| tells the two apart
test two-integrators {R1 and R2 of 1 Tohm: 0.01 deg at 1.59 kHz, as the closed form} -body {
    lassign [reference 1e-3 1e12 1e12] pm fu
    set margin [measured integrators]
    list [near [dict get $margin pm_deg] $pm 0.5] [near [dict get $margin ugb_hz] $fu [expr {0.02 * $fu}]] \
        [near $pm 0.012 0.005] [near $fu 1.59e3 10]
} -result {1 1 1 1}

test two-integrators-positive {the same with gm -1 mS: -180 deg} -body {
    lassign [reference 1e-3 1e12 1e12] pm fu
    set margin [measured integrators_positive]
    near [dict get $margin pm_deg] [expr {$pm - 180}] 0.5
} -result 1

test no-crossing {a loop gain of 0.5 never reaches 1 and fails} -body {
    measured weak
} -returnCodes error -match glob -result "*never falls through 1*"

test no-crossing-positive {a loop gain of -0.5 fails as well} -body {
    measured weak_positive
} -returnCodes error -match glob -result "*never falls through 1*"

test small-peak {a loop gain that peaks below 10 fails} -body {
    loop::margin {10 100 1000} {{5 0} {2 -1} {0.5 -0.5}}
} -returnCodes error -match glob -result "*not large where it peaks*"

test frequencies-fall {frequencies that do not rise fail} -body {
    loop::margin {10 100 100} {{50 0} {20 -10} {0.5 -0.5}}
} -returnCodes error -match glob -result "frequencies do not rise*"

# Hold current over gm
test transconductance {gm of 1 mS and 2 mS, whatever the sign} -body {
    set result {}
    foreach case {negative double positive} {
        lassign [lindex [loop::transconductance {*}[loop::responses $plot $case]] 0] re im
        lappend result [format %.4g [expr {hypot($re, $im) * 1e3}]]
    }
    set result
} -result {1 2 1}

test hold-error {0.5 uA over 1 mS is 500 uV, and over 2 mS 250 uV} -body {
    list [near [loop::hold_error $plot negative] 500e-6 1e-6] [near [loop::hold_error $plot double] 250e-6 1e-6]
} -result {1 1}

test hold-error-limit {2 uA over 1 mS is 2 mV, past the limit} -body {
    loop::hold_error $plot positive
} -returnCodes error -result "positive: the operating point is 2 mV of input from an equilibrium"

test hold-missing {a case without its hold current fails} -body {
    loop::hold_error $plot weak
} -returnCodes error -result "no vector weak_hold"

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
