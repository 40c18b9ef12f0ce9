# Helpers shared by the measurement scripts

namespace eval measure {}

proc measure::finite {value where} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        return -code error -errorcode MEASURE "$where: '$value' is not a finite number"
    }
    return $value
}

# Runs a script that returns figures and prints them as name = value; any error exits 1
proc measure::report {name script} {
    if {[catch {uplevel 1 $script} figures]} {
        puts stderr "$name: $figures"
        exit 1
    }
    dict for {figure value} $figures {
        puts [format "%s = %.6g" $figure $value]
    }
}
