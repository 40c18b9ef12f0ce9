# The model over 16 log-spaced charges from 0.05 to 12 pC at the run's corner

source [file join [file dirname [file normalize [info script]]] measure model.tcl]

measure::report sweep16 {
    set directory [model::environment SIGNOFF_DIR]
    set cmim [model::environment SIGNOFF_CMIM]
    set charges [model::log_spaced 0.05 12.0 16]
    model::check_covered $charges $cmim
    set params [model::characterise [file join $directory model]]
    set frames [lmap charge $charges {dict create charge_pc $charge light steady force 0 frange 0}]
    model::sweep_figures [model::run $directory sweep16 $params $frames] $cmim
}
