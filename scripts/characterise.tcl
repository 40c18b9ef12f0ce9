# Characterises the channel's blocks on transistors at the run's corner and writes the model's parameters.
# Usage: tclsh scripts/characterise.tcl OUTDIR ?-vdd V? ?-temp T?, inside a signoff command bench.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_fit.tcl]

# Messages go to stderr without an equals sign, since signoff reads name = number lines as figures.
proc fail {message} {
    puts stderr "characterise: [string map {= :} $message]"
    exit 1
}

# Arguments and the corner from signoff
if {[llength $argv] < 1 || [llength $argv] % 2 != 1} { fail "usage: characterise.tcl OUTDIR ?-vdd V? ?-temp T?" }
set outdir [file normalize [lindex $argv 0]]
set vdd_override ""
set temp_override ""
foreach {option value} [lrange $argv 1 end] {
    if {![string is double -strict $value]} { fail "$option needs a number, not '$value'" }
    switch -- $option {
        -vdd { set vdd_override $value }
        -temp { set temp_override $value }
        default { fail "unknown option $option" }
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CMIM} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set; run inside a signoff command bench" }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} { fail "cannot read $env($name)" }
}
set vdd [expr {$vdd_override eq "" ? $env(SIGNOFF_VDD) : $vdd_override}]
set cmim $env(SIGNOFF_CMIM)
file mkdir $outdir
set log [open [file join $outdir characterise.log] w]

# Header with the overrides
set handle [open $env(SIGNOFF_HEADER) r]
set header [read $handle]
close $handle
if {$vdd_override ne ""} {
    if {![regsub -line -nocase {^\.param\s+vdd\s*=.*$} $header ".param vdd=$vdd_override" header]} {
        fail "no .param vdd in $env(SIGNOFF_HEADER)"
    }
}
if {$temp_override ne ""} {
    if {![regsub -line -nocase {^\.temp\s.*$} $header ".temp $temp_override" header]} {
        fail "no .temp in $env(SIGNOFF_HEADER)"
    }
}
set handle [open [file join $outdir header.spice] w]
puts $handle $header
close $handle

# Frame timing of benches/characterise/chain.sp
set tclk 250e-9
set tpower 4.75e-6
set tsample [expr {5 * $tclk}]
set tcc [expr {$tsample + 10 * $tclk}]
set tleave [expr {$tcc + 2 * $tclk}]
set tref [expr {$tcc + 3 * $tclk}]
set thold [expr {$tcc + 11 * $tclk}]
set tframe [expr {$thold + 1e-6}]
set tread [expr {$thold + 1e-6 - 5e-9}]
set window [expr {$tcc - $tsample}]

# Frames: code, name, pulse charge, charge in the first half cycle of cycle 8, steady current, float, reconnect.
# Charges put each output near 0.45 and 0.9 FS at the corner's MIM density; a reconnect ends at gain 1.
set s $cmim
set frames [list \
    [list 0 dark8 0 0 0 1 0] \
    [list 0 low8 [expr {0.10125e-12 * $s}] 0 0 1 0] \
    [list 0 high8 [expr {0.2025e-12 * $s}] 0 0 1 0] \
    [list 1 dark8 0 0 0 1 0] \
    [list 1 first8 0 [expr {0.2025e-12 * $s}] 0 1 0] \
    [list 1 high8 [expr {0.405e-12 * $s}] 0 0 1 0] \
    [list 2 dark8 0 0 0 1 0] \
    [list 2 low8 [expr {0.405e-12 * $s}] 0 0 1 0] \
    [list 2 high8 [expr {0.81e-12 * $s}] 0 0 1 0] \
    [list 2 steady8 0 0 [expr {0.24e-6 * $s}] 1 0] \
    [list 3 dark1 0 0 0 1 1] \
    [list 3 low1 [expr {6.48e-12 * $s}] 0 0 1 1] \
    [list 3 high1 [expr {12.96e-12 * $s}] 0 0 1 1] \
    [list 3 first1 0 [expr {0.81e-12 * $s}] 0 1 1] \
    [list 3 forced1 0 0 0 0 0]]

set measures {v1 t_release v2 t_cc acquired amplified out vref_out tap_vcmi tap_vrc tap_t1 tap_t2 tap_t3 sim_end}
set half [expr {$vdd / 2.0}]

# Light as a current into the photodiode: a 500 ns pulse in cycle 8 and 9 at gain 8 or in cycles 9 and 10
# after a reconnect, charge in the first half cycle of cycle 8, or steady light all frame
proc light_source {} {
    global frames tpower tframe tsample tclk
    set points [list 0 0]
    set start $tpower
    foreach frame $frames {
        lassign $frame code name qpulse qfirst isteady float_on reconnect
        set pulse_start [expr {$start + $tsample + ($reconnect ? $tclk : 0.0) + 125e-9}]
        if {$qpulse > 0} {
            set current [expr {$qpulse / 500e-9}]
            lappend points $pulse_start 0 [expr {$pulse_start + 2e-9}] $current \
                [expr {$pulse_start + 500e-9}] $current [expr {$pulse_start + 502e-9}] 0
        } elseif {$qfirst > 0} {
            set first_start [expr {$start + $tsample}]
            set current [expr {$qfirst / 123e-9}]
            lappend points $first_start 0 [expr {$first_start + 2e-9}] $current \
                [expr {$first_start + 123e-9}] $current [expr {$first_start + 125e-9}] 0
        } elseif {$isteady > 0} {
            lappend points [expr {$start + 1e-9}] 0 [expr {$start + 3e-9}] $isteady \
                [expr {$start + $tframe - 3e-9}] $isteady [expr {$start + $tframe - 1e-9}] 0
        }
        set start [expr {$start + $tframe}]
    }
    return "ilight in 0 pwl([join $points])\n"
}

# Controls of every frame as logic levels, each a list of edges {time level} from the frame's start.
# Units outside the frame's code leave the output two cycles after Cc opens and join VREF a cycle later.
proc control_sources {} {
    global frames tpower tframe tsample tclk tcc tleave tref thold
    set kept_units {0 {1 0 0 0} 1 {1 1 0 0} 2 {0 0 0 1} 3 {1 1 1 1}}
    set initial {track 1 reset 1 float 0 pga_reset 1 cc 1 sh 0}
    foreach unit {0 1 2 3} { lappend initial u${unit}_out 0 u${unit}_ref 1 }
    foreach {control level} $initial { set points($control) [list 0 $level] }
    set start $tpower
    set end [expr {$tframe - 1e-9}]
    foreach frame $frames {
        lassign $frame code name - - - float_on reconnect
        set edges [list \
            track [list [expr {3 * $tclk}] 0 $thold 1] \
            reset [list [expr {4 * $tclk}] 0 [expr {$tcc + $tclk}] 1] \
            float [list $tsample $float_on [expr {$reconnect ? $tsample + $tclk : $tcc + $tclk}] 0] \
            pga_reset [list $tsample 0 $end 1] \
            cc [list $tcc 0 $end 1] \
            sh [list $tref 1 $thold 0]]
        foreach unit {0 1 2 3} kept [dict get $kept_units $code] {
            lappend edges u${unit}_out [list $tsample 1 [expr {$kept ? $end : $tleave}] 0]
            lappend edges u${unit}_ref [list $tsample 0 [expr {$kept ? $end : $tref}] 1]
        }
        foreach {control list} $edges {
            # Reset and track are driven directly and cross where a level shifter's output would, about
            # 1.5 ns after its input.
            if {$control in {track reset}} {
                lassign {1e-9 2e-9} delay edge
            } else {
                lassign {0.0 1e-9} delay edge
            }
            foreach {time level} $list {
                set previous [lindex $points($control) end]
                set t [expr {$start + $time + $delay}]
                lappend points($control) $t $previous [expr {$t + $edge}] $level
            }
        }
        set start [expr {$start + $tframe}]
    }
    set text ""
    foreach {control level} $initial {
        append text "v${control} ${control}_logic 0 pwl([join $points($control)])\n"
    }
    return $text
}

proc deck_text {} {
    global outdir env root frames measures tpower tframe tleave thold tread tcc half power_up
    set tstop [expr {$tpower + [llength $frames] * $tframe}]
    set text "* Channel blocks for the model, written by scripts/characterise.tcl\n"
    append text ".include [file join $outdir header.spice]\n.include $env(SIGNOFF_NETLIST)\n"
    append text [power_up_text]
    append text ".include [file join $root benches characterise chain.sp]\n"
    append text [light_source]
    append text [control_sources]
    append text ".options [dict get $power_up options]\n"
    append text ".control\ntran 1n $tstop 0 20n uic\nlet sim_end = time\[length(time) - 1\]\n"
    set start $tpower
    foreach frame $frames {
        lassign $frame code name
        # A measure that fails leaves its marker, which the reader rejects.
        foreach measure [lrange $measures 0 end-1] { append text "let $measure = 1e30\n" }
        append text "meas tran v1 find v(int_out) when v(xpga.release)=1.3 rise=1 td=$start\n"
        append text "meas tran t_release when v(xpga.release)=1.3 rise=1 td=$start\n"
        append text "meas tran v2 find v(int_out) when v(sw_cc)=$half fall=1 td=$start\n"
        append text "meas tran t_cc when v(sw_cc)=$half fall=1 td=$start\n"
        append text "meas tran acquired find v(pga_out) at=[expr {$start + $tleave - 5e-9}]\n"
        append text "meas tran amplified find v(pga_out) at=[expr {$start + $thold}]\n"
        append text "meas tran out find v(sar) at=[expr {$start + $tread}]\n"
        append text "meas tran vref_out find v(vref) at=[expr {$start + $tread}]\n"
        foreach node {vcmi vrc t1 t2 t3} {
            append text "meas tran tap_$node find v($node) at=[expr {$start + $tcc - 5e-9}]\n"
        }
        set fields "$code,$name"
        foreach measure $measures { append fields ",\$&$measure" }
        append text "echo \"$fields\" >> [file join $outdir chain.csv]\n"
        set start [expr {$start + $tframe}]
    }
    append text "rusage traniter\nrusage tranpoints\n.endc\n.end\n"
    return $text
}

# Ways of starting the run, tried in turn: reference after the supplies and controls from 2 us, then controls
# following DVDD from the start, then the first with a shunt of 1 Tohm at every node or a tighter relative
# tolerance, then the second with the tighter tolerance, then the reference with the supplies as well. Each also
# moves the steps of the frames. The shunt leaks 1 pA a volt, 0.003 fC over a window of the deck.
set power_ups {
    {vref_rise_start 500n vref_rise_end 1u controls_at_start 0 enable_ramp 1n options {reltol=1e-3}}
    {vref_rise_start 500n vref_rise_end 1u controls_at_start 1 enable_ramp 1n options {reltol=1e-3}}
    {vref_rise_start 500n vref_rise_end 1u controls_at_start 0 enable_ramp 1n options {reltol=1e-3 rshunt=1e12}}
    {vref_rise_start 500n vref_rise_end 1u controls_at_start 0 enable_ramp 1n options {reltol=1e-4}}
    {vref_rise_start 500n vref_rise_end 1u controls_at_start 1 enable_ramp 1n options {reltol=1e-4}}
    {vref_rise_start 1n vref_rise_end 200n controls_at_start 1 enable_ramp 1n options {reltol=1e-3}}
}
proc power_up_text {} {
    global power_up
    set text ""
    dict for {name value} $power_up {
        if {$name eq "options"} continue
        append text ".param $name = $value\n"
    }
    return $text
}

# The time at which a run stopped with "timestep too small", or nothing
proc run_stop {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[regexp -nocase {timestep too small; time = ([-+0-9.eE]+)} $text -> time]} { return $time }
    return ""
}

# One run, again with the next power-up while it stops
# Where a run stops moves with every change of its first microseconds, so a run that stops is repeated with the
# next power-up. Only a run that goes through gives parameters, and the log names every stop.
set deck [file join $outdir chain.sp]
set csv [file join $outdir chain.csv]
set run_log [file join $outdir chain.log]
set stops {}
foreach power_up $power_ups {
    set handle [open $deck w]
    puts -nonewline $handle [deck_text]
    close $handle
    set handle [open $csv w]
    puts $handle "code,name,[join $measures ,]"
    close $handle
    catch {exec ngspice -b -o $run_log $deck > $run_log.stdout 2> $run_log.stderr}
    set stop [run_stop $run_log]
    if {$stop eq ""} break
    lappend stops $stop
    puts $log "power-up [llength $stops] stopped at $stop s: $power_up"
}
if {[llength $stops] == [llength $power_ups]} { fail "the run stopped with every power-up, at [join $stops {, }] s" }

# The run fails on any error, a failed measure or an early end
foreach file [list $run_log $run_log.stdout $run_log.stderr] {
    if {[catch {model_fit::check_log $file} message]} { fail $message }
}
if {[catch {model_fit::read_table $csv [concat code $measures]} rows]} { fail $rows }
if {[llength $rows] != [llength $frames]} { fail "[llength $rows] frames recorded of [llength $frames]" }
foreach row $rows {
    foreach measure $measures {
        if {abs([dict get $row $measure]) >= 1e29} {
            fail "frame [dict get $row code] [dict get $row name]: measure $measure failed"
        }
    }
    if {[dict get $row sim_end] < $tpower + [llength $frames] * $tframe - 1e-12} {
        fail "the run ended early at [dict get $row sim_end] s"
    }
}
proc row_of {code name} {
    global rows
    foreach row $rows {
        if {[dict get $row code] == $code && [dict get $row name] eq $name} { return $row }
    }
    fail "no frame $code $name"
}
proc frame_of {code name} {
    global frames
    foreach frame $frames {
        if {[lindex $frame 0] == $code && [lindex $frame 1] eq $name} { return $frame }
    }
}
proc step_of {row} { expr {[dict get $row v2] - [dict get $row v1]} }

# Fits, each with its bound on the rms residual
proc checked {what fit bound} {
    global log
    set residual [lindex $fit end]
    puts $log [format "%-24s residual %.3g V, bound %.3g V" $what $residual $bound]
    if {$residual > $bound} { fail "$what: residual $residual V over its bound of $bound V" }
    return $fit
}
set dark [row_of 0 dark8]
set vref [dict get $dark vref_out]

# Integrator at gain 8 and, after a reconnect, at gain 1
set xs {}
set ys {}
foreach {code name} {0 dark8 0 low8 0 high8 1 dark8 1 high8 2 dark8 2 low8 2 high8} {
    lappend xs [lindex [frame_of $code $name] 2]
    lappend ys [step_of [row_of $code $name]]
}
lassign [checked "integrator gain 8" [model_fit::compression $xs $ys] 0.5e-3] gain8 square8 offset8
set c8 [expr {1.0 / $gain8}]
set a8 [expr {$square8 * $c8}]
set xs {}
set ys {}
foreach name {dark1 low1 high1} {
    lappend xs [lindex [frame_of 3 $name] 2]
    lappend ys [step_of [row_of 3 $name]]
}
lassign [checked "integrator gain 1" [model_fit::compression $xs $ys] 0.5e-3] gain1 square1 offset1
set c1 [expr {1.0 / $gain1}]
set a1 [expr {$square1 * $c1}]


# Light in the first half cycle of cycle 8, against the same charge later
set first8 [expr {[model_fit::invert [expr {[step_of [row_of 1 first8]] - $offset8}] $c8 $a8]
                  / [lindex [frame_of 1 first8] 3]}]
set first1 [expr {[model_fit::invert [expr {[step_of [row_of 3 first1]] - $offset1}] $c1 $a1]
                  / [lindex [frame_of 3 first1] 3]}]

# Loop lag from steady light at gain 8. Only the difference of the two lags shows in a frame, so their ratio
# is taken from the loop's feedback factors with the photodiode's 25.1 pF at the summing node.
set current [lindex [frame_of 2 steady8] 4]
set apparent [model_fit::invert [expr {[step_of [row_of 2 steady8]] - $offset8}] $c8 $a8]
set input_capacitance 25.1e-12
set ratio [expr {(1.0 + $input_capacitance / $c8) / (1.0 + $input_capacitance / $c1)}]
proc shortfall {lag8 ratio current window first8} {
    set lag1 [expr {$lag8 / $ratio}]
    set before [expr {$lag1 > 0 ? $current * $lag1 * (1.0 - exp(-250e-9 / $lag1)) : 0.0}]
    set after [expr {$current * $lag8 + ($before - $current * $lag8) * exp(-$window / $lag8)}]
    return [expr {$before - $after + ($first8 - 1.0) * $current * 125e-9}]
}
set measured_shortfall [expr {$apparent - $current * $window}]
set low 1e-12
set high 2e-6
if {[shortfall $low $ratio $current $window $first8] < $measured_shortfall
        || [shortfall $high $ratio $current $window $first8] > $measured_shortfall} {
    fail "steady light read [expr {$apparent / $current * 1e9}] ns of a [expr {$window * 1e9}] ns window, outside the lag model"
}
for {set i 0} {$i < 60} {incr i} {
    set middle [expr {0.5 * ($low + $high)}]
    if {[shortfall $middle $ratio $current $window $first8] > $measured_shortfall} {
        set low $middle
    } else {
        set high $middle
    }
}
set lag8 [expr {0.5 * ($low + $high)}]
set lag1 [expr {$lag8 / $ratio}]

# Integrator steps and acquired levels of the frames not named in skipped
proc acquisition_points {skipped} {
    global rows vref
    set xs {}
    set ys {}
    foreach row $rows {
        if {[dict get $row name] in $skipped} continue
        lappend xs [step_of $row]
        lappend ys [expr {[dict get $row acquired] - $vref}]
    }
    return [list $xs $ys]
}

# PGA acquisition over every run that floats its units
lassign [model_fit::polynomial {*}[acquisition_points forced1] 1] acquisition
lassign $acquisition offset_acq slope
set k_acq [expr {-$slope}]

# The steady-light frame's step is read while the integrator output still ramps, so its acquired level sits 2.6 to
# 3.5 mV off the line of the others at the corners and supplies run so far. It stays in the fit, with which the
# model agrees best with the transistor frames, and is bounded on its own.
checked "PGA acquisition" [model_fit::polynomial {*}[acquisition_points {forced1 steady8}] 1] 0.5e-3
set steady [row_of 2 steady8]
set steady_off [expr {[dict get $steady acquired] - $vref - [model_fit::evaluate $acquisition [step_of $steady]]}]
checked "PGA acquisition, steady" [list [expr {abs($steady_off)}]] 5e-3

# Dark frame at forced gain 1, whose units never float
# The PGA's release kicks the integrator output differently with all eight units connected, so the integrator
# step measured at the release does not give what the PGA acquires. The offset is taken from the acquired level.
set forced [row_of 3 forced1]
set offset1_forced [expr {($vref + $offset_acq - [dict get $forced acquired]) / $k_acq}]

# PGA amplify at each code, and the S/H over every run
foreach code {0 1 2 3} {
    set xs {}
    set ys {}
    foreach row $rows {
        if {[dict get $row code] != $code} continue
        lappend xs [expr {[dict get $row acquired] - $vref}]
        lappend ys [expr {[dict get $row amplified] - $vref}]
    }
    lassign [checked "PGA code $code" [model_fit::compression $xs $ys] 0.5e-3] \
        pga_g($code) pga_b($code) pga_offset($code)
}
set xs {}
set ys {}
foreach row $rows {
    lappend xs [expr {[dict get $row amplified] - $vref}]
    lappend ys [expr {[dict get $row out] - $vref}]
}
lassign [checked "S/H" [model_fit::compression $xs $ys] 0.5e-3] sh_g sh_c sh_offset

# Thresholds as the comparators see them, from the dark run
set range_trip [expr {[dict get $dark tap_vrc] - [dict get $dark v1]}]

set values [list \
    vref $vref int_c8 $c8 int_c1 $c1 int_a8 $a8 int_a1 $a1 int_offset8 $offset8 int_offset1 $offset1 \
    int_offset1_forced $offset1_forced int_lag8 $lag8 int_lag1 $lag1 \
    cycle8_weight8 $first8 cycle8_weight1 $first1 range_trip $range_trip \
    pga_k_acq $k_acq pga_offset_acq $offset_acq \
    pga_g0 $pga_g(0) pga_g1 $pga_g(1) pga_g2 $pga_g(2) pga_g3 $pga_g(3) \
    pga_b0 $pga_b(0) pga_b1 $pga_b(1) pga_b2 $pga_b(2) pga_b3 $pga_b(3) \
    pga_offset0 $pga_offset(0) pga_offset1 $pga_offset(1) pga_offset2 $pga_offset(2) pga_offset3 $pga_offset(3) \
    flash_t1 [dict get $dark tap_t1] flash_t2 [dict get $dark tap_t2] flash_t3 [dict get $dark tap_t3] \
    sh_g $sh_g sh_c $sh_c sh_offset $sh_offset]
set handle [open [file join $outdir model.params] w]
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]
set temp [expr {$temp_override ne "" ? $temp_override : ([info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : "header")}]
puts $handle "# Channel model at corner $corner, $vdd V, $temp C, written by scripts/characterise.tcl"
foreach {name value} $values {
    puts $handle [format "%s = %.9g" $name $value]
}
close $handle
close $log
