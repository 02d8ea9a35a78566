# AUBSIT reading to degrees

namespace eval aubsit::reading {
    variable full_scale 8256
    variable saturation 8191
    variable script_folder [file dirname [file normalize [info script]]]
    variable constants_file [file join $script_folder aubsit_constants.tcl]
    variable loaded ""
}

# Load the design constants
proc aubsit::reading::load_constants {{path ""}} {
    variable constants_file
    variable loaded
    if {$path eq ""} {
        set path $constants_file
    }
    set path [file normalize $path]
    if {![file readable $path]} {
        error "design constants: cannot read $path"
    }
    namespace eval ::aubsit::constants {}
    foreach name {slope_c offset_c fit_points weight_ratio} {
        unset -nocomplain ::aubsit::constants::$name
    }
    uplevel #0 [list source $path]
    foreach name {slope_c offset_c fit_points weight_ratio} {
        if {![info exists ::aubsit::constants::$name]} {
            error "design constants: $path does not set $name"
        }
    }
    set slope $::aubsit::constants::slope_c
    if {![is_number $slope] || $slope <= 0} {
        error "design constants: slope_c must be a positive number, not '$slope'"
    }
    if {![is_number $::aubsit::constants::offset_c]} {
        error "design constants: offset_c is not a number"
    }
    set table $::aubsit::constants::weight_ratio
    if {[llength $table] != 64} {
        error "design constants: weight_ratio holds [llength $table] entries, not 64"
    }
    set previous 0.0
    foreach ratio $table {
        if {![is_number $ratio] || $ratio <= $previous} {
            error "design constants: weight_ratio must rise with the code, and '$ratio' does not"
        }
        set previous $ratio
    }
    if {abs([lindex $table 32] - 1.0) > 1e-9} {
        error "design constants: weight_ratio at code 32 is [lindex $table 32], not 1"
    }
    set loaded $path
    return $path
}

proc aubsit::reading::require_constants {} {
    variable loaded
    if {$loaded eq ""} {
        load_constants
    }
}

# Test for a plain decimal number
# Tcl takes nan and inf as doubles, which no log may pass off as a value.
proc aubsit::reading::is_number {text} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
}

# Check one printed reading
# A reading is whole, but ngspice may print it in floating point (4.123000e+03).
proc aubsit::reading::whole_number {text name} {
    variable saturation
    if {![is_number $text]} {
        error "$name: '$text' is not a number"
    }
    set value [expr {double($text)}]
    set whole [expr {round($value)}]
    if {abs($value - $whole) > 1e-3} {
        error "$name: $text is not a whole number"
    }
    if {$whole < 0 || $whole > $saturation} {
        error "$name: $whole is outside 0 to $saturation"
    }
    return $whole
}

# Find one reading in a log
proc aubsit::reading::parse {text {name reading}} {
    if {![regexp {^[A-Za-z_][A-Za-z_0-9]*$} $name]} {
        error "'$name' is not a figure name"
    }
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S*)" $line -> token]} {
            lappend values [whole_number $token $name]
        }
    }
    if {[llength $values] == 0} {
        error "$name: no '$name = N' line in the log"
    }
    if {[llength [lsort -unique $values]] > 1} {
        error "$name: the log holds different values ([join $values {, }])"
    }
    return [lindex $values 0]
}

# Read one reading from a log file
proc aubsit::reading::from_log {path {name reading}} {
    if {![file exists $path]} {
        error "$name: log $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$name: log $path is empty"
    }
    return [parse $text $name]
}

# Read a count that ngspice's rusage prints
proc aubsit::reading::rusage_count {path label} {
    if {![file exists $path]} {
        error "$label: log $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [regexp -all -inline -line "^$label = (.*)\$" $text]
    if {[llength $values] == 0} {
        error "$label: no '$label = N' line in the log"
    }
    if {[llength $values] > 2} {
        error "$label: the log holds more than one '$label' line"
    }
    set token [string trim [lindex $values 1]]
    if {![regexp {^[0-9]+$} $token]} {
        error "$label: '$token' is not a count"
    }
    return [scan $token %d]
}

# Map a reading to degrees
proc aubsit::reading::degrees {reading} {
    require_constants
    return [expr {$::aubsit::constants::slope_c * $reading + $::aubsit::constants::offset_c}]
}

# Map degrees to the ideal reading
proc aubsit::reading::reading_at {temperature} {
    require_constants
    return [expr {($temperature - $::aubsit::constants::offset_c) / $::aubsit::constants::slope_c}]
}

# Read a temperature from the environment
proc aubsit::reading::temperature_from_env {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    set text [string trim $::env($name)]
    if {![is_number $text]} {
        error "$name: '$text' is not a temperature"
    }
    return [expr {double($text)}]
}
