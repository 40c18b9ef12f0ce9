# Trim at 3.3 V and 25 C, then the mismatch at the boundaries at the run's supply and temperature

source [file join [file dirname [file normalize [info script]]] measure model.tcl]

measure::report trim {
    set directory [model::environment SIGNOFF_DIR]
    set cmim [model::environment SIGNOFF_CMIM]
    set table [model::trim_table $directory $cmim]

    # Boundary frames at the run's supply and temperature
    set params [model::characterise [file join $directory corner]]
    set frames [model::boundary_frames $cmim]
    set records [model::run $directory boundaries $params $frames]
    set boundaries [model::write_table [file join $directory boundaries.csv] \
        {boundary range charge_pc out_v light} $records $frames]
    set output [model::trim mismatch $table $boundaries]
    set handle [open [file join $directory mismatch.log] w]
    puts $handle $output
    close $handle
    if {![regexp -line {^mismatch_pct = (\S+)$} $output -> mismatch]} {
        model::fail "trim.py mismatch printed no mismatch_pct: $output"
    }
    dict create mismatch_pct [model::number $mismatch "trim.py mismatch_pct"]
}
