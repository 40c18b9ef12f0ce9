# Tests of the CDS noise integral and the contribution groups in benches/measure/noise.tcl
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches measure noise.tcl]
set cases [file join $here cases noise]
set work [file join $root build tests noise]
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# Noise plot in ngspice's binary raw format, for made-up spectra
proc write_raw {path names rows {flags real}} {
    set handle [open $path wb]
    puts -nonewline $handle "Title: test\nDate: none\nPlotname: Noise Spectral Density Curves\n"
    puts -nonewline $handle "Flags: $flags\nNo. Variables: [llength $names]\nNo. Points: [llength $rows]\n"
    puts -nonewline $handle "Variables:\n"
    set index 0
    foreach name $names {
        puts -nonewline $handle "\t$index\t$name\tvoltage-density\n"
        incr index
    }
    puts -nonewline $handle "Binary:\n"
    foreach row $rows {
        puts -nonewline $handle [binary format q* $row]
    }
    close $handle
}

# RC networks through ngspice: kT/C through the CDS difference
set kt [expr {1.380649e-23 * 300.15}]
# ngspice runs in the test folder so that its raw files land there
set rc_log [file join $work rc.log]
set previous [pwd]
cd $work
catch {exec ngspice -b [file join $cases rc.sp] >$rc_log 2>@1}
cd $previous

proc rc_columns {name} {
    set plot [raw::open_file [file join $::work $name.raw]]
    raw::columns $plot {frequency onoise_spectrum}
}

proc rc_rms {name} {
    set columns [rc_columns $name]
    noise::cds_rms [dict get $columns frequency] [dict get $columns onoise_spectrum]
}

test rc-slow {RC equal to the CDS period: 2 kT/C (1 - 1/e)} -body {
    near [rc_rms rc_slow] [expr {sqrt(2 * $kt / 1e-12 * (1 - exp(-1)))}] 0.01
} -result 1

test rc-fast {RC far below the CDS period: 2 kT/C} -body {
    near [rc_rms rc_fast] [expr {sqrt(2 * $kt / 1e-12)}] 0.01
} -result 1

# Two samples with different transfers. rc_small has a quarter of rc_fast's capacitance, and both settle
# far within T, so the samples are independent: kT/C for each.
test rc-two-instants {different transfers at the two samples add: kT/1p + kT/0.25p} -body {
    set fast [rc_columns rc_fast]
    set small [rc_columns rc_small]
    near [noise::sampled_rms [dict get $fast frequency] [dict get $fast onoise_spectrum] \
        [dict get $small onoise_spectrum]] [expr {sqrt(5 * $kt / 1e-12)}] 0.01
} -result 1

# The same transfer scaled by 2 at the second sample, with RC equal to T: the samples are correlated by
# exp(-T/RC), so the variance is kT/C (4 + 1 - 4/e).
test rc-scaled-slow {a correlated pair with unequal gains: kT/C (5 - 4/e)} -body {
    set slow [rc_columns rc_slow]
    set doubled {}
    foreach value [dict get $slow onoise_spectrum] {
        lappend doubled [expr {2 * $value}]
    }
    near [noise::sampled_rms [dict get $slow frequency] $doubled [dict get $slow onoise_spectrum]] \
        [expr {sqrt($kt / 1e-12 * (5 - 4 * exp(-1)))}] 0.01
} -result 1

test fails-first-length {a first-sample spectrum of another length fails} -body {
    noise::sampled_rms {1 2 3} {1 1 1} {1 1}
} -returnCodes error -match glob -result "*one density per frequency*"

test fails-first-negative {a negative first-sample density fails} -body {
    noise::sampled_rms {1 2 3} {1 1 1} {1 -1 1}
} -returnCodes error -match glob -result "*negative*"

test flat-density {a flat density of 1 up to 100 kHz gives sqrt(2 x 100 kHz) on any grid} -body {
    list [near [noise::cds_rms {0 33333.3 1e5} {1 1 1}] [expr {sqrt(2e5)}] 1e-9] \
        [near [noise::cds_rms {0 1e5} {1 1}] [expr {sqrt(2e5)}] 1e-9]
} -result {1 1}

test low-frequency {at 1 kHz the weight is 4 sin^2(pi f T), near (2 pi f T)^2, not 2} -body {
    set expected [expr {2 * sin(acos(-1) * 1000 * 25e-6) * sqrt(2)}]
    near [noise::cds_rms {999 1001} {1 1}] $expected 1e-5
} -result 1

# Groups found by connections
proc netlist_devices {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [dict get [noise::subcircuits $text] integrator]
}

proc group_members {groups} {
    set members [dict create]
    dict for {name group} $groups {
        dict lappend members $group $name
    }
    dict for {group names} $members {
        dict set members $group [lsort $names]
    }
    return $members
}

set schematic [file join $root build netlist integrator.spice]

test groups-schematic {the integrator's devices fall into the expected groups} -body {
    set members [group_members [noise::integrator_groups [netlist_devices $schematic]]]
    list [dict get $members input_pair] [dict get $members sinks] \
        [llength [dict get $members switches]] [lsort [dict get $members bias]]
} -result {{xmp1 xmp2} {xmn1 xmn2 xrn1 xrn2} 25 {xmnb0 xmnb1 xmnb2 xmncb xmpb0 xmpb1 xmpcb xrnb0 xrnb1 xrnb2 xrnc xrpb0 xrpb1 xrpc}}

# The extracted netlist renumbers devices and may keep a resistor as two segments in series.
test groups-renumbered {renumbered devices and a split sink resistor keep their groups} -body {
    set renamed {}
    set count 0
    foreach device [netlist_devices $schematic] {
        lassign $device name model nets
        if {$name eq "xrn1"} {
            lappend renamed [list x[incr count] rppd [list srcr split_net avss]]
            lappend renamed [list x[incr count] rppd [list split_net avss avss]]
            continue
        }
        lappend renamed [list x[incr count] $model $nets]
    }
    set members [group_members [noise::integrator_groups $renamed]]
    set sizes {}
    foreach group {input_pair sinks switches bias other} {
        lappend sizes [llength [dict get $members $group]]
    }
    set sizes
} -result {2 5 25 14 32}

# Figures end to end on a made-up spectrum: 3, 4 and 12 add up to 13
set unit [expr {1 / sqrt(2e5)}]
set names {frequency onoise_spectrum onoise_n.xint.xmp1.nsg13_hv_pmos
    onoise_n.xint.xmp1.nsg13_hv_pmos_idid onoise_n.xint.xrn1.nr1 {onoise_n.xint.xrn1.nr1_body thermal noise}
    onoise_n.xpga.xmscn.nsg13_hv_nmos onoise_n.xbias.xmn1.nsg13_hv_nmos}
proc spectrum {path total {extra {}} {flags real} {input_pair 3}} {
    set row [list [expr {13 * $::unit}] [expr {$input_pair * $::unit}] [expr {$input_pair * $::unit}] \
        [expr {4 * $::unit}] [expr {4 * $::unit}] [expr {12 * $::unit}] 0.0]
    set names $::names
    if {$extra ne ""} {
        lappend names $extra
        lappend row 0.0
    }
    set low [linsert $row 0 0.0]
    set high [linsert $row 0 1e5]
    lset low 1 [expr {$total * $::unit}]
    lset high 1 [expr {$total * $::unit}]
    write_raw $path $names [list $low $high] $flags
}
set cells [file join $cases cells.spice]

test figures-known {total, groups and the two plausibility prints} -body {
    spectrum [file join $work good.raw] 13
    set figures [noise::figures [file join $work good.raw] [file join $work good.raw] $cells]
    set result {}
    foreach {name value} {qn_fc 13 qn_stationary_fc 13 qn_input_pair_fc 3 qn_sinks_fc 4 qn_switches_fc 12
            qn_sink_resistor_fc 4 qn_switch_cc_fc 12} {
        lappend result [near [dict get $figures $name] $value 1e-9]
    }
    lappend result [dict get $figures qn_bias_fc] [dict get $figures qn_pga_fc] [dict get $figures float_share_fc]
} -result {1 1 1 1 1 1 1 0.0 0.0 0.0}

# The input pair reaches the first sample with twice its density at the second: 3 and 6 on a flat band
# that ends on a whole number of 1/T give (9 + 36) / 2, so the total is sqrt(22.5 + 16 + 144) and the
# float's share sqrt(22.5 - 9). The PGA's device keeps its gain-8 density at both samples.
test figures-first-sample {a first sample with another transfer moves the total and the share} -body {
    spectrum [file join $work good.raw] 13
    spectrum [file join $work first.raw] 14 {} real 6
    set figures [noise::figures [file join $work good.raw] [file join $work first.raw] $cells]
    list [near [dict get $figures qn_fc] [expr {sqrt(182.5)}] 1e-9] \
        [near [dict get $figures qn_stationary_fc] 13 1e-9] \
        [near [dict get $figures float_share_fc] [expr {sqrt(13.5)}] 1e-9] \
        [near [dict get $figures qn_input_pair_fc] [expr {sqrt(22.5)}] 1e-9] \
        [near [dict get $figures qn_switches_fc] 12 1e-9]
} -result {1 1 1 1 1}

test fails-first-devices {a first-sample spectrum with other devices fails} -body {
    spectrum [file join $work good.raw] 13
    spectrum [file join $work first_extra.raw] 13 onoise_n.xint.xmp9.nsg13_hv_pmos
    noise::figures [file join $work good.raw] [file join $work first_extra.raw] $cells
} -returnCodes error -match glob -result "*different devices*"

test fails-first-sum {a first-sample spectrum whose devices do not add up to its total fails} -body {
    spectrum [file join $work good.raw] 13
    spectrum [file join $work first_sum.raw] 20
    noise::figures [file join $work good.raw] [file join $work first_sum.raw] $cells
} -returnCodes error -match glob -result "*add up*"

test fails-missing-first {a missing first-sample spectrum fails} -body {
    spectrum [file join $work good.raw] 13
    noise::figures [file join $work good.raw] [file join $work none_first.raw] $cells
} -returnCodes error -match glob -result "missing*"

# Garbled and missing inputs
test fails-sum {groups that do not add up to the total fail} -body {
    spectrum [file join $work sum.raw] 20
    noise::figures [file join $work sum.raw] [file join $work sum.raw] $cells
} -returnCodes error -match glob -result "*add up*"

test fails-unknown-device {a contribution of a device that the netlist lacks fails} -body {
    spectrum [file join $work unknown.raw] 13 onoise_n.xint.xmp9.nsg13_hv_pmos
    noise::figures [file join $work unknown.raw] [file join $work unknown.raw] $cells
} -returnCodes error -match glob -result "*belongs to no device*"

test fails-complex {an AC plot is not a noise spectrum} -body {
    spectrum [file join $work complex.raw] 13 {} complex
    noise::figures [file join $work complex.raw] [file join $work complex.raw] $cells
} -returnCodes error -match glob -result "*"

test fails-truncated {a truncated raw file fails} -body {
    set handle [open [file join $work good.raw] rb]
    set data [read $handle]
    close $handle
    set handle [open [file join $work truncated.raw] wb]
    puts -nonewline $handle [string range $data 0 end-8]
    close $handle
    noise::figures [file join $work truncated.raw] [file join $work truncated.raw] $cells
} -returnCodes error -match glob -result "*truncated or garbled*"

test fails-missing-raw {a missing spectrum fails} -body {
    noise::figures [file join $work none.raw] [file join $work good.raw] $cells
} -returnCodes error -match glob -result "missing*"

test fails-missing-cell {a netlist without the PGA fails} -body {
    set handle [open [file join $work no_pga.spice] w]
    puts $handle ".subckt integrator a\n.ends\n.subckt bias a\n.ends"
    close $handle
    noise::figures [file join $work good.raw] [file join $work good.raw] [file join $work no_pga.spice]
} -returnCodes error -match glob -result "*no subcircuit pga*"

proc split_cells {} {
    set handle [open $::cells r]
    set text [read $handle]
    close $handle
    set start [string first ".subckt pga" $text]
    set end [expr {[string first ".ends" $text $start] + 4}]
    set handle [open [file join $::work extracted.spice] w]
    puts -nonewline $handle [string replace $text $start $end]
    close $handle
    set handle [open [file join $::work pga.spice] w]
    puts $handle [string range $text $start $end]
    puts $handle ".subckt integrator AVDD AVSS\n.ends"
    close $handle
}

test figures-extra {the PGA from a second netlist, the run's own integrator kept} -body {
    split_cells
    set figures [noise::figures [file join $work good.raw] [file join $work good.raw] [file join $work extracted.spice] \
        [list [file join $work pga.spice]]]
    list [near [dict get $figures qn_fc] 13 1e-9] [near [dict get $figures qn_input_pair_fc] 3 1e-9] \
        [near [dict get $figures qn_sinks_fc] 4 1e-9]
} -result {1 1 1}

test fails-missing-extra {a second netlist that is missing fails} -body {
    split_cells
    noise::figures [file join $work good.raw] [file join $work good.raw] [file join $work extracted.spice] [list [file join $work none.spice]]
} -returnCodes error -match glob -result "missing*none.spice"

test fails-nan {a density that is not a number fails} -body {
    noise::cds_rms {1 2 3} {1 NaN 1}
} -returnCodes error -match glob -result "*not a finite number*"

test fails-order {frequencies that do not rise fail} -body {
    noise::cds_rms {1 3 2} {1 1 1}
} -returnCodes error -match glob -result "*do not rise*"

set failed [expr {$::tcltest::numTests(Failed)}]
set passed [expr {$::tcltest::numTests(Passed)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
