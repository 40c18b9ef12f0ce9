# Decks that a command bench writes and runs itself, with the checks that signoff makes on a plain deck

namespace eval spice {
    # Log lines that fail a run whatever its exit status, since ngspice exits 0 after most of them
    variable failures {
        {^\s*error\M}
        {\mfailed\M}
        {timestep too small}
        {simulation\(s\) aborted}
        {no such (vector|variable)}
        {is not available}
    }
    variable end_block {.control
let run_end = time[length(time) - 1]
echo "$&run_end,$&tend" > end.csv
.endc}
}

proc spice::fail {message} {
    return -code error -errorcode SPICE $message
}

proc spice::read_file {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Deck text with every `.include $ROOT/...` replaced by the file it names, recursively
proc spice::inline {path root} {
    set lines {}
    foreach line [split [read_file $path] "\n"] {
        if {[regexp -nocase {^\s*\.include\s+"?\$ROOT/([^"\s]+)"?\s*$} $line -> relative]} {
            lappend lines "* $relative" [inline [file join $root $relative] $root]
        } else {
            lappend lines $line
        }
    }
    return [join $lines "\n"]
}

# Writes DIR/run.sp from a deck of the project, with the run's header, cells and PARAMS after the deck's title.
# A d_cosim program under $ROOT is linked into DIR and named from there, as signoff does. The deck's transient
# must end at the vector tend, which the last control block writes beside the run's end for check_end.
proc spice::write_deck {deck root directory header netlist params} {
    variable end_block
    set body [split [inline [file join $root $deck] $root] "\n"]
    set text [lindex $body 0]
    append text "\n.include $header\n.include $netlist\n"
    dict for {name value} $params {
        append text ".param $name=$value\n"
    }
    set body [join [lrange $body 1 end] "\n"]
    foreach {match relative} [regexp -all -inline {\$ROOT/([^"\s]+\.vvp)} $body] {
        if {![file readable [file join $root $relative]]} {
            fail "missing $relative"
        }
        set link [file join $directory [file tail $relative]]
        file delete $link
        file link -symbolic $link [file join $root $relative]
        set body [string map [list $match ./[file tail $relative]] $body]
    }
    if {[string first {$ROOT} $body] >= 0} {
        fail "$deck names \$ROOT outside an .include or a .vvp path"
    }
    set body [string trimright $body]
    if {![regexp -nocase {\n\.end$} $body]} {
        fail "$deck does not finish with .end"
    }
    set body "[string range $body 0 end-4]$end_block\n.end"
    append text $body "\n"
    set path [file join $directory run.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# First failure that a log shows, or an empty string
proc spice::log_failure {text} {
    variable failures
    foreach line [split $text "\n"] {
        foreach pattern $failures {
            if {[regexp -nocase -- $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return {}
}

# Run end against the requested end, from the two numbers of end.csv
proc spice::check_end {path} {
    set fields [split [string trim [read_file $path]] ,]
    if {[llength $fields] != 2} {
        fail "$path holds no run end and requested end"
    }
    lassign $fields reached requested
    foreach value [list $reached $requested] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            fail "$path: '$value' is not a number"
        }
    }
    if {$reached < $requested * (1.0 - 1e-9)} {
        fail "the run ended at $reached s, before its end time $requested s"
    }
}

# Runs ngspice -b on DIR/run.sp and fails on a non-zero exit, a failure in the log or an early end
proc spice::run {directory} {
    set log [file join $directory run.log]
    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b run.sp >& run.log} message]
    cd $here
    if {$status} {
        fail "ngspice failed in $directory ($message); see $log"
    }
    set failure [log_failure [read_file $log]]
    if {$failure ne {}} {
        fail "ngspice in $directory: $failure"
    }
    check_end [file join $directory end.csv]
}
