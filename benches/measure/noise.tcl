# Input-referred charge noise through the CDS transfer, and its contributions by circuit group
# Usage: tclsh benches/measure/noise.tcl DIR [NETLIST ...] (reads DIR/noise.raw, DIR/noise_first.raw, DIR/cells.spice
# and the NETLISTs)

source [file join [file dirname [file normalize [info script]]] raw.tcl]

namespace eval noise {
    # The two CDS samples are 100 cycles of 4 MHz apart.
    variable cds_period 25e-6
    variable pi [expr {acos(-1)}]
    # Bench instance names of the blocks in benches/noise.sp
    variable blocks {xint integrator xpga pga xbias bias}
    variable groups {input_pair sinks bias switches pga other}
}

proc noise::fail {message} {
    return -code error -errorcode NOISE $message
}

proc noise::finite {value where} {
    measure::finite $value $where
}

# Noise of the difference of two samples T apart, x2(t + T) - x1(t), where each source reaches the
# second sample with density d2 and the first with d1. The weight is
# d1^2 + d2^2 - 2 d1 d2 cos(2 pi f T), which takes the two transfers to be in phase; they are where the
# cosine matters, far below both loops' bandwidths. With d1 = d2 it is |1 - exp(-j 2 pi f T)|^2 d^2.
# The cosine is integrated exactly over each interval and each product is taken as the mean of its ends,
# so the weight's fast oscillation needs no dense grid. Returns the rms value.
proc noise::sampled_rms {frequencies second first {period ""}} {
    variable pi
    if {$period eq ""} {
        set period $noise::cds_period
    }
    if {[llength $frequencies] != [llength $second] || [llength $frequencies] != [llength $first]
            || [llength $frequencies] < 2} {
        fail "a spectrum needs at least two points and one density per frequency at each sample"
    }
    set total 0.0
    set f0 [finite [lindex $frequencies 0] "frequency"]
    set a0 [finite [lindex $second 0] "density"]
    set b0 [finite [lindex $first 0] "density"]
    if {$f0 < 0 || $a0 < 0 || $b0 < 0} {
        fail "negative frequency or density"
    }
    foreach f1 [lrange $frequencies 1 end] a1 [lrange $second 1 end] b1 [lrange $first 1 end] {
        finite $f1 "frequency"
        finite $a1 "density"
        finite $b1 "density"
        if {$f1 <= $f0} {
            fail "frequencies do not rise ($f0 then $f1)"
        }
        if {$a1 < 0 || $b1 < 0} {
            fail "negative density"
        }
        set own [expr {0.5 * ($a0 * $a0 + $a1 * $a1 + $b0 * $b0 + $b1 * $b1) * ($f1 - $f0)}]
        set cross [expr {0.5 * ($a0 * $b0 + $a1 * $b1)
            * (sin(2.0 * $pi * $f1 * $period) - sin(2.0 * $pi * $f0 * $period)) / ($pi * $period)}]
        set total [expr {$total + $own - $cross}]
        set f0 $f1
        set a0 $a1
        set b0 $b1
    }
    if {$total < 0} {
        fail "the sampled noise power is negative ($total)"
    }
    return [expr {sqrt($total)}]
}

# Both samples with the same transfer: the plain CDS weight
proc noise::cds_rms {frequencies densities {period ""}} {
    sampled_rms $frequencies $densities $densities $period
}

# Netlist: devices of each subcircuit as {name model nets}
proc noise::subcircuits {text} {
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set result [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            dict set result $current {}
            continue
        }
        if {$first eq ".ends"} {
            set current ""
            continue
        }
        if {$current eq "" || [string index $first 0] eq "."} {
            continue
        }
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend positional $word
        }
        switch -- [string index $first 0] {
            x {set model [lindex $positional end]; set nets [lrange $positional 0 end-1]}
            r {set model resistor; set nets [lrange $positional 0 1]}
            c {set model capacitor; set nets [lrange $positional 0 1]}
            default {set model [lindex $positional end]; set nets [lrange $positional 0 end-1]}
        }
        dict lappend result $current [list $first $model $nets]
    }
    return $result
}

proc noise::is_mos {model} {
    expr {[string match *nmos* $model] || [string match *pmos* $model]}
}

proc noise::is_resistor {model} {
    expr {$model in {rppd rsil rhigh resistor}}
}

# Ends of a resistor chain: nets reached through nets that join exactly two resistor ends and
# nothing else. The extracted netlist may keep a drawn resistor as segments in series.
proc noise::resistor_ends {devices name} {
    set terminals [dict create]
    foreach device $devices {
        lassign $device device_name model nets
        set count [expr {[is_resistor $model] ? 2 : [llength $nets]}]
        foreach net [lrange $nets 0 [expr {$count - 1}]] {
            dict lappend terminals $net [list $device_name [is_resistor $model]]
        }
    }
    set seen [list $name]
    set queue [list $name]
    set ends {}
    while {[llength $queue] > 0} {
        set queue [lassign $queue current]
        foreach device $devices {
            if {[lindex $device 0] ne $current} {
                continue
            }
            foreach net [lrange [lindex $device 2] 0 1] {
                set users [dict get $terminals $net]
                set others [lsearch -all -inline -not -index 0 $users $current]
                if {[llength $users] == 2 && [llength $others] == 1 && [lindex $others 0 1]} {
                    set next [lindex $others 0 0]
                    if {$next ni $seen} {
                        lappend seen $next
                        lappend queue $next
                    }
                } elseif {$net ni $ends} {
                    lappend ends $net
                }
            }
        }
    }
    return $ends
}

# Groups of the integrator's devices, found by their connections, since extraction renumbers them
proc noise::integrator_groups {devices} {
    set signal {in out vhold vcmi plate1 plate2 plate3 plate4 plate5 plate6 plate7}
    set sink_sources {srcr srcl}
    set bias_nets {ibias srcb0 srcb1 srcb2 pbias srcpb0 srcpb1 ncas ncasr pcas pcasr}
    set result [dict create]
    foreach device $devices {
        lassign $device name model nets
        if {[is_mos $model]} {
            lassign $nets drain gate source
            if {$gate in {in vhold} && ($drain eq "tail" || $source eq "tail")} {
                set group input_pair
            } elseif {$drain in $sink_sources || $source in $sink_sources} {
                set group sinks
            } elseif {$drain in $signal && $source in $signal} {
                set group switches
            } elseif {$drain in $bias_nets || $source in $bias_nets} {
                set group bias
            } else {
                set group other
            }
        } elseif {[is_resistor $model]} {
            set ends [resistor_ends $devices $name]
            set group other
            foreach net $ends {
                if {$net in $sink_sources} {
                    set group sinks
                    break
                }
                if {$net in $bias_nets} {
                    set group bias
                }
            }
        } else {
            set group other
        }
        dict set result $name $group
    }
    return $result
}

# The PGA stays a schematic; its switches are told apart from its amplifier the same way
proc noise::pga_groups {devices} {
    set signal {in a b0 b1 b2 b3 out vref s}
    set result [dict create]
    foreach device $devices {
        lassign $device name model nets
        lassign $nets drain gate source
        if {[is_mos $model] && $drain in $signal && $source in $signal} {
            dict set result $name switches
        } else {
            dict set result $name pga
        }
    }
    return $result
}

# The closed Cc switch of the PGA and one sink degeneration resistor, for the plausibility print
proc noise::probes {integrator pga} {
    set probes [dict create]
    foreach device $pga {
        lassign $device name model nets
        lassign $nets drain gate source
        if {[is_mos $model] && [lsort [list $drain $source]] eq {a in}
                && [string match *nmos* $model]} {
            dict set probes switch_cc [list xpga $name]
            break
        }
    }
    foreach device $integrator {
        lassign $device name model nets
        if {[is_resistor $model] && [lsearch -exact [resistor_ends $integrator $name] srcr] >= 0} {
            dict set probes sink_resistor [list xint $name]
            break
        }
    }
    foreach probe {switch_cc sink_resistor} {
        if {![dict exists $probes $probe]} {
            fail "no device found for the $probe print"
        }
    }
    return $probes
}

# Device totals: a vector whose name, cut at an underscore after its last dot, names another
# vector is one noise source of that device
proc noise::device_totals {names} {
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set totals {}
    foreach name $names {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set last_dot [string last . $name]
        set component 0
        set start [expr {$last_dot + 1}]
        while {[set position [string first _ $name $start]] >= 0} {
            if {[dict exists $known [string range $name 0 [expr {$position - 1}]]]} {
                set component 1
                break
            }
            set start [expr {$position + 1}]
        }
        if {!$component && $name ni $totals} {
            lappend totals $name
        }
    }
    return $totals
}

# One spectrum: its frequencies, total and device totals
proc noise::spectrum {raw_path} {
    set plot [raw::open_file $raw_path]
    set names [dict get $plot names]
    if {[dict get $plot complex] || [lindex $names 0] ne "frequency"} {
        fail "$raw_path is not a noise spectrum"
    }
    set totals [device_totals $names]
    if {[llength $totals] == 0} {
        fail "$raw_path holds no device contributions"
    }
    return [list $totals [raw::columns $plot [concat frequency onoise_spectrum $totals]]]
}

# The units float a few ns before the first CDS sample, so the charge they hold is common to both samples
# and cancels. The first sample then takes the summing node as the gain-1 loop left it, times the gain-8
# noise gain, and the second the gain-8 loop at the end of the window. raw_path holds the held charge at
# gain 8, first_path the first sample's quantity at gain 1 in the same units. The PGA's own devices keep
# the gain-8 transfer at both samples, since its sampling instants are its reset release and Cc opening.
# Subcircuits come from the run's netlist first, then from schematics of cells that the run did not supply
proc noise::figures {raw_path first_path netlist_path {extra_paths {}}} {
    variable blocks
    variable groups
    set subcircuits [dict create]
    foreach path [list $netlist_path {*}$extra_paths] {
        if {![file readable $path]} {
            fail "missing $path"
        }
        set handle [open $path r]
        set found [subcircuits [read $handle]]
        close $handle
        set subcircuits [dict merge $found $subcircuits]
    }
    foreach {instance cell} $blocks {
        if {![dict exists $subcircuits $cell]} {
            fail "[join [list $netlist_path {*}$extra_paths] {, }] hold no subcircuit $cell"
        }
    }
    set integrator [dict get $subcircuits integrator]
    set pga [dict get $subcircuits pga]
    set classes [dict create xint [integrator_groups $integrator] xpga [pga_groups $pga]]
    set probes [probes $integrator $pga]

    lassign [spectrum $raw_path] totals columns
    lassign [spectrum $first_path] first_totals first_columns
    set frequencies [dict get $columns frequency]
    if {[lsort $first_totals] ne [lsort $totals]} {
        fail "$first_path and $raw_path hold different devices"
    }
    set first_frequencies [dict get $first_columns frequency]
    if {[llength $first_frequencies] != [llength $frequencies]} {
        fail "$first_path and $raw_path have different frequencies"
    }
    foreach f $frequencies g $first_frequencies {
        if {abs($f - $g) > 1e-6 * $f} {
            fail "$first_path and $raw_path have different frequencies ($f and $g)"
        }
    }

    set stationary [cds_rms $frequencies [dict get $columns onoise_spectrum]]
    set first_total [cds_rms $frequencies [dict get $first_columns onoise_spectrum]]
    set first_sum 0.0
    foreach name $first_totals {
        set rms [cds_rms $frequencies [dict get $first_columns $name]]
        set first_sum [expr {$first_sum + $rms * $rms}]
    }
    if {abs($first_sum - $first_total * $first_total) > 0.01 * $first_total * $first_total} {
        fail "the devices of $first_path add up to [expr {sqrt($first_sum)}] against a total of $first_total"
    }
    set power [dict create]
    foreach group $groups {
        dict set power $group 0.0
    }
    set device_rms [dict create]
    set stationary_sum 0.0
    foreach name $totals {
        set path [split [string range $name [string length onoise_] end] .]
        set instance [lindex $path 1]
        set device [lindex $path 2]
        set second [dict get $columns $name]
        set first [expr {$instance eq "xpga" ? $second : [dict get $first_columns $name]}]
        set own [cds_rms $frequencies $second]
        set stationary_sum [expr {$stationary_sum + $own * $own}]
        set rms [sampled_rms $frequencies $second $first]
        dict set device_rms [list $instance $device] $rms
        if {$instance eq "xbias"} {
            set group bias
        } elseif {[dict exists $classes $instance]} {
            if {![dict exists $classes $instance $device]} {
                fail "contribution $name belongs to no device of the netlist"
            }
            set group [dict get $classes $instance $device]
        } else {
            set group other
        }
        dict set power $group [expr {[dict get $power $group] + $rms * $rms}]
    }
    if {abs($stationary_sum - $stationary * $stationary) > 0.01 * $stationary * $stationary} {
        fail "the devices add up to [expr {sqrt($stationary_sum)}] against a total of $stationary"
    }
    set sum 0.0
    foreach group $groups {
        set sum [expr {$sum + [dict get $power $group]}]
    }
    set total [expr {sqrt($sum)}]
    # A negative share means that the gain-1 state at the first sample holds less noise than the gain-8 one.
    set share [expr {$sum - $stationary_sum}]
    set figures [dict create qn_fc $total qn_stationary_fc $stationary \
        float_share_fc [expr {$share < 0 ? -sqrt(-$share) : sqrt($share)}]]
    foreach group $groups {
        dict set figures qn_${group}_fc [expr {sqrt([dict get $power $group])}]
    }
    foreach {probe key} $probes {
        if {![dict exists $device_rms $key]} {
            fail "no contribution of [join $key .] for the $probe print"
        }
        set value [dict get $device_rms $key]
        if {!($value > 0)} {
            fail "the $probe contribution is not positive ($value)"
        }
        dict set figures qn_${probe}_fc $value
    }
    return $figures
}

proc noise::main {arguments} {
    if {[llength $arguments] < 1} {
        puts stderr "usage: tclsh noise.tcl DIR \[NETLIST ...\]"
        exit 2
    }
    set directory [lindex $arguments 0]
    set extra [lrange $arguments 1 end]
    measure::report noise {figures [file join $directory noise.raw] [file join $directory noise_first.raw] \
        [file join $directory cells.spice] $extra}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    noise::main $argv
}
