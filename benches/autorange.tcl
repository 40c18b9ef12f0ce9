# One whole-circuit frame, and at a corner the model on the same frame

source [file join [file dirname [file normalize [info script]]] measure spice.tcl]
source [file join [file dirname [file normalize [info script]]] measure agree.tcl]

set directory [model::environment SIGNOFF_DIR]
set frames_path [file join $directory frames.csv]

# Transistor frame
measure::report autorange {
    spice::write_deck benches/autorange.sp [pwd] $directory [model::environment SIGNOFF_HEADER] \
        [model::environment SIGNOFF_NETLIST] [dict create charge_pc [model::environment SIGNOFF_CHARGE_PC]]
    spice::run $directory
    frames::check_settled [file join $directory settle.csv]
    frames::figures autorange $frames_path [file join $directory power.csv]
}

# Model on the same frame, at a corner only
if {[model::environment SIGNOFF_SEED] eq {}} {
    measure::report autorange {
        set params [model::characterise [file join $directory model]]
        set row [lindex [frames::read_csv $frames_path $frames::columns] 0]
        model::run $directory agree $params [agree::frame [dict get $row q_pc]]
        agree::figures $frames_path [file join $directory agree.records.csv]
    }
}
