# 200 auto-ranged model frames from 0.02 to 12 pC with the trim of the run's process, into transfer.csv

source [file join [file dirname [file normalize [info script]]] measure model.tcl]

measure::report transfer {
    set directory [model::environment SIGNOFF_DIR]
    set cmim [model::environment SIGNOFF_CMIM]
    set table [model::trim_table $directory $cmim]

    # Auto-ranged frames at the run's supply and temperature
    set params [model::characterise [file join $directory corner]]
    set frames [lmap charge [model::log_spaced 0.02 12.0 200] {
        dict create charge_pc $charge light steady force 0 frange 0
    }]
    set records [model::run $directory transfer $params $frames]
    set columns {charge_pc range ovr out_v vref_v}
    set untrimmed [model::write_table [file join $directory transfer_records.csv] $columns $records]
    set trimmed [file join $directory transfer_trimmed.csv]
    model::trim charge $table $untrimmed $trimmed

    # Trimmed error of reading
    set worst 0.0
    set handle [open $trimmed r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[lindex $lines 0] ne "[join $columns ,],charge_trimmed_pc" || [llength $lines] != [llength $frames] + 1} {
        model::fail "$trimmed does not hold one trimmed charge for each of [llength $frames] frames"
    }
    set output [open [file join $directory transfer.csv] w]
    puts $output "charge_pc,range,ovr,out_pct,charge_trimmed_pc,error_pct"
    foreach line [lrange $lines 1 end] record $records {
        set fields [split $line ,]
        set charge [model::number [lindex $fields 0] "$trimmed charge_pc"]
        set charge_trimmed [model::number [lindex $fields end] "$trimmed charge_trimmed_pc"]
        set error [expr {100.0 * ($charge_trimmed - $charge) / $charge}]
        set worst [expr {max($worst, abs($error))}]
        puts $output [format "%.6g,%d,%d,%.6g,%.6g,%.6g" $charge [dict get $record range] [dict get $record ovr] \
            [model::out_pct $record] $charge_trimmed $error]
    }
    close $output
    dict create max_trimmed_err_pct $worst
}
