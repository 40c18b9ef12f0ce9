# Characterisation, frames and records of the real-number model for the command benches

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval model {
    variable program build/model/kobalt_span_model
    variable frame_columns {charge_pc light force frange}
    variable record_columns {frame charge_pc light force frange range ovr out_v vref_v}
    variable lights {steady led}
    variable full_scale 1.2
    # Upper boundaries of ranges 0 to 6 in pC at the typical MIM density, steady light (range table)
    variable boundaries {0.2025 0.405 0.81 1.19 1.62 3.24 6.48}
    # Upper boundaries of ranges 0 to 7 for forced frames, where range 3 ends at its own 1.08 pC
    variable forced_tops {0.2025 0.405 0.81 1.08 1.62 3.24 6.48 12}
}

proc model::fail {message} {
    return -code error -errorcode MODEL $message
}

proc model::number {text where} {
    return [expr {double([measure::finite [string trim $text] $where])}]
}

proc model::out_pct {record} {
    variable full_scale
    return [expr {100.0 * ([dict get $record vref_v] - [dict get $record out_v]) / $full_scale}]
}

# Charges from low to high, log-spaced
proc model::log_spaced {low high count} {
    set step [expr {log($high / $low) / ($count - 1)}]
    set charges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend charges [expr {$low * exp($step * $index)}]
    }
    return $charges
}

# A program's own message in LOG, or else its last line, for a failure
proc model::message {log prefix} {
    set handle [open $log r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set index [lsearch -glob $lines "$prefix:*"]
    return "[lindex $lines [expr {$index < 0 ? "end" : $index}]] (see $log)"
}

# Characterisation into DIRECTORY, with what it prints in DIRECTORY/output.log
proc model::characterise {directory args} {
    file mkdir $directory
    set log [file join $directory output.log]
    if {[catch {exec tclsh scripts/characterise.tcl $directory {*}$args >& $log}]} {
        fail "characterisation into $directory failed: [message $log characterise]"
    }
    set params [file join $directory model.params]
    if {![file readable $params]} {
        fail "characterisation wrote no $params"
    }
    return $params
}

# Frames file from dicts of charge_pc, light, force and frange
proc model::write_frames {path frames} {
    variable frame_columns
    variable lights
    set handle [open $path w]
    puts $handle [join $frame_columns ,]
    foreach frame $frames {
        if {[dict get $frame light] ni $lights} {
            close $handle
            fail "unknown light [dict get $frame light]"
        }
        puts $handle [format "%.6g,%s,%d,%d" {*}[lmap name $frame_columns {dict get $frame $name}]]
    }
    close $handle
}

# Runs the model on FRAMES with PARAMS in DIRECTORY under NAME and returns its records
proc model::run {directory name params frames} {
    variable program
    if {![file executable $program]} {
        fail "missing $program (make model)"
    }
    set frames_path [file join $directory $name.frames.csv]
    set records_path [file join $directory $name.records.csv]
    set log [file join $directory $name.model.log]
    write_frames $frames_path $frames
    file delete $records_path
    if {[catch {exec $program +params=$params +frames=$frames_path +records=$records_path >& $log}]} {
        fail "the model failed on $frames_path: [message $log kobalt_span_model]"
    }
    return [read_records $records_path $frames]
}

# Records in frame order, each checked against the frame that was asked for
proc model::read_records {path frames} {
    variable record_columns
    variable lights
    if {![file readable $path]} {
        fail "missing $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set header [split [string trim [lindex $lines 0]] ,]
    foreach name $record_columns {
        if {$name ni $header} {
            fail "$path has no column $name"
        }
    }
    set lines [lrange $lines 1 end]
    if {[llength $lines] != [llength $frames]} {
        fail "$path holds [llength $lines] records for [llength $frames] frames"
    }
    set records {}
    set index 0
    foreach line $lines frame $frames {
        set where "$path record $index"
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $header]} {
            fail "$where: [llength $fields] fields, [llength $header] expected"
        }
        set record [dict create]
        foreach name $header field $fields {
            dict set record $name [string trim $field]
        }
        foreach name {frame charge_pc force frange range ovr out_v vref_v} {
            dict set record $name [number [dict get $record $name] "$where, $name"]
        }
        foreach name {frame force frange range ovr} {
            set value [dict get $record $name]
            if {$value != int($value)} {
                fail "$where: $name [dict get $record $name] is not a whole number"
            }
            dict set record $name [expr {int($value)}]
        }
        if {[dict get $record frame] != $index} {
            fail "$where: frame [dict get $record frame], $index expected"
        }
        if {[dict get $record range] < 0 || [dict get $record range] > 7} {
            fail "$where: range [dict get $record range] is not 0 to 7"
        }
        if {[dict get $record ovr] ni {0 1}} {
            fail "$where: ovr [dict get $record ovr] is not 0 or 1"
        }
        if {[dict get $record force] && [dict get $record range] != [dict get $record frange]} {
            fail "$where: forced range [dict get $record frange] read as range [dict get $record range]"
        }
        if {[dict get $record light] ni $lights} {
            fail "$where: unknown light '[dict get $record light]'"
        }
        set charge [dict get $frame charge_pc]
        if {abs([dict get $record charge_pc] - $charge) > 1e-5 * abs($charge)} {
            fail "$where: charge [dict get $record charge_pc] pC, $charge pC asked for"
        }
        foreach name {light force frange} {
            if {[dict get $record $name] ne [dict get $frame $name]} {
                fail "$where: $name [dict get $record $name], [dict get $frame $name] asked for"
            }
        }
        lappend records $record
        incr index
    }
    return $records
}

# Range boundaries in pC at a MIM density
proc model::boundaries_pc {cmim} {
    variable boundaries
    return [lmap boundary $boundaries {expr {$cmim * $boundary}}]
}

# Fails unless every range, between two adjacent boundaries or outside the outer ones, holds a charge, so that
# every boundary has a charge on each side of it next to it
proc model::check_covered {charges cmim} {
    set edges [list 0.0 {*}[boundaries_pc $cmim] Inf]
    for {set range 0} {$range < 8} {incr range} {
        set low [lindex $edges $range]
        set high [lindex $edges [expr {$range + 1}]]
        set inside 0
        foreach charge $charges {
            if {$charge > $low && $charge < $high} {
                incr inside
            }
        }
        if {$inside == 0} {
            fail [format "no charge between %.4g and %.4g pC (range %d)" $low $high $range]
        }
    }
}

# Designed range of a steady-light charge at a MIM density
proc model::designed_range {charge cmim} {
    set range 0
    foreach boundary [boundaries_pc $cmim] {
        if {$charge > $boundary} {
            incr range
        }
    }
    return $range
}

proc model::environment {name} {
    if {![info exists ::env($name)]} {
        fail "$name is not set; run the bench through signoff"
    }
    return $::env($name)
}

# sweep16 figures over auto-ranged records. A frame counts as below gain 64 where it was designed or read there,
# so that a frame pushed out of range 0 by a moved threshold is not left out.
proc model::sweep_figures {records cmim} {
    set below_64 {}
    set all {}
    foreach record $records {
        set out [out_pct $record]
        lappend all $out
        if {[designed_range [dict get $record charge_pc] $cmim] > 0 || [dict get $record range] > 0} {
            lappend below_64 $out
        }
    }
    if {[llength $below_64] == 0} {
        fail "no frame below gain 64"
    }
    return [dict create min_out_pct [tcl::mathfunc::min {*}$below_64] max_out_pct [tcl::mathfunc::max {*}$all]]
}

# Forced trim frames of steady light at 0.5 and 0.9 of each range's upper boundary
proc model::trim_frames {cmim} {
    variable forced_tops
    set frames {}
    set range 0
    foreach top $forced_tops {
        foreach fraction {0.5 0.9} {
            lappend frames [dict create charge_pc [expr {$fraction * $top * $cmim}] light steady force 1 \
                frange $range]
        }
        incr range
    }
    return $frames
}

# Forced frames of both ranges at each of the seven boundaries, with steady and with LED-timed light
proc model::boundary_frames {cmim} {
    variable forced_tops
    set frames {}
    for {set boundary 0} {$boundary < 7} {incr boundary} {
        set charge [expr {[lindex $forced_tops $boundary] * $cmim}]
        foreach light {steady led} {
            foreach range [list $boundary [expr {$boundary + 1}]] {
                lappend frames [dict create charge_pc $charge light $light force 1 frange $range \
                    boundary $boundary]
            }
        }
    }
    return $frames
}

# Writes COLUMNS of each record, or of the frame it was asked as where the record has no such column
proc model::write_table {path columns records {frames {}}} {
    set handle [open $path w]
    puts $handle [join $columns ,]
    foreach record $records frame [lrange [concat $frames [lrepeat [llength $records] {}]] 0 \
            [expr {[llength $records] - 1}]] {
        puts $handle [join [lmap name $columns {
            expr {[dict exists $record $name] ? [dict get $record $name] : [dict get $frame $name]}
        }] ,]
    }
    close $handle
    return $path
}

# Runs scripts/trim.py with ARGS and returns what it printed
proc model::trim {args} {
    if {[catch {exec python3 scripts/trim.py {*}$args 2>@1} output]} {
        fail "trim.py $args failed: $output"
    }
    return $output
}

# Characterises at the trim point of the run's process and fits the trim table to forced model frames there
proc model::trim_table {directory cmim} {
    set params [characterise [file join $directory trim_point] -vdd 3.3 -temp 25]
    set records [run $directory trim_point $params [trim_frames $cmim]]
    set table [file join $directory trim_table.csv]
    trim fit [write_table [file join $directory trim_fit.csv] {range charge_pc out_v} $records] $table
    if {![file readable $table]} {
        fail "trim.py fit wrote no $table"
    }
    return $table
}
