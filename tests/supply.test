# Tests of the supply-rejection figures in benches/measure/supply.tcl
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches measure supply.tcl]
set cases [file join $here cases supply]
set work [file join $root build tests supply]
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# Transfers of known size through ngspice, run in the test folder so that the raw files land there
set previous [pwd]
cd $work
catch {exec ngspice -b [file join $cases transfers.sp] >[file join $work transfers.log] 2>@1}
cd $previous

proc run_case {name} {
    file copy -force [file join $::work $name.raw] [file join $::work supply.raw]
    supply::figures [file join $::work supply.raw]
}

# Known answers
test known {21.6 fC/V in the low band; the worst ripple is twice that at the first peak of the weight} -body {
    set figures [run_case known]
    list [near [dict get $figures psr_fc_per_v] 21.6 1e-3] \
        [near [dict get $figures psr_signed_fc_per_v] 21.6 1e-3] \
        [near [dict get $figures ripple_fc_per_v] 43.2 2e-3] \
        [expr {[dict get $figures ripple_hz] > 15e3 && [dict get $figures ripple_hz] < 25e3}]
} -result {1 1 1 1}

test swapped-sign {a transfer of the other sign gives the same size and a negative signed figure} -body {
    set figures [run_case swapped]
    list [near [dict get $figures psr_fc_per_v] 21.6 1e-3] \
        [near [dict get $figures psr_signed_fc_per_v] -21.6 1e-3] \
        [near [dict get $figures ripple_fc_per_v] 43.2 2e-3]
} -result {1 1 1}

test ripple-weight {below 1/(2T) the ripple is weighted by 2 sin(pi f T), not by 2} -body {
    set points {{400.0 10.0 0.0} {1000.0 10.0 0.0}}
    lassign [supply::ripple $points] worst frequency
    list [near $worst [expr {20.0 * sin(acos(-1) * 1000.0 * 25e-6)}] 1e-9] $frequency
} -result {1 1000.0}

test ripple-order {the worst ripple is found whether it lies at the low or the high frequency} -body {
    set result {}
    foreach points {
        {{20000.0 10.0 0.0} {1e6 0.0 30.0}}
        {{20000.0 30.0 0.0} {1e6 0.0 10.0}}
    } {
        lassign [supply::ripple $points] worst frequency
        lappend result [near $worst 60.0 1e-3] [expr {$frequency == 1e6 ? "high" : $frequency == 2e4 ? "low" : $frequency}]
    }
    set result
} -result {1 high 1 low}

# Inputs that must fail
test fails-pole {a transfer that is not flat in the low band fails} -body {
    run_case pole
} -returnCodes error -match glob -result "*not flat and real*"

test fails-truncated {a truncated raw file fails} -body {
    set handle [open [file join $work known.raw] rb]
    set data [read $handle]
    close $handle
    set handle [open [file join $work supply.raw] wb]
    puts -nonewline $handle [string range $data 0 end-8]
    close $handle
    supply::figures [file join $work supply.raw]
} -returnCodes error -match glob -result "*truncated or garbled*"

test fails-missing {a missing transfer fails} -body {
    supply::figures [file join $work none.raw]
} -returnCodes error -match glob -result "missing*"

test fails-no-probe {a raw file without the held charge fails} -body {
    set handle [open [file join $work known.raw] rb]
    set data [read $handle]
    close $handle
    set handle [open [file join $work supply.raw] wb]
    puts -nonewline $handle [string map {"\tv(held)\t" "\tv(other)\t"} $data]
    close $handle
    supply::figures [file join $work supply.raw]
} -returnCodes error -match glob -result "*no vector held*"

test fails-real {a real plot is not an AC transfer} -body {
    set handle [open [file join $work supply.raw] wb]
    puts -nonewline $handle "Title: t\nDate: none\nPlotname: Noise\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
    puts -nonewline $handle "Variables:\n\t0\tfrequency\tfrequency\n\t1\theld\tvoltage\nBinary:\n"
    puts -nonewline $handle [binary format q* {1000.0 21.6}]
    close $handle
    supply::figures [file join $work supply.raw]
} -returnCodes error -match glob -result "*not an AC transfer*"

test fails-nan {a transfer that is not a number fails} -body {
    set handle [open [file join $work supply.raw] wb]
    puts -nonewline $handle "Title: t\nDate: none\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\n"
    puts -nonewline $handle "No. Points: 3\nVariables:\n\t0\tfrequency\tfrequency\n\t1\theld\tvoltage\nBinary:\n"
    foreach {frequency value} {300.0 21.6 500.0 NaN 1000.0 21.6} {
        puts -nonewline $handle [binary format q* [list $frequency 0.0 $value 0.0]]
    }
    close $handle
    supply::figures [file join $work supply.raw]
} -returnCodes error -match glob -result "*not a finite number*"

test fails-few-points {fewer than three points in the low band fail} -body {
    supply::step {{10.0 21.6 0.0} {500.0 21.6 0.0} {1e4 21.6 0.0}}
} -returnCodes error -match glob -result "*fewer than three points*"

set failed [expr {$::tcltest::numTests(Failed)}]
set passed [expr {$::tcltest::numTests(Passed)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
