# Loop gain, phase margin and open-loop gain from the impedance matrix of OUT and the summing node
# Usage: tclsh benches/measure/loop.tcl DIR (reads DIR/loop.raw)
#
# For each case the deck writes four responses: CASE_oo and CASE_so are OUT and the summing node
# with 1 A into OUT, CASE_os and CASE_ss the same with 1 A into the summing node. The part of the
# matrix that is not reciprocal is the OTA's transconductance gm = (so - os) / det, and the loop
# gain is gm times the transfer impedance of the reciprocal rest:
#     T = so (so - os) / (oo ss - so^2)
# The open-loop gain is gm over the output admittance with the summing node held: A = (so - os) / ss,
# read at the lowest frequency of the sweep.

source [file join [file dirname [file normalize [info script]]] raw.tcl]

namespace eval loop {
    variable pi [expr {acos(-1)}]
    # Cases of benches/stability.sp: phase-margin groups and DC-gain groups
    variable margins {
        int {int_reset int_reset8 int_gain1 int_gain8}
        pga {pga_reset pga_acq pga_x8 pga_x4 pga_x2 pga_x1}
        sh {sh_h089 sh_h150 sh_h200}
    }
    variable margins_shown {sh_open sh_track}
    variable held {int_reset int_reset8 int_gain1 int_gain8 int_dc2 int_dc3 int_dc4}
    # 1 mV is far inside the linear input range of the integrator's weak-inversion pair
    variable hold_limit 1e-3
    variable gains {
        int {int_gain1 int_dc2 int_dc3 int_dc4}
        pga {pga_g089 pga_g145 pga_g200}
        sh {sh_h089 sh_h150 sh_h200}
    }
}

proc loop::fail {message} {
    return -code error -errorcode LOOP $message
}

# Complex numbers as {re im}
proc loop::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc loop::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loop::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        fail "division by zero in the impedance matrix"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]
}

proc loop::check {value where} {
    foreach part $value {
        measure::finite $part $where
    }
    return $value
}

proc loop::loop_gain {oo so os ss} {
    set result {}
    foreach a $oo b $so c $os d $ss {
        foreach value [list $a $b $c $d] {
            check $value "impedance"
        }
        lappend result [div [mul $b [sub $b $c]] [sub [mul $a $d] [mul $b $b]]]
    }
    return $result
}

# gm = (so - os) / (oo ss - os so) at each frequency
proc loop::transconductance {oo so os ss} {
    set result {}
    foreach a $oo b $so c $os d $ss {
        foreach value [list $a $b $c $d] {
            check $value "impedance"
        }
        lappend result [div [sub $b $c] [sub [mul $a $d] [mul $c $b]]]
    }
    return $result
}

# CASE_hold of an integrator case is the DC current that the deck's Vhold supplies to OUT, nearly
# zero unless the deck had to hold OUT at its level. That current over gm at the lowest frequency
# is the input, in volts, by which the operating point misses an equilibrium. It must be small for
# the loop gain there to be the loop's, and fails above the limit.
proc loop::hold_error {plot case} {
    variable hold_limit
    set gm [lindex [transconductance {*}[responses $plot $case]] 0]
    set hold [check [lindex [dict get [raw::columns $plot [list ${case}_hold]] ${case}_hold] 0] "hold current"]
    set conductance [expr {hypot([lindex $gm 0], [lindex $gm 1])}]
    if {!($conductance > 0)} {
        fail "$case: no transconductance"
    }
    set error [expr {hypot([lindex $hold 0], [lindex $hold 1]) / $conductance}]
    if {$error > $hold_limit} {
        fail [format "%s: the operating point is %.3g mV of input from an equilibrium" $case [expr {$error * 1e3}]]
    }
    return $error
}

proc loop::open_loop_gain {oo so os ss} {
    set result {}
    foreach b $so c $os d $ss {
        lappend result [div [sub [check $b "impedance"] [check $c "impedance"]] [check $d "impedance"]]
    }
    return $result
}

# Phase margin at the first fall of |T| through 1, interpolated on log magnitude over log
# frequency. |T| must be large where it peaks below the crossing. The peak is used rather than the
# lowest frequency because the servo resistors of the PGA and S/H cases shunt their summing nodes
# at the lowest frequencies.
proc loop::margin {frequencies gains} {
    variable pi
    if {[llength $frequencies] != [llength $gains] || [llength $frequencies] < 2} {
        fail "a loop gain needs at least two points and one value per frequency"
    }
    set previous ""
    foreach frequency $frequencies {
        if {!($frequency > 0) || ($previous ne "" && !($frequency > $previous))} {
            fail "frequencies do not rise ($previous then $frequency)"
        }
        set previous $frequency
    }
    set phases {}
    set magnitudes {}
    set previous ""
    foreach gain $gains {
        lassign $gain re im
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180} {
                set phase [expr {$phase - 360}]
            }
            while {$phase - $previous < -180} {
                set phase [expr {$phase + 360}]
            }
        }
        set previous $phase
        lappend phases $phase
        lappend magnitudes [expr {hypot($re, $im)}]
    }
    for {set k 0} {$k < [llength $gains] - 1} {incr k} {
        set m0 [lindex $magnitudes $k]
        set m1 [lindex $magnitudes [expr {$k + 1}]]
        if {$m0 >= 1 && $m1 < 1} {
            if {!($m1 > 0)} {
                fail "the loop gain falls to zero"
            }
            set peak 0
            for {set j 1} {$j <= $k} {incr j} {
                if {[lindex $magnitudes $j] > [lindex $magnitudes $peak]} {
                    set peak $j
                }
            }
            set m_peak [lindex $magnitudes $peak]
            if {!($m_peak > 10)} {
                fail "the loop gain is not large where it peaks ($m_peak)"
            }
            set turn [expr {[peak_phase $frequencies $magnitudes $phases $peak] - [lindex $phases $peak]}]
            set f0 [lindex $frequencies $k]
            set f1 [lindex $frequencies [expr {$k + 1}]]
            set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            set phase [expr {[lindex $phases $k] + $fraction * ([lindex $phases [expr {$k + 1}]] - [lindex $phases $k]) + $turn}]
            return [dict create pm_deg [expr {180 + $phase}] \
                ugb_hz [expr {$f0 * pow($f1 / $f0, $fraction)}]]
        }
    }
    fail "the loop gain never falls through 1"
}

# Phase of T at its peak. A minimum-phase loop has a phase there of 90 deg for each decade per decade
# of slope of |T|, and its phase is taken on the branch nearest that. A phase more than 90 deg ahead
# of it is taken as lagging instead, so a loop whose feedback is positive reads its sign inversion
# as 180 deg of lag, and its margin as negative, never as a lead.
proc loop::peak_phase {frequencies magnitudes phases peak} {
    set low [expr {max($peak - 1, 0)}]
    set high [expr {$peak + 1}]
    set slope [expr {log([lindex $magnitudes $high] / [lindex $magnitudes $low])
        / log([lindex $frequencies $high] / [lindex $frequencies $low])}]
    set expected [expr {90 * $slope}]
    set offset [expr {[lindex $phases $peak] - $expected}]
    while {$offset > 90} {
        set offset [expr {$offset - 360}]
    }
    while {$offset <= -270} {
        set offset [expr {$offset + 360}]
    }
    return [expr {$expected + $offset}]
}

proc loop::gain_db {gain} {
    lassign $gain re im
    set magnitude [expr {hypot($re, $im)}]
    if {!($magnitude > 0)} {
        fail "zero open-loop gain"
    }
    return [expr {20 * log10($magnitude)}]
}

# The smallest of the named figures
proc loop::worst {figures names} {
    if {[llength $names] == 0} {
        fail "no figure to take the worst of"
    }
    set result ""
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "no figure $name"
        }
        set value [dict get $figures $name]
        if {$result eq "" || $value < $result} {
            set result $value
        }
    }
    return $result
}

# Responses of one case from a plot
proc loop::responses {plot case} {
    set names {}
    foreach suffix {oo so os ss} {
        lappend names ${case}_$suffix
    }
    set columns [raw::columns $plot $names]
    set result {}
    foreach name $names {
        lappend result [dict get $columns $name]
    }
    return $result
}

proc loop::frequencies {plot} {
    if {![dict get $plot complex] || [lindex [dict get $plot names] 0] ne "frequency"} {
        fail "not an AC analysis"
    }
    set result {}
    foreach value [dict get [raw::columns $plot frequency] frequency] {
        lappend result [lindex $value 0]
    }
    return $result
}

proc loop::figures {path} {
    variable margins
    variable margins_shown
    variable gains
    variable held
    set sweep [raw::open_file $path]
    set frequencies [frequencies $sweep]
    set figures [dict create]
    set cases $margins_shown
    dict for {block names} $margins {
        lappend cases {*}$names
    }
    foreach case $held {
        dict set figures hold_${case}_uv [expr {[hold_error $sweep $case] * 1e6}]
    }
    foreach case $cases {
        set margin [margin $frequencies [loop_gain {*}[responses $sweep $case]]]
        dict set figures pm_${case}_deg [dict get $margin pm_deg]
        dict set figures ugb_${case}_mhz [expr {[dict get $margin ugb_hz] / 1e6}]
    }
    dict for {block names} $margins {
        set keys {}
        foreach case $names {
            lappend keys pm_${case}_deg
        }
        dict set figures pm_${block}_deg [worst $figures $keys]
    }
    dict for {block names} $gains {
        set keys {}
        foreach case $names {
            set gain [lindex [open_loop_gain {*}[responses $sweep $case]] 0]
            dict set figures dc_gain_${case}_db [gain_db $gain]
            lappend keys dc_gain_${case}_db
        }
        dict set figures ${block}_dc_gain_min_db [worst $figures $keys]
    }
    return $figures
}

proc loop::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh loop.tcl DIR"
        exit 2
    }
    measure::report loop {figures [file join [lindex $arguments 0] loop.raw]}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    loop::main $argv
}
