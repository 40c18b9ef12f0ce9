# Figures of the transient block benches from the waveforms they write with wrdata
# Usage: tclsh benches/measure/wave.tcl settle|startup|comparator|shifters|float_step DIR (reads DIR/waves.txt)

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval wave {
    variable cycle 250e-9
    # Comparator bench: the decision expected at each of its 17 clock edges (benches/comparator.sp)
    variable decisions {1 0 1 0 1 1 0 1 0 1 0 1 1 0 0 1 0}
}

proc wave::fail {message} {
    return -code error -errorcode WAVE $message
}

# A wrdata file written with wr_singlescale and wr_vecnames: a dict of name -> values, time first
proc wave::read {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set handle [open $path r]
    set lines [split [string trim [::read $handle]] "\n"]
    close $handle
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        fail "$path has no header that starts with time"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set line_number 1
    set previous ""
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            fail "$path line $line_number: [llength $fields] fields, [llength $names] expected"
        }
        foreach name $names field $fields {
            dict lappend columns $name [measure::finite $field "$path line $line_number, $name"]
        }
        set time [lindex $fields 0]
        if {$previous ne "" && $time < $previous} {
            fail "$path line $line_number: time runs backwards"
        }
        set previous $time
    }
    if {$line_number < 3} {
        fail "$path holds fewer than two points"
    }
    return $columns
}

proc wave::column {waves name} {
    if {![dict exists $waves $name]} {
        fail "no waveform $name"
    }
    return [dict get $waves $name]
}

# Value at a time, interpolated
proc wave::at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        fail "time $time lies outside the waveform"
    }
    set k 0
    foreach t1 [lrange $times 1 end] {
        if {$t1 >= $time} {
            set t0 [lindex $times $k]
            set v0 [lindex $values $k]
            set v1 [lindex $values [expr {$k + 1}]]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        incr k
    }
    return [lindex $values end]
}

# First crossing of a level with a rising or falling edge after a time, interpolated
proc wave::crossing {times values level edge {after -1e99}} {
    if {$edge ni {rise fall}} {
        fail "unknown edge $edge"
    }
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 > $after} {
            set up [expr {$v0 < $level && $v1 >= $level}]
            set down [expr {$v0 > $level && $v1 <= $level}]
            if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
                set time [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
                if {$time >= $after} {
                    return $time
                }
            }
        }
        set t0 $t1
        set v0 $v1
    }
    fail "no $edge through $level after $after"
}

# From the first edge of one waveform after a time to the first edge of another after the same
# time. The second may come first: a receiving gate with a low threshold switches before its
# input reaches half its swing.
proc wave::delay {waves from from_level from_edge to to_level to_edge {after -1e99}} {
    set times [column $waves time]
    set start [crossing $times [column $waves $from] $from_level $from_edge $after]
    set end [crossing $times [column $waves $to] $to_level $to_edge $after]
    return [expr {$end - $start}]
}

# Time average over an interval, trapezoidal
proc wave::average {times values from to} {
    if {!($to > $from)} {
        fail "an average needs an interval"
    }
    set sum 0.0
    set t0 $from
    set v0 [at $times $values $from]
    foreach t1 $times v1 $values {
        if {$t1 <= $from} {
            continue
        }
        if {$t1 >= $to} {
            break
        }
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set t0 $t1
        set v0 $v1
    }
    set v1 [at $times $values $to]
    set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($to - $t0)}]
    return [expr {$sum / ($to - $from)}]
}

proc wave::extreme {times values from to which} {
    set result [at $times $values $from]
    foreach t $times v $values {
        if {$t > $from && $t < $to} {
            set result [expr {$which eq "max" ? max($result, $v) : min($result, $v)}]
        }
    }
    return [expr {$which eq "max" ? max($result, [at $times $values $to]) : min($result, [at $times $values $to])}]
}

# Last sample time at which a waveform lies outside a relative band around a value, 0 if never
proc wave::last_outside {times values final tolerance} {
    if {$final == 0} {
        fail "a relative band needs a final value other than 0"
    }
    set result 0.0
    foreach t $times v $values {
        if {abs($v / $final - 1) > $tolerance} {
            set result $t
        }
    }
    return $result
}

proc wave::largest {values} {
    if {[llength $values] == 0} {
        fail "no value to take the largest of"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {$value > $result} {
            set result $value
        }
    }
    return $result
}

# Bias start-up: from AVDD at 90 % until the master current (the voltage across the core
# resistor) stays within 5 % of its final value, the mean of the last 4 us
proc wave::startup {waves} {
    set times [column $waves time]
    set end [lindex $times end]
    set core [column $waves v(xdut.rs)]
    set avdd [column $waves v(avdd)]
    set core_end [average $times $core [expr {$end - 4e-6}] $end]
    set avdd_end [average $times $avdd [expr {$end - 4e-6}] $end]
    set figures [dict create]
    # a core that never starts counts as never settled
    if {$core_end < 0.02} {
        dict set figures settle_us [expr {$end * 1e6}]
        return $figures
    }
    set t5 [last_outside $times $core $core_end 0.05]
    set t90 [crossing $times $avdd [expr {0.9 * $avdd_end}] rise]
    dict set figures settle_us [expr {max($t5 - $t90, 0) * 1e6}]
    dict set figures t5_us [expr {$t5 * 1e6}]
    dict set figures t90_us [expr {$t90 * 1e6}]
    dict set figures ib_ua [expr {[average $times [column $waves i(vm1)] [expr {$end - 4e-6}] $end] * 1e6}]
    dict set figures iavdd_ua [expr {abs([average $times [column $waves i(vavdd)] [expr {$end - 4e-6}] $end]) * 1e6}]
    dict set figures vdiode_v [average $times [column $waves v(o1)] [expr {$end - 4e-6}] $end]
    return $figures
}

# Level shifters: the slowest of both edges of each output, 50 % to 50 %, and the static current
proc wave::shifters {waves} {
    set times [column $waves time]
    set end [lindex $times end]
    set half_a [expr {[average $times [column $waves v(avdd)] 0 $end] / 2}]
    set half_d [expr {[average $times [column $waves v(dvdd)] 0 $end] / 2}]
    set up {}
    foreach {input_edge output output_edge} {rise v(out) rise fall v(out) fall rise v(out_b) fall fall v(out_b) rise} {
        lappend up [delay $waves v(in) $half_d $input_edge $output $half_a $output_edge]
    }
    set down {}
    foreach {input_edge output_edge} {rise fall fall rise} {
        lappend down [delay $waves v(out) $half_a $input_edge v(dout) $half_d $output_edge]
    }
    set edges {}
    foreach output {v(out) v(out_b)} {
        set low [expr {0.4 * $half_a}]
        set high [expr {1.6 * $half_a}]
        lappend edges [delay $waves $output $low rise $output $high rise]
        lappend edges [delay $waves $output $high fall $output $low fall]
    }
    set static {}
    foreach {from to} {90e-9 118e-9 190e-9 218e-9} {
        lappend static [expr {abs([average $times [column $waves i(vavdd)] $from $to])
            + abs([average $times [column $waves i(vdvdd)] $from $to])}]
    }
    return [dict create up_delay_ns [expr {[largest $up] * 1e9}] \
        down_delay_ns [expr {[largest $down] * 1e9}] \
        up_edge_ns [expr {[largest $edges] * 1e9}] \
        static_na [expr {[largest $static] * 1e9}]]
}

# Comparator: OUT and OUT_B 20 ns after each rising CLK edge and OUT just before the next one
# against the expected decision, and the delay from the edge to OUT at AVDD/2 wherever the
# decision changes, OUT's edge taken as the first after the previous sample
proc wave::comparator {waves {decisions ""}} {
    if {$decisions eq ""} {
        set decisions $wave::decisions
    }
    set times [column $waves time]
    set half [expr {[average $times [column $waves v(avdd)] 0 [lindex $times end]] / 2}]
    set clock [column $waves v(clk)]
    set out [column $waves v(out)]
    set out_b [column $waves v(out_b)]
    set wrong 0
    set delays {}
    set edges {}
    set previous_edge -1e99
    set previous_hold -1e99
    set previous ""
    foreach want $decisions {
        set edge [crossing $times $clock $half rise $previous_edge]
        lappend edges $edge
        set sample [expr {$edge + 20e-9}]
        set hold [expr {$edge + 240e-9}]
        incr wrong [expr {([at $times $out $sample] > $half) != $want}]
        incr wrong [expr {([at $times $out_b $sample] > $half) == $want}]
        incr wrong [expr {([at $times $out $hold] > $half) != $want}]
        if {$previous ne "" && $want != $previous} {
            set end [crossing $times $out $half [expr {$want ? "rise" : "fall"}] $previous_hold]
            lappend delays [expr {$end - $edge}]
        }
        set previous $want
        set previous_edge [expr {$edge + 1e-9}]
        set previous_hold $hold
    }
    set figures [dict create delay_ns [expr {[largest $delays] * 1e9}] wrong_decisions $wrong]
    # supply current over the last clock period, with the 5 uA bias input
    if {[llength $edges] >= 17} {
        set from [lindex $edges 15]
        set to [lindex $edges 16]
        dict set figures idd_ua [expr {(abs([average $times [column $waves i(vavddc)] $from $to])
            + abs([average $times [column $waves i(vib)] $from $to])) * 1e6}]
        # kickback on the ladder-like INN while it sits at 1.3 V
        set inn [column $waves v(inn)]
        set from [lindex $edges 4]
        set to [lindex $edges 6]
        dict set figures kick_mv [expr {max([extreme $times $inn $from $to max] - 1.3,
            1.3 - [extreme $times $inn $from $to min]) * 1e3}]
    }
    return $figures
}

# PGA settling at gain 8 and S/H recharge and droop (benches/settle.sp)
proc wave::settle {waves} {
    variable cycle
    set times [column $waves time]
    set pga_a [column $waves v(pga_a)]
    set pga_b [column $waves v(pga_b)]
    set acquired [at $times $pga_a [expr {110 * $cycle - 1e-9}]]
    set settled [at $times $pga_b [expr {143 * $cycle}]]
    set vref [at $times [column $waves v(vrefa)] [expr {110 * $cycle}]]
    set dark [at $times [column $waves v(pga_c)] [expr {119 * $cycle}]]
    # copy B's own residue at the final instant is taken out of copy A's error
    set a_2us [expr {[at $times $pga_a [expr {119 * $cycle}]] - $settled}]
    set b_final [expr {[at $times $pga_b [expr {143 * $cycle}]] - $settled}]
    set step [expr {$settled - $acquired}]
    if {$step == 0} {
        fail "the PGA output does not move in amplify"
    }
    set figures [dict create err_pct [expr {abs($a_2us - $b_final) / abs($step) * 100}] \
        pga_gain [expr {($settled - $vref) / ($acquired - $vref)}] \
        pga_dark_offset_mv [expr {($dark - $vref) * 1e3}]]

    # S/H: error 1 us after the SAR switch closes against 3 us, and droop over the next 10 us
    set sh_errors {}
    set droops {}
    foreach copy {v(sh_a) v(sh_c)} {
        set values [column $waves $copy]
        set at_1us [at $times $values [expr {123 * $cycle}]]
        set at_3us [at $times $values [expr {131 * $cycle}]]
        set at_11us [at $times $values [expr {163 * $cycle}]]
        lappend sh_errors [expr {abs($at_1us - $at_3us) / $at_3us * 100}]
        lappend droops [expr {abs($at_11us - $at_1us) * 1e6}]
    }
    dict set figures sh_err_pct [largest $sh_errors]
    dict set figures sh_droop_uv [largest $droops]
    dict set figures sh_hold_err_mv [expr {([at $times [column $waves v(sh_a)] [expr {131 * $cycle}]] - $settled) * 1e3
        - $b_final * 1e3}]
    dict set figures pga_supply_ua [expr {-[average $times [column $waves i(vvdd_pga)] 5e-6 25e-6] * 1e6}]
    dict set figures sh_supply_ua [expr {-[average $times [column $waves i(vvdd_sh)] 5e-6 25e-6] * 1e6}]
    return $figures
}

# Integrator float step against the gain-64 test charge (benches/float_step.sp)
# The units float at 1 us and the test charge starts at 2.25 us; the loop settles with about 160 ns, so
# each level is read at least 1.1 us after its edge.
proc wave::float_step {waves} {
    set times [column $waves time]
    set out [column $waves v(out)]
    set charge_fc [at $times [column $waves v(qtest_param)] 0.0]
    set drift_start [at $times $out 0.85e-6]
    set before [at $times $out 0.98e-6]
    set settled [at $times $out 2.2e-6]
    set charged [at $times $out 3.6e-6]
    set float_step [expr {$settled - $before}]
    set test_step [expr {$charged - $settled}]
    # Gain 8 on one 1.5 pF unit gives about 108 mV for 0.162 pC; far from it, the sequence did not run.
    if {$test_step < 0.05 || $test_step > 0.2} {
        fail "the test charge moved OUT by $test_step V, not about 0.108 V"
    }
    set error_fc [expr {$charge_fc * $float_step / $test_step}]
    dict create float_error_fc $error_fc float_error_abs_fc [expr {abs($error_fc)}] \
        float_step_mv [expr {1e3 * $float_step}] drift_before_mv [expr {1e3 * ($before - $drift_start)}] \
        test_step_mv [expr {1e3 * $test_step}]
}

proc wave::main {arguments} {
    if {[llength $arguments] != 2 || [lindex $arguments 0] ni {settle startup comparator shifters float_step}} {
        puts stderr "usage: tclsh wave.tcl settle|startup|comparator|shifters|float_step DIR"
        exit 2
    }
    lassign $arguments bench directory
    measure::report wave {$bench [read [file join $directory waves.txt]]}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::main $argv
}
