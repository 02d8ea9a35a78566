# Post script tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# The simple constants map D to 0.1 D - 382.8 C
set simple [file join $cases trim_constants_simple.tcl]

# Run a post script on one log of tests/cases
proc post {script log environment} {
    global scratch cases scripts simple
    set folder [file join $scratch post]
    file delete -force $folder
    file mkdir $folder
    if {$log ne ""} {
        file copy [file join $cases $log] [file join $folder run.log]
    }
    return [run_script [file join $scripts $script] [list -constants $simple] \
        [list SIGNOFF_DIR $folder {*}$environment]]
}

# Check the convert post
test convert-known {a reading of 4396 at 30 C} {
    lassign [post convert_post.tcl trim_convert_ngspice.log {SIGNOFF_TEMP 30}] code output
    set figures [figures $output]
    list $code [dict get $figures reading_c] [dict get $figures error_c]
} {0 56.8000 26.8000}
test convert-sign {the same reading at 85 C errs low} {
    lassign [post convert_post.tcl trim_convert_ngspice.log {SIGNOFF_TEMP 85}] code output
    list $code [dict get [figures $output] error_c]
} {0 -28.2000}
test convert-count-high {a reading six codes above the applied decisions} {
    lassign [post convert_post.tcl trim_convert_ngspice.log {SIGNOFF_TEMP 30}] code output
    set figures [figures $output]
    list $code [dict get $figures count_error] [dict get $figures newton_k] [dict get $figures time_points]
} {0 6 98.765 31234}
test convert-count-low {a reading four codes below the applied decisions} {
    lassign [post convert_post.tcl convert_count_low.log {SIGNOFF_TEMP 30}] code output
    set figures [figures $output]
    list $code [dict get $figures count_error] [dict get $figures newton_k] [dict get $figures time_points]
} {0 -4 123.456 4567}
foreach {name log pattern} {
    no-count convert_no_count.log {*no 'applied_count = N' line*}
    broken-count convert_broken_count.log {*applied_count: -1 is outside 0 to 8191*}
    no-iterations convert_no_iterations.log {*no 'Transient iterations = N' line*}
    garbled-iterations convert_garbled_iterations.log {*'9.8e4' is not a count*}
    no-points convert_no_points.log {*no 'Transient timepoints = N' line*}
    missing trim_convert_missing.log {*no 'reading = N' line*}
    garbled trim_convert_garbled.log {*is not a number*}
    over trim_convert_over.log {*outside 0 to 8191*}
    fraction trim_convert_fraction.log {*not a whole number*}
    empty trim_convert_empty.log {*is empty*}
    absent {} {*does not exist*}
} {
    test convert-refuse-$name "a $name reading fails" {
        lassign [post convert_post.tcl $log {SIGNOFF_TEMP 30}] code output errors
        list $code [string match $pattern $errors] [dict exists [figures $output] error_c]
    } {1 1 0}
}
test convert-refuse-temperature {no temperature fails} {
    lassign [post convert_post.tcl trim_convert_ngspice.log {}] code output errors
    list $code [string match {*SIGNOFF_TEMP is not set*} $errors]
} {1 1}
test convert-refuse-garbled-temperature {a garbled temperature fails} {
    lassign [post convert_post.tcl trim_convert_ngspice.log {SIGNOFF_TEMP 3o}] code output errors
    list $code [string match {*is not a temperature*} $errors]
} {1 1}

# Check the supply post
test supply-rising {a reading that rises by 10 codes} {
    lassign [post supply_post.tcl trim_supply_rising.log {}] code output
    list $code [dict get [figures $output] shift_c]
} {0 1.0000}
test supply-falling {a reading that falls by 25 codes is still a positive shift} {
    lassign [post supply_post.tcl trim_supply_falling.log {}] code output
    set figures [figures $output]
    list $code [dict get $figures shift_c] [dict get $figures reading_low_c] [dict get $figures reading_high_c]
} {0 2.5000 29.7000 27.2000}
test supply-refuse-missing {a missing high reading fails} {
    lassign [post supply_post.tcl trim_supply_missing.log {}] code output errors
    list $code [string match {*reading_high: no 'reading_high = N' line*} $errors] [dict exists [figures $output] shift_c]
} {1 1 0}
test supply-refuse-convert-log {a log of one conversion fails} {
    lassign [post supply_post.tcl trim_convert_ngspice.log {}] code output errors
    list $code [string match {*reading_low: no*} $errors]
} {1 1}
test supply-refuse-absent {no log fails} {
    lassign [post supply_post.tcl {} {}] code output errors
    list $code [string match {*does not exist*} $errors]
} {1 1}

cleanupTests
