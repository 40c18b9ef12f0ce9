# Tests of the command benches' deck runs and model frames (benches/measure/spice.tcl and model.tcl)
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches measure spice.tcl]
source [file join $root benches measure model.tcl]
set cases [file join $here cases benches]
set work [file join $root build tests benches]
file mkdir $work

proc case {name} {
    return [file join $::cases $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc record {charge range out_v {vref_v 2.0}} {
    dict create charge_pc $charge range $range out_v $out_v vref_v $vref_v
}

# ngspice logs
test log-clean {a clean log shows no failure} -body {
    spice::log_failure [spice::read_file [case clean.log]]
} -result {}

test log-timestep {a stop on timestep too small} -body {
    spice::log_failure [spice::read_file [case timestep.log]]
} -match glob -result {doAnalyses: TRAN:  Timestep too small*}

test log-measure {a failed measure} -body {
    spice::log_failure [spice::read_file [case measure.log]]
} -result {Error: measure  out_v  find(AT) : out of interval}

test log-netlist {a netlist error} -body {
    spice::log_failure [spice::read_file [case netlist.log]]
} -result {Error on line 12 :}

# Run end
test end-full {a run that reached its end time} -body {
    spice::check_end [case end_full.csv]
} -result {}

test end-early {a run that ended early} -body {
    spice::check_end [case end_early.csv]
} -returnCodes error -result {the run ended at 2.1376e-05 s, before its end time 3.495e-05 s}

test end-garbled {an end file without the requested end} -body {
    spice::check_end [case end_short.csv]
} -returnCodes error -match glob -result {*holds no run end and requested end}

test end-missing {no end file} -body {
    spice::check_end [case end_none.csv]
} -returnCodes error -match glob -result {missing *end_none.csv}

# Decks
test deck-written {includes inlined, header and cells included, parameter set, program linked, end check added} -body {
    set deck [spice::read_file [spice::write_deck tests/cases/benches/deck.sp $root $work /run/header.spice \
        /run/cells.spice {charge_pc 0.162}]]
    list [lindex [split $deck "\n"] 0] \
        [string first ".include /run/header.spice\n.include /run/cells.spice\n.param charge_pc=0.162" $deck] \
        [expr {[string first "r1 a 0 1k" $deck] > 0}] [expr {[string first {sim_args=["./program.vvp"]} $deck] > 0}] \
        [file type [file join $work program.vvp]] [string first {$ROOT} $deck] \
        [regexp {echo "\$&run_end,\$&tend" > end.csv\n\.endc\n\.end\n$} $deck]
} -result {{Test deck} 10 1 1 link -1 1}

test deck-root {a deck that names $ROOT elsewhere fails} -body {
    spice::write_deck tests/cases/benches/root_outside.sp $root $work /h /n {}
} -returnCodes error -match glob -result {*names $ROOT outside an .include or a .vvp path}

test deck-end {a deck without .end fails} -body {
    spice::write_deck tests/cases/benches/no_end.sp $root $work /h /n {}
} -returnCodes error -match glob -result {*does not finish with .end}

# Sweep charges
test sweep-covered {16 log-spaced charges cover every range at each corner's MIM density} -body {
    set charges [model::log_spaced 0.05 12.0 16]
    foreach cmim {0.9 1.0 1.1} {
        model::check_covered $charges $cmim
    }
    list [llength $charges] [near [lindex $charges 0] 0.05 1e-12] [near [lindex $charges end] 12.0 1e-9]
} -result {16 1 1}

test sweep-gap {15 charges leave range 4 empty at tt} -body {
    model::check_covered [model::log_spaced 0.05 12.0 15] 1.0
} -returnCodes error -result {no charge between 1.19 and 1.62 pC (range 4)}

# Sweep figures
test sweep-figures {lowest below gain 64 and highest of all} -body {
    set figures [model::sweep_figures [list [record 0.1 0 0.8] [record 0.3 1 1.1] [record 5.0 6 1.4]] 1.0]
    list [near [dict get $figures min_out_pct] 50.0 1e-9] [near [dict get $figures max_out_pct] 100.0 1e-9]
} -result {1 1}

test sweep-order {the figures do not depend on the frame order} -body {
    set figures [model::sweep_figures [list [record 5.0 6 1.4] [record 0.3 1 1.1] [record 0.1 0 0.8]] 1.0]
    list [near [dict get $figures min_out_pct] 50.0 1e-9] [near [dict get $figures max_out_pct] 100.0 1e-9]
} -result {1 1}

test sweep-pushed {a gain-64 charge read in range 1 counts below gain 64} -body {
    set figures [model::sweep_figures [list [record 0.1 1 1.9] [record 0.3 1 1.1]] 1.0]
    near [dict get $figures min_out_pct] 8.33333 1e-5
} -result 1

test sweep-mim {a charge's designed range follows the MIM density} -body {
    list [model::designed_range 1.5 1.0] [model::designed_range 1.5 0.9]
} -result {4 5}

# Model frames and records
test boundary-frames {both sides of the seven boundaries with both lights} -body {
    set frames [model::boundary_frames 1.0]
    list [llength $frames] [lsort -unique [lmap frame $frames {
        expr {[dict get $frame frange] - [dict get $frame boundary]}
    }]] [dict get [lindex $frames 12] charge_pc]
} -result {28 {0 1} 1.08}

test forced-range {a forced frame read in another range fails} -body {
    set path [file join $work forced.csv]
    set handle [open $path w]
    puts $handle "frame,charge_pc,light,force,frange,range,ovr,out_v,vref_v\n0,1.08,steady,1,3,4,0,1.2,2.0"
    close $handle
    model::read_records $path [list [dict create charge_pc 1.08 light steady force 1 frange 3]]
} -returnCodes error -match glob -result {*record 0: forced range 3 read as range 4}

set failed [expr {$::tcltest::numTests(Failed)}]
set passed [expr {$::tcltest::numTests(Passed)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
