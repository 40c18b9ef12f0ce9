# Tests of the transient bench figures in benches/measure/wave.tcl
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches measure wave.tcl]
set cases [file join $here cases wave]
set work [file join $root build tests wave]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Each deck runs in its own folder and writes waves.txt there
proc run_case {name} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    set previous [pwd]
    cd $folder
    catch {exec ngspice -b [file join $::cases $name.sp] >run.log 2>@1}
    cd $previous
    return [wave::read [file join $folder waves.txt]]
}

# Start-up: AVDD at 90 % at 5.5 us, core within 5 % from 8 + ln(20) us
set startup [run_case startup]

test startup-known {settling time from the 90 % point of AVDD to the 5 % band} -body {
    set figures [wave::startup $startup]
    list [near [dict get $figures settle_us] [expr {8 + log(20) - 5.5}] 0.02] \
        [near [dict get $figures t90_us] 5.5 1e-6] [near [dict get $figures ib_ua] 5.0 1e-6] \
        [near [dict get $figures iavdd_ua] 50.0 1e-3]
} -result {1 1 1 1}

test startup-dead {a core that never starts counts as never settled} -body {
    set dead $startup
    dict set dead v(xdut.rs) [lrepeat [llength [dict get $startup time]] 0.0]
    dict get [wave::startup $dead] settle_us
} -result 40.0

test startup-early {a core that settles before AVDD reaches 90 % counts 0} -body {
    set early $startup
    dict set early v(xdut.rs) [lrepeat [llength [dict get $startup time]] 0.5]
    dict get [wave::startup $early] settle_us
} -result 0.0

# Level shifters: rising and falling edges of each output against its own input edge
set shifters [run_case shifters]

test shifters-known {slowest of four up delays, slowest of two down delays, one negative} -body {
    set figures [wave::shifters $shifters]
    list [near [dict get $figures up_delay_ns] 3.5 1e-3] [near [dict get $figures down_delay_ns] 0.6 1e-3] \
        [near [dict get $figures up_edge_ns] 1.2 1e-3] [near [dict get $figures static_na] 4.5 1e-3]
} -result {1 1 1 1}

test shifters-edges {each delay pairs the right edges} -body {
    set result {}
    foreach {from edge to target expected} {v(in) rise v(out) rise 2.0 v(in) fall v(out) fall 3.0
            v(in) rise v(out_b) fall 3.5 v(in) fall v(out_b) rise 1.0
            v(out) rise v(dout) fall -0.2 v(out) fall v(dout) rise 0.6} {
        set from_level [expr {$from eq "v(in)" ? 0.6 : 1.65}]
        set to_level [expr {$to eq "v(dout)" ? 0.6 : 1.65}]
        lappend result [near [expr {1e9 * [wave::delay $shifters $from $from_level $edge $to $to_level $target]}] \
            $expected 1e-3]
    }
    set result
} -result {1 1 1 1 1 1}

# Settling and droop: copy A's error is exp(-10) of the step; droop of 1 and 3 uV/us
set settle [run_case settle]

test settle-known {PGA error, gain, S/H error and droop} -body {
    set figures [wave::settle $settle]
    set tau 0.1e-6
    set sh_1us [expr {2.0 - 0.01 * exp(-10) - 3e-6}]
    set sh_3us [expr {2.0 - 0.01 * exp(-30) - 9e-6}]
    set low_1us [expr {0.92 - 0.05 * exp(-10) - 1e-6}]
    set low_3us [expr {0.92 - 0.05 * exp(-30) - 3e-6}]
    set sh_err [expr {max(abs($low_1us - $low_3us) / $low_3us, abs($sh_1us - $sh_3us) / $sh_3us) * 100}]
    set droop [expr {max(abs(0.92 - 11e-6 - $low_1us), abs(2.0 - 33e-6 - $sh_1us)) * 1e6}]
    list [near [dict get $figures err_pct] [expr {100 * exp(-10)}] 1e-6] \
        [near [dict get $figures pga_gain] 8.0 1e-6] [near [dict get $figures pga_dark_offset_mv] 0.3 1e-6] \
        [near [dict get $figures sh_err_pct] $sh_err 1e-6] [near [dict get $figures sh_droop_uv] $droop 0.01] \
        [near [dict get $figures pga_supply_ua] 90.0 1e-3] [near [dict get $figures sh_supply_ua] 120.0 1e-3]
} -result {1 1 1 1 1 1 1}

test settle-still {a PGA output that does not move fails} -body {
    set still $settle
    dict set still v(pga_b) [dict get $settle v(pga_a)]
    dict set still v(pga_a) [lrepeat [llength [dict get $settle time]] 0.92]
    dict set still v(pga_b) [lrepeat [llength [dict get $settle time]] 0.92]
    wave::settle $still
} -returnCodes error -result "the PGA output does not move in amplify"

# Comparator: made-up waveforms with the bench's 17 decisions, OUT rising 0.8 ns and falling
# 1.1 ns after the clock edge, or the other way round
proc comparator_waves {rise_delay fall_delay {kick 0.002}} {
    set edges {}
    for {set k 0} {$k < 17} {incr k} {
        lappend edges [expr {97.5e-9 + $k * 250e-9}]
    }
    set times {0.0}
    foreach edge $edges {
        foreach offset {-0.5e-9 0.5e-9 0.2e-9 0.4e-9 0.6e-9 0.7e-9 0.9e-9 1.0e-9 1.2e-9 1.3e-9 1.5e-9 124e-9 125e-9} {
            lappend times [expr {$edge + $offset}]
        }
    }
    lappend times 4.35e-6
    set times [lsort -real -unique $times]
    set clock {}
    set out {}
    set out_b {}
    set inn {}
    foreach t $times {
        # clock: 1 ns edges at the listed instants, high for 124 ns
        set level 0.0
        foreach edge $edges {
            if {$t >= $edge - 0.5e-9 && $t <= $edge + 124.5e-9} {
                set level [expr {min(1.0, ($t - $edge + 0.5e-9) / 1e-9, ($edge + 125.5e-9 - $t) / 1e-9)}]
            }
        }
        lappend clock [expr {3.3 * max(0.0, $level)}]
        # OUT: 0.2 ns transitions centred at the delay after each edge
        set value 0.0
        set index 0
        foreach want $wave::decisions edge $edges {
            set delay [expr {$want ? $rise_delay : $fall_delay}]
            set centre [expr {$edge + $delay}]
            if {$t >= $centre + 0.1e-9} {
                set value $want
            } elseif {$t > $centre - 0.1e-9} {
                set previous [expr {$index > 0 ? [lindex $wave::decisions [expr {$index - 1}]] : 0}]
                set value [expr {$previous + ($want - $previous) * ($t - $centre + 0.1e-9) / 0.2e-9}]
            }
            incr index
        }
        lappend out [expr {3.3 * $value}]
        lappend out_b [expr {3.3 * (1 - $value)}]
        lappend inn [expr {$t > [lindex $edges 5] && $t < [lindex $edges 5] + 0.5e-9 ? 1.3 + $kick : 1.3}]
    }
    set count [llength $times]
    dict create time $times v(clk) $clock v(out) $out v(out_b) $out_b v(avdd) [lrepeat $count 3.3] \
        v(inn) $inn i(vavddc) [lrepeat $count -8e-6] i(vib) [lrepeat $count 5e-6]
}

test comparator-known {no wrong decision, the slower of rise and fall in either order} -body {
    set first [wave::comparator [comparator_waves 0.8e-9 1.1e-9]]
    set second [wave::comparator [comparator_waves 1.3e-9 0.9e-9]]
    list [dict get $first wrong_decisions] [near [dict get $first delay_ns] 1.1 1e-6] \
        [near [dict get $second delay_ns] 1.3 1e-6] [near [dict get $first idd_ua] 13.0 1e-6] \
        [near [dict get $first kick_mv] 2.0 1e-6]
} -result {0 1 1 1 1}

test comparator-wrong {a decision against the expected one counts three wrong readings} -body {
    set decisions [lreplace $wave::decisions 3 3 1]
    dict get [wave::comparator [comparator_waves 0.8e-9 1.1e-9] $decisions] wrong_decisions
} -result 3

test largest-orders {the largest value wins whatever the order} -body {
    list [wave::largest {1.0 3.0 2.0}] [wave::largest {3.0 1.0 2.0}] [wave::largest {-0.2 0.6}] \
        [wave::largest {0.6 -0.2}]
} -result {3.0 3.0 0.6 0.6}

# Float step: 2.2 mV at the float edge against 108 mV for 162 fC, and 1 mV of drift before it
set float_step [run_case float_step]

test float-step-known {float step referred to the test charge, and the drift before it} -body {
    set figures [wave::float_step $float_step]
    list [near [dict get $figures float_error_fc] 3.3 1e-3] [near [dict get $figures float_error_abs_fc] 3.3 1e-3] \
        [near [dict get $figures float_step_mv] 2.2 1e-3] [near [dict get $figures drift_before_mv] 1.0 1e-3] \
        [near [dict get $figures test_step_mv] 108.0 1e-3]
} -result {1 1 1 1 1}

test float-step-sign {a float step against the test charge's direction reads negative, its size the same} -body {
    set falling $float_step
    set out {}
    foreach t [dict get $float_step time] v [dict get $float_step v(out)] {
        # mirror the float edge only: 1.2 us onwards moves down by 4.4 mV more
        lappend out [expr {$t >= 1.2e-6 ? $v - 4.4e-3 : ($t > 1e-6 ? $v - 4.4e-3 * ($t - 1e-6) / 0.2e-6 : $v)}]
    }
    dict set falling v(out) $out
    set figures [wave::float_step $falling]
    list [near [dict get $figures float_error_fc] -3.3 1e-3] [near [dict get $figures float_error_abs_fc] 3.3 1e-3]
} -result {1 1}

test float-step-no-charge {a test charge that barely moves OUT fails} -body {
    set flat $float_step
    dict set flat v(qtest_param) [dict get $float_step v(qtest_param)]
    set out {}
    foreach t [dict get $float_step time] v [dict get $float_step v(out)] {
        lappend out [expr {$t > 2.25e-6 ? 0.6032 + ($v - 0.6032) / 10 : $v}]
    }
    dict set flat v(out) $out
    wave::float_step $flat
} -returnCodes error -match glob -result "the test charge moved OUT by *, not about 0.108 V"

test float-step-missing {a float-step record without the test charge fails} -body {
    wave::float_step [dict create time [dict get $float_step time] v(out) [dict get $float_step v(out)]]
} -returnCodes error -result "no waveform v(qtest_param)"

# Garbled and missing inputs
proc write_file {name text} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test fails-missing {a missing waveform file fails} -body {
    wave::read [file join $work none.txt]
} -returnCodes error -match glob -result "missing*"

test fails-header {a file without the time header fails} -body {
    wave::read [write_file no_header.txt "0 1\n1 2\n"]
} -returnCodes error -match glob -result "*no header*"

test fails-short-line {a line with a missing field fails} -body {
    wave::read [write_file short.txt "time v(a)\n0 1\n1\n"]
} -returnCodes error -match glob -result "*1 fields, 2 expected"

test fails-not-a-number {a field that is not a number fails} -body {
    wave::read [write_file nan.txt "time v(a)\n0 1\n1 nan\n"]
} -returnCodes error -match glob -result "*not a finite number"

test fails-backwards {time that runs backwards fails} -body {
    wave::read [write_file backwards.txt "time v(a)\n0 1\n2 1\n1 1\n"]
} -returnCodes error -match glob -result "*time runs backwards"

test fails-column {a bench figure without its waveform fails} -body {
    wave::startup [dict create time {0 1} v(avdd) {0 1}]
} -returnCodes error -result "no waveform v(xdut.rs)"

test fails-no-edge {a delay whose edge never comes fails} -body {
    wave::crossing {0 1 2} {0 0 0} 0.5 rise
} -returnCodes error -match glob -result "no rise through 0.5*"

test fails-outside {a reading outside the waveform fails} -body {
    wave::at {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result "time 3 lies outside*"

set failed [expr {$::tcltest::numTests(Failed)}]
set passed [expr {$::tcltest::numTests(Passed)}]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
