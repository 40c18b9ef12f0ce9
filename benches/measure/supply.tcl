# Held charge per volt of AVDD through the CDS transfer, from the AC transfer in supply.raw
# Usage: tclsh benches/measure/supply.tcl DIR

source [file join [file dirname [file normalize [info script]]] raw.tcl]

namespace eval supply {
    # The two CDS samples are 100 cycles of 4 MHz apart.
    variable cds_period 25e-6
    variable pi [expr {acos(-1)}]
    # Low-frequency band of the step figure: above the large inductors that hold the operating point
    # and far below the integrator's bandwidth
    variable band {300.0 1000.0}
    variable flatness 0.01
    variable probe held
}

proc supply::fail {message} {
    return -code error -errorcode SUPPLY $message
}

# Transfer as {frequency re im} triples, frequencies rising
proc supply::transfer {raw_path} {
    variable probe
    set plot [raw::open_file $raw_path]
    if {![dict get $plot complex] || [lindex [dict get $plot names] 0] ne "frequency"} {
        fail "$raw_path is not an AC transfer"
    }
    set columns [raw::columns $plot [list frequency $probe]]
    set points {}
    set previous -1.0
    foreach f [dict get $columns frequency] h [dict get $columns $probe] {
        set frequency [measure::finite [lindex $f 0] "frequency"]
        lassign $h re im
        measure::finite $re "real part at $frequency Hz"
        measure::finite $im "imaginary part at $frequency Hz"
        if {$frequency <= $previous} {
            fail "frequencies do not rise ($previous then $frequency)"
        }
        set previous $frequency
        lappend points [list $frequency $re $im]
    }
    return $points
}

# Step figure: the transfer in the low band, where it must be flat and real. Its sign says whether
# the held charge rises with AVDD.
proc supply::step {points} {
    variable band
    variable flatness
    lassign $band low high
    set values {}
    foreach point $points {
        lassign $point frequency re im
        if {$frequency >= $low && $frequency <= $high} {
            lappend values [list $re $im]
        }
    }
    if {[llength $values] < 3} {
        fail "fewer than three points between $low and $high Hz"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [lindex $value 0]}]
    }
    set mean [expr {$sum / [llength $values]}]
    if {$mean == 0} {
        fail "no transfer in the low band"
    }
    foreach value $values {
        lassign $value re im
        if {abs($re - $mean) > $flatness * abs($mean) || abs($im) > $flatness * abs($mean)} {
            fail [format "the transfer is not flat and real between %g and %g Hz (%g%+gj against %g)" \
                $low $high $re $im $mean]
        }
    }
    return $mean
}

# Worst ripple: the transfer times the CDS weight |2 sin(pi f T)|, taken at its envelope of 2 above
# 1/(2T), since a ripple may sit on any peak of the weight between two points of the sweep
proc supply::ripple {points} {
    variable cds_period
    variable pi
    set worst -1.0
    set worst_frequency 0.0
    foreach point $points {
        lassign $point frequency re im
        if {$frequency < 0.5 / $cds_period} {
            set weight [expr {2.0 * abs(sin($pi * $frequency * $cds_period))}]
        } else {
            set weight 2.0
        }
        set value [expr {hypot($re, $im) * $weight}]
        if {$value > $worst} {
            set worst $value
            set worst_frequency $frequency
        }
    }
    return [list $worst $worst_frequency]
}

proc supply::figures {raw_path} {
    set points [transfer $raw_path]
    set step [step $points]
    lassign [ripple $points] worst frequency
    return [dict create psr_fc_per_v [expr {abs($step)}] psr_signed_fc_per_v $step \
        ripple_fc_per_v $worst ripple_hz $frequency]
}

proc supply::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh supply.tcl DIR"
        exit 2
    }
    measure::report supply {figures [file join [lindex $arguments 0] supply.raw]}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    supply::main $argv
}
