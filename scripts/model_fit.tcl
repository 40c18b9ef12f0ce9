# Least-squares fits and frame tables for the channel model's characterisation.

namespace eval model_fit {}

# Polynomial of the given degree through points x, y: coefficients from the constant up, and the rms residual
proc model_fit::polynomial {xs ys degree} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "fit: [llength $xs] abscissas for [llength $ys] ordinates"
    }
    set terms [expr {$degree + 1}]
    if {$count < $terms} {
        error "fit: $count points for $terms coefficients"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "fit: not a number: '$value'"
        }
    }
    # Normal equations, scaled so that the largest abscissa is 1
    set scale 0.0
    foreach x $xs { set scale [expr {max($scale, abs($x))}] }
    if {$scale == 0.0} { set scale 1.0 }
    set matrix {}
    for {set row 0} {$row < $terms} {incr row} {
        set line {}
        for {set column 0} {$column <= $terms} {incr column} { lappend line 0.0 }
        lappend matrix $line
    }
    foreach x $xs y $ys {
        set u [expr {$x / $scale}]
        for {set row 0} {$row < $terms} {incr row} {
            for {set column 0} {$column < $terms} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $u ** ($row + $column)}]
            }
            lset matrix $row $terms [expr {[lindex $matrix $row $terms] + $y * $u ** $row}]
        }
    }
    set solution [model_fit::solve $matrix]
    set coefficients {}
    for {set power 0} {$power < $terms} {incr power} {
        lappend coefficients [expr {[lindex $solution $power] / $scale ** $power}]
    }
    set sum 0.0
    foreach x $xs y $ys {
        set sum [expr {$sum + ([model_fit::evaluate $coefficients $x] - $y) ** 2}]
    }
    return [list $coefficients [expr {sqrt($sum / $count)}]]
}

proc model_fit::evaluate {coefficients x} {
    set value 0.0
    set power 0
    foreach coefficient $coefficients {
        set value [expr {$value + $coefficient * $x ** $power}]
        incr power
    }
    return $value
}

# Gaussian elimination with partial pivoting on an augmented matrix
proc model_fit::solve {matrix} {
    set size [llength $matrix]
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} { set best $row }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-300} {
            error "fit: the points do not determine the coefficients"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column \
                    [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set solution {}
    for {set row 0} {$row < $size} {incr row} {
        lappend solution [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Gain g, quadratic term c and offset of y = offset + g x (1 - c x), with the rms residual
proc model_fit::compression {xs ys} {
    lassign [model_fit::polynomial $xs $ys 2] coefficients residual
    lassign $coefficients offset gain square
    if {$gain == 0.0} { error "fit: zero gain" }
    return [list $gain [expr {-$square / $gain}] $offset $residual]
}

# Charge that gives a rise v on y = q/c (1 - a q/c), on the branch through zero
proc model_fit::invert {v capacitance quadratic} {
    if {$quadratic == 0.0} { return [expr {$v * $capacitance}] }
    set discriminant [expr {1.0 - 4.0 * $quadratic * $v}]
    if {$discriminant < 0.0} { error "fit: $v V is past the top of the integrator's curve" }
    return [expr {$capacitance * (1.0 - sqrt($discriminant)) / (2.0 * $quadratic)}]
}

# Rows of a CSV table with a header, as dicts; every listed column must be present and numeric
proc model_fit::read_table {file columns} {
    if {![file readable $file]} { error "no table $file" }
    set handle [open $file r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set header [split [string trim [lindex $lines 0]] ,]
    foreach column $columns {
        if {$column ni $header} { error "$file: no column $column" }
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $header]} {
            error "$file line $number: [llength $fields] fields for [llength $header] columns"
        }
        set row {}
        foreach name $header value $fields {
            set value [string trim $value]
            if {$name in $columns && (![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value])} {
                error "$file line $number: $name is not a number: '$value'"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} { error "$file: no rows" }
    return $rows
}

# An ngspice log with an error, a failed measure or a stopped transient fails
proc model_fit::check_log {file} {
    if {![file readable $file]} { error "no log $file" }
    set handle [open $file r]
    set text [read $handle]
    close $handle
    # The cause of a stop comes first, since every measure after it fails as well.
    foreach pattern {{timestep too small} {\maborted\M} {\merror\M} {\mfailed\M} {out of interval}} {
        if {[regexp -nocase -line "^.*$pattern.*\$" $text line]} { error "[file tail $file]: [string trim $line]" }
    }
}
