# Tests of the model's agreement with a transistor frame in benches/measure/agree.tcl
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches measure agree.tcl]
set cases [file join $here cases agree]

proc case {name} {
    return [file join $::cases $name.csv]
}

proc agree_pct {frames records} {
    dict get [agree::figures [case $frames] [case $records]] agree_err_pct
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Known answers, 6 mV apart or 0.5 % of FS in either order
test known {OUT 1.137 V on transistors and 1.131 V on the model} -body {
    near [agree_pct frames_gain64 records_low] 0.5 1e-9
} -result 1

test swapped {the same pair the other way round} -body {
    near [agree_pct frames_gain64_low records_high] 0.5 1e-9
} -result 1

test equal {equal outputs agree to zero} -body {
    near [agree_pct frames_gain64 records_high] 0.0 1e-12
} -result 1

# Range codes
test range-model {a model frame in another range fails, naming both codes} -body {
    agree_pct frames_gain64 records_range4
} -returnCodes error -result {range codes differ: transistor 0, model 4}

test range-transistor {the swapped pair of codes fails too} -body {
    agree_pct frames_range4 records_high
} -returnCodes error -result {range codes differ: transistor 4, model 0}

test range-undecided {an undecided transistor RANGE fails} -body {
    agree_pct frames_undecided records_high
} -returnCodes error -result {the transistor frame's RANGE is undecided}

# Missing and garbled records
test missing {no records file} -body {
    agree_pct frames_gain64 records_none
} -returnCodes error -match glob -result {missing */records_none.csv}

test empty {an empty records file} -body {
    agree_pct frames_gain64 records_empty
} -returnCodes error -match glob -result {*has no column frame}

test header-only {a header and no record} -body {
    agree_pct frames_gain64 records_header_only
} -returnCodes error -match glob -result {*holds 0 records for 1 frames}

test two-records {two records for one frame} -body {
    agree_pct frames_gain64 records_two
} -returnCodes error -match glob -result {*holds 2 records for 1 frames}

test not-number {an output that is not a finite number} -body {
    agree_pct frames_gain64 records_not_number
} -returnCodes error -match glob -result {*record 0, out_v: '1.13x' is not a finite number}

test nan {an output of nan} -body {
    agree_pct frames_gain64 records_nan
} -returnCodes error -match glob -result {*record 0, out_v: 'nan' is not a finite number}

test no-output {no out_v column} -body {
    agree_pct frames_gain64 records_no_out
} -returnCodes error -match glob -result {*has no column out_v}

test short-row {a record with a field missing} -body {
    agree_pct frames_gain64 records_short_row
} -returnCodes error -match glob -result {*record 0: 8 fields, 9 expected}

test other-charge {a record of another charge} -body {
    agree_pct frames_gain64 records_other_charge
} -returnCodes error -match glob -result {*record 0: charge 0.2 pC, 0.162 pC asked for}

test other-light {a record of LED-timed light} -body {
    agree_pct frames_gain64 records_other_light
} -returnCodes error -match glob -result {*record 0: light led, steady asked for}

test range-unknown {a range code outside 0 to 7} -body {
    agree_pct frames_gain64 records_range9
} -returnCodes error -match glob -result {*record 0: range 9 is not 0 to 7}

set failed [expr {$::tcltest::numTests(Failed)}]
set passed [expr {$::tcltest::numTests(Passed)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
