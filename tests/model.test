# Tests of the channel model's readers and known answers, and of the characterisation's fits
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts model_fit.tcl]
set cases [file join $here cases model]
set work [file join $root build tests model]
set model [file join $root build model kobalt_span_model]
file mkdir $work

# Runs the model; returns its exit status and what it printed
proc run_model {params frames} {
    set records [file join $::work records.csv]
    file delete -force $records
    set status [catch {exec $::model +params=[file join $::cases $params] +frames=[file join $::cases $frames] \
        +records=$records 2>@1} output]
    return [list $status $output]
}

proc records {} {
    model_fit::read_table [file join $::work records.csv] {frame charge_pc range ovr out_v vref_v}
}

# Bad inputs stop the model and name the entry
test missing-entry {a params file without sh_c fails and names it} -body {
    lassign [run_model missing_entry.params known_answer.csv] status output
    list $status [regexp {missing parameter sh_c} $output]
} -result {1 1}

test unknown-entry {a params file with an unknown name fails and names it} -body {
    lassign [run_model unknown_entry.params known_answer.csv] status output
    list $status [regexp {unknown parameter int_gain} $output]
} -result {1 1}

test non-numeric-entry {a params file with a garbled number fails and names the entry} -body {
    lassign [run_model non_numeric.params known_answer.csv] status output
    list $status [regexp {parameter int_a1 is not a number: '0.0.1'} $output]
} -result {1 1}

test missing-params {a params file that is not there fails} -body {
    lassign [run_model no_such.params known_answer.csv] status output
    list $status [regexp {cannot open params file} $output]
} -result {1 1}

test missing-column {a frames file without frange fails and names it} -body {
    lassign [run_model nominal.params missing_column.csv] status output
    list $status [regexp {no column frange} $output]
} -result {1 1}

test non-numeric-charge {a frames file with a garbled charge fails and names it} -body {
    lassign [run_model nominal.params non_numeric.csv] status output
    list $status [regexp {charge_pc is not a number: '0.16x'} $output]
} -result {1 1}

# Known answers with the nominal parameters: 0.162 pC in the window at gain 64 gives
# 2.000 - 8 x 0.162 pC / 1.5 pF = 1.136 V in range 0, 9.6 pC at gain 1 gives 2.000 - 9.6 pC / 12 pF = 1.200 V
# in range 7, LED-timed light reads as steady light, and 2.592 pC forced into range 5 gives
# 2.000 - 4 x 2.592 pC / 12 pF = 1.136 V.
test known-answer {OUT and RANGE of four frames of the nominal model} -body {
    lassign [run_model nominal.params known_answer.csv] status output
    if {$status} { error $output }
    set result {}
    foreach row [records] expected {{0 1.136} {7 1.200} {0 1.136} {5 1.136}} {
        lassign $expected range out
        lappend result [expr {[dict get $row range] == $range && abs([dict get $row out_v] - $out) < 0.5e-3
            && [dict get $row ovr] == 0 && [dict get $row vref_v] == 2.0}]
    }
    set result
} -result {1 1 1 1}

# Fits against known curves
test compression-fit {gain, quadratic term and offset of y = 3 mV + 1.25 x (1 - 0.04 x) come back} -body {
    set xs {0.0 0.1 0.35 0.6 1.1}
    set ys {}
    foreach x $xs { lappend ys [expr {3e-3 + 1.25 * $x * (1 - 0.04 * $x)}] }
    lassign [model_fit::compression $xs $ys] gain quadratic offset residual
    list [expr {abs($gain - 1.25) < 1e-9}] [expr {abs($quadratic - 0.04) < 1e-9}] \
        [expr {abs($offset - 3e-3) < 1e-12}] [expr {$residual < 1e-12}]
} -result {1 1 1 1}

test compression-fit-sign {a falling curve gives a negative gain, not a positive one} -body {
    set xs {0.0 -0.1 -0.5 -1.0}
    set ys {}
    foreach x $xs { lappend ys [expr {-8.0 * $x * (1 - 0.01 * $x)}] }
    lassign [model_fit::compression $xs $ys] gain quadratic
    list [expr {abs($gain + 8.0) < 1e-9}] [expr {abs($quadratic - 0.01) < 1e-9}]
} -result {1 1}

test invert {the charge for a rise on the integrator's curve comes back} -body {
    set capacitance 1.5e-12
    set charge 0.5e-12
    set rise [expr {$charge / $capacitance * (1 - 0.02 * $charge / $capacitance)}]
    expr {abs([model_fit::invert $rise $capacitance 0.02] / $charge - 1) < 1e-12}
} -result 1

test too-few-points {two points do not fit three coefficients} -body {
    model_fit::compression {0.0 1.0} {0.0 1.0}
} -returnCodes error -match glob -result {fit: 2 points for 3 coefficients}

# Garbled ngspice output fails
test clean-log {a log of a run that ended passes} -body {
    model_fit::check_log [file join $cases clean.log]
} -result {}

test timestep-log {a log of a run stopped by a too small timestep fails} -body {
    model_fit::check_log [file join $cases timestep.log]
} -returnCodes error -match glob -result {timestep.log: doAnalyses: TRAN:  Timestep too small*}

test stopped-run-log {a stopped run whose measures failed after it names the timestep} -body {
    model_fit::check_log [file join $cases stopped_measures.log]
} -returnCodes error -match glob -result {stopped_measures.log: doAnalyses: TRAN:  Timestep too small*}

test garbled-table {a measure written as nan fails and names the field} -body {
    model_fit::read_table [file join $cases garbled.csv] {code v1 v2 acquired}
} -returnCodes error -match glob -result {*garbled.csv line 3: v2 is not a number: '-nan'}

test missing-table {a table that was never written fails} -body {
    model_fit::read_table [file join $cases no_such.csv] {code}
} -returnCodes error -match glob -result {no table *}

# The characterisation refuses bad arguments and a run outside signoff before it simulates anything
proc characterise {args} {
    set status [catch {exec tclsh [file join $::root scripts characterise.tcl] {*}$args 2>@1} output]
    return [list $status [lindex [split $output \n] 0]]
}

test characterise-bad-supply {a supply that is not a number fails and names the option} -body {
    characterise [file join $work characterised] -vdd 3.3V
} -result {1 {characterise: -vdd needs a number, not '3.3V'}}

test characterise-unknown-option {an unknown option fails and names it} -body {
    characterise [file join $work characterised] -volts 3.3
} -result {1 {characterise: unknown option -volts}}

test characterise-outside-signoff {without the corner's header the script fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set result [characterise [file join $work characterised]]
    array set ::env $saved
    set result
} -result {1 {characterise: SIGNOFF_HEADER is not set; run inside a signoff command bench}}

set failed [expr {$::tcltest::numTests(Failed)}]
set passed [expr {$::tcltest::numTests(Passed)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
