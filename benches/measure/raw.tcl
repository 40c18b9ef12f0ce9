# Reader for the binary raw files that ngspice's write command makes

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval raw {}

proc raw::fail {message} {
    return -code error -errorcode RAW $message
}

# Header and data of one plot. Returns a dict with names, npoints, complex, data and offset.
proc raw::open_file {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set marker [string first "Binary:\n" $data]
    if {$marker < 0} {
        fail "$path is not a binary raw file"
    }
    set header [encoding convertfrom utf-8 [string range $data 0 [expr {$marker - 1}]]]
    set flags ""
    set nvars -1
    set npoints -1
    set names {}
    set in_variables 0
    foreach line [split $header "\n"] {
        if {$in_variables} {
            if {[string trim $line] eq ""} {
                continue
            }
            set fields [split [string trimleft $line "\t "] "\t"]
            if {[llength $fields] < 3 || ![string is integer -strict [lindex $fields 0]]} {
                fail "$path: unreadable variable line '$line'"
            }
            lappend names [lindex $fields 1]
            continue
        }
        switch -glob -- $line {
            "Flags:*" {set flags [string trim [string range $line 6 end]]}
            "No. Variables:*" {set nvars [string trim [string range $line 14 end]]}
            "No. Points:*" {set npoints [string trim [string range $line 11 end]]}
            "Variables:*" {set in_variables 1}
        }
    }
    if {![string is integer -strict $nvars] || ![string is integer -strict $npoints]
            || $nvars < 1 || $npoints < 1} {
        fail "$path: no variable or point count"
    }
    if {[llength $names] != $nvars} {
        fail "$path: [llength $names] variables listed, $nvars announced"
    }
    set complex [expr {[string match *complex* $flags] ? 1 : 0}]
    set offset [expr {$marker + 8}]
    set expected [expr {$offset + $npoints * $nvars * 8 * (1 + $complex)}]
    if {[string length $data] != $expected} {
        fail "$path: [string length $data] bytes, $expected expected (truncated or garbled)"
    }
    return [dict create names $names npoints $npoints complex $complex data $data offset $offset]
}

# Columns by name: real values, or {re im} pairs for a complex plot
proc raw::columns {plot wanted} {
    set names [dict get $plot names]
    set data [dict get $plot data]
    set npoints [dict get $plot npoints]
    set width [expr {8 * (1 + [dict get $plot complex])}]
    set row_bytes [expr {[llength $names] * $width}]
    set result [dict create]
    foreach name $wanted {
        # ngspice's write wraps a voltage vector's name in v()
        set index [lsearch -exact $names $name]
        if {$index < 0} {
            set index [lsearch -exact $names "v($name)"]
        }
        if {$index < 0} {
            fail "no vector $name"
        }
        set values {}
        set position [expr {[dict get $plot offset] + $index * $width}]
        for {set point 0} {$point < $npoints} {incr point} {
            if {$width == 8} {
                binary scan $data @${position}q value
                lappend values $value
            } else {
                binary scan $data @${position}qq re im
                lappend values [list $re $im]
            }
            incr position $row_bytes
        }
        dict set result $name $values
    }
    return $result
}
