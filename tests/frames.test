# Tests of the frame-record figures in benches/frames.tcl
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches frames.tcl]
set cases [file join $here cases frames]

proc case {name} {
    return [file join $::cases $name.csv]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Known answers
test autorange-exact {exact readings and one 6.25 % low at gain 64} -body {
    set figures [frames::figures autorange [case exact_and_high] [case power]]
    list [dict get $figures code_errors] \
        [near [dict get $figures max_err_pct] 6.25 1e-6] \
        [near [dict get $figures min_out_pct] 66.6667 1e-3] \
        [near [dict get $figures max_out_pct] 72.0 1e-6] \
        [near [dict get $figures power_mw] 1.702 1e-9]
} -result {0 1 1 1 1}

test autorange-order {the worst error and extremes do not depend on the row order} -body {
    set figures [frames::figures autorange [case high_first] [case power]]
    list [near [dict get $figures max_err_pct] 6.25 1e-6] \
        [near [dict get $figures min_out_pct] 66.6667 1e-3] \
        [near [dict get $figures max_out_pct] 72.0 1e-6]
} -result {1 1 1}

test mim-density {readings use the corner's MIM density} -body {
    set figures [frames::figures autorange [case slow_mim] [case power]]
    near [dict get $figures max_err_pct] 0.0 1e-3
} -result 1

test charge-sign {an output above VREF reads as a negative charge} -body {
    set row [dict create vref_v 2.0 out_v 2.1 cmim 1.0]
    near [frames::charge_pc $row 0] -0.01875 1e-9
} -result 1

test codes {a wrong code and an undecided bit are both code errors} -body {
    dict get [frames::figures autorange [case wrong_codes] [case power]] code_errors
} -result 2

test swing-gain {gain at 12 pC against 3 pC at OUT, the integrator and the PGA} -body {
    set figures [frames::figures swing [case swing] [case swing_stages]]
    list [near [dict get $figures gain_dev_pct] 1.0 1e-6] \
        [near [dict get $figures int_gain_dev_pct] 1.2 1e-6] \
        [near [dict get $figures pga_gain_dev_pct] 2.0 1e-6]
} -result {1 1 1}

test swing-order {the swing figures do not depend on the frame order} -body {
    set figures [frames::figures swing [case swing_low_first] [case swing_low_first_stages]]
    list [near [dict get $figures gain_dev_pct] 1.0 1e-6] \
        [near [dict get $figures int_gain_dev_pct] 1.2 1e-6] \
        [near [dict get $figures pga_gain_dev_pct] 2.0 1e-6]
} -result {1 1 1}

test overrange {a missing OVR is a code error; clip classification against 0.9 FS} -body {
    set figures [frames::figures frames [case overrange]]
    list [dict get $figures code_errors] [dict get $figures ovr_clip_errors] \
        [near [dict get $figures max_err_pct] 0.0434783 1e-5]
} -result {1 1 1}

test clipped-alone {a lone clipped overrange frame gives OVR figures and no charge error} -body {
    set figures [frames::figures frames [case clipped_only]]
    list [dict get $figures code_errors] [dict get $figures ovr_clip_errors] [dict exists $figures max_err_pct]
} -result {0 0 0}

test clipped-alone-not-past {a lone clipped frame that stays within 0.9 FS is a clip error} -body {
    set figures [frames::figures frames [case clipped_within]]
    dict get $figures ovr_clip_errors
} -result 1

test dark-alone {a run whose only frame has no charge has nothing to read} -body {
    frames::figures frames [case dark_only]
} -returnCodes error -result {no frame with a charge to read}

test gain64-alone {a lone gain-64 frame gives no lowest output below gain 64} -body {
    set figures [frames::figures autorange [case gain64_only] [case power]]
    list [dict exists $figures min_out_pct] [near [dict get $figures max_out_pct] 67.5 1e-6]
} -result {0 1}

test settled {0.04 % and 0.017 % from the final values pass} -body {
    frames::check_settled [case settled]
} -result {}

foreach {name message} {
    bias_late "master current not settled at the first CDS sample: 0.4 %"
    vcmi_late "V_CMI not settled at the first CDS sample: 0.167 %"
    no_bias "master current has no value at the end of the window"
    no_such_file "missing"
    not_a_number "no column"
} {
    test settle-fails-$name "power-up not settled or unreadable ($name) fails" -body {
        frames::check_settled [case $name]
    } -returnCodes error -match glob -result "*$message*"
}

test first-frame {OUT of the later frame minus the first, in mV and of FS, in either row order} -body {
    set result {}
    foreach name {first first_later_listed_first} {
        set figures [frames::figures first [case $name]]
        lappend result [dict get $figures range] \
            [near [dict get $figures out_diff_mv] 6.0 1e-6] \
            [near [dict get $figures out_diff_fs_pct] 0.5 1e-6] \
            [near [dict get $figures out_first_v] 1.0 1e-9]
    }
    set result
} -result {0 1 1 1 0 1 1 1}

# Inputs that must fail
foreach {name message} {
    read_after_end "read after the simulation ended"
    short_line "16 expected"
    not_a_number "is not a number"
    missing_column "no column"
    header_only "no record"
    no_such_file "missing"
} {
    test fails-$name "a bad record set ($name) fails" -body {
        frames::figures autorange [case $name] [case power]
    } -returnCodes error -match glob -result "*$message*"
}

foreach {name message} {
    swing_stages_short "2 frames"
    swing_stages_swapped "does not match"
    swing_stages_no_pga "no column pga_amplified_v"
    no_such_file "missing"
} {
    test fails-swing-$name "a bad stage record set ($name) fails" -body {
        frames::figures swing [case swing] [case $name]
    } -returnCodes error -match glob -result "*$message*"
}

foreach {name message} {
    first_other_charge "different charges"
    first_other_range "range 0, the later one 1"
    first_not_valid "not valid"
    swing_two_zero "two frames, not 4"
} {
    test fails-first-$name "a bad first-frame record set ($name) fails" -body {
        frames::figures first [case $name]
    } -returnCodes error -match glob -result "*$message*"
}

test fails-mode {an unknown mode fails} -body {
    frames::figures sweep [case exact_and_high]
} -returnCodes error -result "unknown mode sweep"

set failed [expr {$::tcltest::numTests(Failed)}]
set passed [expr {$::tcltest::numTests(Passed)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
