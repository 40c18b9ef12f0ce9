# Agreement of the model with a transistor frame on the held output and the range code

source [file join [file dirname [file normalize [info script]]] .. frames.tcl]
source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval agree {
    variable full_scale 1.2
}

proc agree::fail {message} {
    return -code error -errorcode AGREE $message
}

# The model frame that matches an auto-ranged transistor frame of steady light
proc agree::frame {charge_pc} {
    return [list [dict create charge_pc $charge_pc light steady force 0 frange 0]]
}

# |OUT_model - OUT_transistor| of FS. A differing range code is a failure, not an error of some size.
proc agree::compare {transistor_range transistor_out model_record} {
    variable full_scale
    set model_range [dict get $model_record range]
    if {$transistor_range eq {}} {
        fail "the transistor frame's RANGE is undecided"
    }
    if {$transistor_range != $model_range} {
        fail "range codes differ: transistor $transistor_range, model $model_range"
    }
    set difference [expr {[dict get $model_record out_v] - $transistor_out}]
    return [dict create agree_err_pct [expr {100.0 * abs($difference) / $full_scale}]]
}

# Figures from the transistor frame in FRAMES_PATH (benches/frames.tcl records) and the model's records
proc agree::figures {frames_path records_path} {
    set rows [frames::read_csv $frames_path $frames::columns]
    if {[llength $rows] != 1} {
        fail "$frames_path holds [llength $rows] frames, one expected"
    }
    set row [lindex $rows 0]
    set records [model::read_records $records_path [frame [dict get $row q_pc]]]
    return [compare [frames::decode $row] [dict get $row out_v] [lindex $records 0]]
}
