# Figures of whole-channel frames from the records a deck writes (frames.csv, power.csv, stages.csv).
# Usage: tclsh benches/frames.tcl autorange|frames|swing|demo|first DIR

namespace eval frames {
    variable full_scale 1.2
    variable unit_pf 1.5
    variable settle_limit 0.001
    variable columns {frame q_pc range_expected ovr_expected clip_expected out_v vref_v
        range2_v range1_v range0_v ovr_v valid_v dvdd_v cmim read_s sim_end_s}
    variable stage_columns {frame q_pc int_start_v int_end_v pga_acquired_v pga_amplified_v}
}

proc frames::fail {message} {
    return -code error -errorcode FRAMES $message
}

proc frames::number {text where} {
    set text [string trim $text]
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        fail "$where: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Records
proc frames::read_csv {path required} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 2} {
        fail "$path holds no record"
    }
    set header [split [string trim [lindex $lines 0]] ,]
    foreach name $required {
        if {$name ni $header} {
            fail "$path has no column $name"
        }
    }
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $header]} {
            fail "$path line $line_number: [llength $fields] fields, [llength $header] expected"
        }
        set row [dict create]
        foreach name $header field $fields {
            dict set row $name [number $field "$path line $line_number, $name"]
        }
        lappend rows $row
    }
    return $rows
}

# Logic levels: a bit between 30 % and 70 % of DVDD is undecided.
proc frames::bit {volts dvdd} {
    if {$volts > 0.7 * $dvdd} {
        return 1
    }
    if {$volts < 0.3 * $dvdd} {
        return 0
    }
    return {}
}

proc frames::decode {row} {
    set dvdd [dict get $row dvdd_v]
    set code 0
    foreach name {range2_v range1_v range0_v} {
        set value [bit [dict get $row $name] $dvdd]
        if {$value eq {}} {
            return {}
        }
        set code [expr {2 * $code + $value}]
    }
    return $code
}

proc frames::out_pct {row} {
    variable full_scale
    return [expr {100.0 * ([dict get $row vref_v] - [dict get $row out_v]) / $full_scale}]
}

# Charge that an output stands for in a range, at the corner's MIM density
proc frames::charge_pc {row code} {
    variable unit_pf
    set feedback_pf [expr {$code >= 4 ? 8 * $unit_pf : $unit_pf}]
    set pga_gain [expr {8 >> ($code & 3)}]
    set volts [expr {[dict get $row vref_v] - [dict get $row out_v]}]
    return [expr {$volts * $feedback_pf * [dict get $row cmim] / $pga_gain}]
}

proc frames::code_error {row} {
    set dvdd [dict get $row dvdd_v]
    if {[dict get $row read_s] > [dict get $row sim_end_s]} {
        fail "frame [dict get $row frame] is read after the simulation ended"
    }
    set code [decode $row]
    set ovr [bit [dict get $row ovr_v] $dvdd]
    set valid [bit [dict get $row valid_v] $dvdd]
    if {$code eq {} || $ovr eq {} || $valid ne 1} {
        return 1
    }
    if {$code != int([dict get $row range_expected])} {
        return 1
    }
    return [expr {$ovr != int([dict get $row ovr_expected])}]
}

proc frames::charge_error_pct {row} {
    set code [decode $row]
    if {$code eq {}} {
        set code [expr {int([dict get $row range_expected])}]
    }
    set charge [dict get $row q_pc]
    return [expr {100.0 * abs([charge_pc $row $code] - $charge) / $charge}]
}

# Figures
proc frames::figures {mode frames_path {extra_path {}}} {
    variable columns
    variable stage_columns
    set rows [read_csv $frames_path $columns]
    set figures [dict create]

    if {$mode eq "demo"} {
        return [demo [lindex $rows 0]]
    }
    if {$mode eq "first"} {
        return [first_against_later $rows]
    }

    set code_errors 0
    foreach row $rows {
        incr code_errors [code_error $row]
    }
    dict set figures code_errors $code_errors

    set read [lmap row $rows {
        if {[dict get $row q_pc] <= 0 || [dict get $row clip_expected] != 0} continue
        set row
    }]
    # A run of one clipped overrange frame has no reading, and no row reads its error.
    if {$mode ne "swing"} {
        if {[llength $read] > 0} {
            dict set figures max_err_pct [tcl::mathfunc::max {*}[lmap row $read {charge_error_pct $row}]]
        } elseif {$mode ne "frames" || [llength [lmap row $rows {
                if {[dict get $row clip_expected] != 0} continue
                set row
            }]] > 0} {
            fail "no frame with a charge to read"
        }
    }

    switch -- $mode {
        autorange {
            set below_64 [lmap row $rows {
                if {[dict get $row range_expected] == 0} continue
                out_pct $row
            }]
            # A run of one gain-64 frame has no lowest output below gain 64, and its row is not judged there.
            if {[llength $below_64] > 0} {
                dict set figures min_out_pct [tcl::mathfunc::min {*}$below_64]
            }
            dict set figures max_out_pct [tcl::mathfunc::max {*}[lmap row $rows {out_pct $row}]]
            dict set figures power_mw [power_mw $extra_path]
        }
        frames {
            set clip_errors 0
            foreach row $rows {
                if {[dict get $row ovr_expected] == 0} continue
                set over [expr {[out_pct $row] > 90.0}]
                if {$over != ([dict get $row clip_expected] != 0)} {
                    incr clip_errors
                }
            }
            dict set figures ovr_clip_errors $clip_errors
        }
        swing {
            dict set figures gain_dev_pct [gain_deviation_pct $rows out_v]
            set stages [read_csv $extra_path $stage_columns]
            if {[llength $stages] != [llength $rows]} {
                fail "$extra_path holds [llength $stages] frames, $frames_path [llength $rows]"
            }
            foreach row $rows stage $stages {
                if {[dict get $row frame] != [dict get $stage frame]
                        || [dict get $row q_pc] != [dict get $stage q_pc]} {
                    fail "$extra_path frame [dict get $stage frame] does not match $frames_path"
                }
            }
            set stages [lmap row $stages {
                dict set row int_step_v [expr {[dict get $row int_end_v] - [dict get $row int_start_v]}]
            }]
            dict set figures int_gain_dev_pct [gain_deviation_pct $stages int_step_v]
            dict set figures pga_gain_dev_pct [gain_deviation_pct $stages pga_amplified_v]
        }
        default {
            fail "unknown mode $mode"
        }
    }
    return $figures
}

# Gain at the largest charge against gain at the smallest non-zero one, both from the zero-charge frame.
# The gain is the change of one column per pC, so a falling node and a rising one read alike.
proc frames::gain_deviation_pct {rows column} {
    set zero {}
    set charged {}
    foreach row $rows {
        if {[dict get $row q_pc] == 0} {
            if {$zero ne {}} {
                fail "swing needs exactly one zero-charge frame"
            }
            set zero $row
        } else {
            lappend charged $row
        }
    }
    if {$zero eq {} || [llength $charged] < 2} {
        fail "swing needs a zero-charge frame and two charged frames"
    }
    set charged [lsort -real -command {apply {{a b} {
        expr {[dict get $a q_pc] < [dict get $b q_pc] ? -1 : [dict get $a q_pc] > [dict get $b q_pc]}
    }}} $charged]
    set gains [lmap row [list [lindex $charged 0] [lindex $charged end]] {
        expr {([dict get $row $column] - [dict get $zero $column]) / [dict get $row q_pc]}
    }]
    lassign $gains small large
    if {$small == 0} {
        fail "zero gain at the smallest charge"
    }
    return [expr {100.0 * abs($large / $small - 1.0)}]
}

# One frame as a user reads it
proc frames::demo {row} {
    set code [decode $row]
    if {$code eq {}} {
        fail "RANGE is undecided"
    }
    return [dict create range $code out_v [dict get $row out_v] out_pct [out_pct $row] \
        charge_pc [charge_pc $row $code] ovr [bit [dict get $row ovr_v] [dict get $row dvdd_v]]]
}

# The same charge in the first frame after power-up and in a later one, OUT difference later minus first
proc frames::first_against_later {rows} {
    variable full_scale
    if {[llength $rows] != 2} {
        fail "the first-frame comparison needs two frames, not [llength $rows]"
    }
    set rows [lsort -command {apply {{a b} {
        expr {[dict get $a frame] < [dict get $b frame] ? -1 : [dict get $a frame] > [dict get $b frame]}
    }}} $rows]
    lassign $rows first later
    if {[dict get $first q_pc] != [dict get $later q_pc]} {
        fail "the two frames hold different charges"
    }
    foreach row $rows {
        if {[dict get $row read_s] > [dict get $row sim_end_s]} {
            fail "frame [dict get $row frame] is read after the simulation ended"
        }
        if {[bit [dict get $row valid_v] [dict get $row dvdd_v]] ne 1} {
            fail "frame [dict get $row frame] is not valid"
        }
        if {[decode $row] eq {}} {
            fail "frame [dict get $row frame] has an undecided RANGE"
        }
    }
    set range_first [decode $first]
    set range_later [decode $later]
    if {$range_first != $range_later} {
        fail "the first frame reads range $range_first, the later one $range_later"
    }
    set difference [expr {[dict get $later out_v] - [dict get $first out_v]}]
    return [dict create range $range_first out_first_v [dict get $first out_v] \
        out_later_v [dict get $later out_v] out_diff_mv [expr {1e3 * $difference}] \
        out_diff_fs_pct [expr {100.0 * $difference / $full_scale}]]
}

proc frames::power_mw {path} {
    set rows [read_csv $path {avdd_v iavdd_a dvdd_v idvdd_a vref_v ivref_a}]
    set row [lindex $rows 0]
    # Source currents are negative when a supply delivers power.
    set watts 0.0
    foreach {volts amps} {avdd_v iavdd_a dvdd_v idvdd_a vref_v ivref_a} {
        set watts [expr {$watts - [dict get $row $volts] * [dict get $row $amps]}]
    }
    return [expr {1e3 * $watts}]
}

# Power-up settled before the first CDS sample: the master current, read across the bias resistor, and V_CMI
# within 0.1 % of their values at the end of the window
proc frames::check_settled {path} {
    variable settle_limit
    set row [lindex [read_csv $path {rs_first_v rs_final_v vcmi_first_v vcmi_final_v}] 0]
    foreach {name first final} {"master current" rs_first_v rs_final_v V_CMI vcmi_first_v vcmi_final_v} {
        set final_value [dict get $row $final]
        if {$final_value <= 0} {
            fail "$name has no value at the end of the window ($final_value V)"
        }
        set deviation [expr {abs([dict get $row $first] / $final_value - 1.0)}]
        if {$deviation > $settle_limit} {
            fail [format "%s not settled at the first CDS sample: %.3g %% from its value at the end of the window" \
                $name [expr {100.0 * $deviation}]]
        }
    }
}

proc frames::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh frames.tcl autorange|frames|swing|demo|first DIR"
        exit 2
    }
    lassign $arguments mode directory
    set extra [expr {$mode eq "swing" ? "stages.csv" : "power.csv"}]
    set paths [list [file join $directory frames.csv] [file join $directory $extra]]
    if {[catch {
        check_settled [file join $directory settle.csv]
        figures $mode {*}$paths
    } figures]} {
        puts stderr "frames: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    frames::main $argv
}
