# AUBSIT trim bench

source [file join [file dirname [file normalize [info script]]] aubsit_trim.tcl]

namespace eval trim_bench {
    variable settings [dict create \
        -constants [file join [file dirname [file normalize [info script]]] aubsit_constants.tcl] \
        -conversion benches/conversion.cir \
        -taps benches/trim_taps.cir \
        -probe "" \
        -run all]
    variable tap_temperatures {25 35}
    variable check_temperatures {0 30 85}
    variable supply_temperature 0
    variable low_supply 1.14
    variable crossings {{0 1.14 low} {85 1.26 high}}
    variable title "AUBSIT trim conversion"
    variable probe_values {}
}

proc trim_bench::progress {text} {
    puts "trim: $text"
    flush stdout
}

proc trim_bench::figure {name value {form %.4f}} {
    puts "$name = [format $form $value]"
    flush stdout
}

proc trim_bench::fail {message} {
    puts stderr "trim: $message"
    flush stderr
    exit 1
}

# Read the options
proc trim_bench::parse_options {arguments} {
    variable settings
    if {[llength $arguments] % 2} {
        error "usage: trim_bench.tcl ?-constants FILE? ?-conversion FILE? ?-taps FILE? ?-run all|taps? -probe EXPRESSION"
    }
    foreach {name value} $arguments {
        if {![dict exists $settings $name]} {
            error "unknown option $name"
        }
        dict set settings $name $value
    }
    if {[dict get $settings -run] ni {all taps}} {
        error "-run takes all or taps, not '[dict get $settings -run]'"
    }
    if {[dict get $settings -probe] eq ""} {
        error "give the mismatch probe with -probe (a device parameter such as @n.xcell.xm1.nsg13_lv_nmos\[delvto\])"
    }
}

# Find a file named by the environment
proc trim_bench::env_file {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    set path [file normalize $::env($name)]
    if {![file exists $path]} {
        error "$name names $path, which does not exist"
    }
    return $path
}

proc trim_bench::project_file {option} {
    variable settings
    set path [file normalize [dict get $settings $option]]
    if {![file exists $path]} {
        error "$option names $path, which does not exist"
    }
    return [expanded $path]
}

# Add the kit's standard cells where the netlist lacks them
proc trim_bench::standard_cells {} {
    set in [open [env_file SIGNOFF_NETLIST]]
    set text [read $in]
    close $in
    if {[regexp -nocase {\.subckt\s+sg13g2_buf_2\s} $text]} {
        return {}
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's standard cells cannot be found"
    }
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file exists $cells]} {
        error "the kit's standard cells $cells do not exist"
    }
    return [list $cells]
}

# Inline the project's own includes and name the root
# ngspice expands $ROOT in an include line but not in the d_cosim model's path, so the bench
# writes one expanded copy that every deck of the run includes unchanged.
proc trim_bench::expand_text {path root} {
    set in [open $path]
    set text [read $in]
    close $in
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+\$ROOT/(\S+)\s*$} $line -> relative]} {
            set child [file join $root $relative]
            if {![file exists $child]} {
                error "$path includes $child, which does not exist"
            }
            lappend lines [expand_text $child $root]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $lines \n]
}

proc trim_bench::expanded {path} {
    set root [pwd]
    set target [file join [env_file SIGNOFF_DIR] "[file rootname [file tail $path]].expanded.cir"]
    if {![file exists $target]} {
        set out [open $target w]
        puts $out [expand_text $path $root]
        close $out
    }
    return $target
}

# Run one conversion and return its reading
# Without a supply the conversion runs at the header's.
proc trim_bench::convert {code temperature {supply ""}} {
    variable settings
    variable title
    variable probe_values
    set probe [dict get $settings -probe]
    set includes [concat [list [env_file SIGNOFF_HEADER] [env_file SIGNOFF_NETLIST]] [standard_cells] [list [project_file -conversion]]]
    set control [aubsit::trim::conversion_control $code $temperature $probe $supply]
    if {$supply eq ""} {
        set folder [file join [env_file SIGNOFF_DIR] conversion_${code}_$temperature]
        progress "converting at $temperature C with code $code in $folder"
    } else {
        set folder [file join [env_file SIGNOFF_DIR] conversion_${code}_${temperature}_$supply]
        progress "converting at $temperature C and $supply V with code $code in $folder"
    }
    set log [aubsit::trim::run_deck $folder [aubsit::trim::deck $title $includes $control]]
    set reading [aubsit::reading::parse $log reading]

    # Keep the mismatch probe of every deck
    set value ""
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[string equal -nocase -length [string length $probe] $probe $line]
                && [regexp {=\s*(\S+)$} $line -> value]} {
            break
        }
    }
    if {$value eq ""} {
        error "the log of $folder does not print the mismatch probe $probe"
    }
    lappend probe_values $value
    progress "reading $reading, mismatch probe $value"
    return $reading
}

# Run the tap currents at every code
proc trim_bench::taps {} {
    variable tap_temperatures
    variable supply_temperature
    variable low_supply
    set nominal $aubsit::trim::nominal_supply
    set includes [list [env_file SIGNOFF_HEADER] [env_file SIGNOFF_NETLIST] [project_file -taps]]
    set supply_points [aubsit::trim::supply_points $supply_temperature [list $nominal $low_supply]]
    set control [aubsit::trim::taps_control [aubsit::trim::tap_points $tap_temperatures] $supply_points]
    set folder [file join [env_file SIGNOFF_DIR] taps]
    progress "running the reference blocks at 64 codes and at [join $tap_temperatures { and }] C, then at codes 0 and $aubsit::trim::last_code at $supply_temperature C and $nominal V and $low_supply V, in $folder"
    set log [aubsit::trim::run_deck $folder [aubsit::trim::deck "AUBSIT trim taps" $includes $control]]
    set points [aubsit::trim::parse_taps $log]
    set supply [aubsit::trim::parse_supply_points $log]
    progress "read [dict size $points] operating points and [dict size $supply] supply points"
    set figures [aubsit::trim::tap_figures $points]
    dict set figures supply [aubsit::trim::supply_figures $supply $low_supply $nominal]
    return $figures
}

proc trim_bench::main {arguments} {
    variable settings
    variable check_temperatures
    variable crossings
    variable low_supply
    variable probe_values
    parse_options $arguments
    aubsit::reading::load_constants [dict get $settings -constants]
    foreach name {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_SEED} {
        set condition($name) [expr {[info exists ::env($name)] ? $::env($name) : "unset"}]
    }
    progress "corner $condition(SIGNOFF_CORNER), process $condition(SIGNOFF_PROCESS), supply $condition(SIGNOFF_VDD) V, seed $condition(SIGNOFF_SEED)"
    progress "design constants from [dict get $settings -constants]"

    # Measure the step and range
    set taps [taps]
    figure step_c [dict get $taps step_c]
    figure step_code [dict get $taps step_code] %d
    figure range_code0_c [dict get $taps range_code0_c]
    figure range_code63_c [dict get $taps range_code63_c]
    if {[dict get $taps reversed_steps] > 0} {
        progress "warning: [dict get $taps reversed_steps] steps move the reading against the others"
    }

    # Show the supply's effect on the code ends
    set supply [dict get $taps supply]
    foreach code [list 0 $aubsit::trim::last_code] {
        progress [format "w I_C at code %d and %g C: %.5f uA at %g V, %.5f uA at %g V" $code \
            [dict get $supply temperature] [dict get $supply ic_nominal_code$code] $aubsit::trim::nominal_supply \
            [dict get $supply ic_low_code$code] $low_supply]
        figure supply_change_code${code}_pct [expr {100.0 * [dict get $supply change_code$code]}]
    }
    if {[dict get $settings -run] eq "taps"} {
        progress "taps alone, as -run taps asks, so no conversion"
        return
    }

    # Convert at mid-code and choose the code
    set temperature $aubsit::trim::trim_temperature
    set mid $aubsit::trim::mid_code
    set untrimmed_reading [convert $mid [format %g $temperature]]
    set selection [aubsit::trim::select $untrimmed_reading $temperature]
    set code [dict get $selection code]
    set untrimmed [dict get $selection untrimmed_c]
    progress [aubsit::trim::describe $selection]
    set cover [aubsit::trim::cover $untrimmed [dict get $taps range_code0_c] [dict get $taps range_code63_c]]
    if {[dict get $selection status] eq "range"} {
        set cover [expr {min($cover, -[dict get $selection shortfall_c])}]
    }
    figure reading_mid_30 $untrimmed_reading %d
    figure untrimmed_c $untrimmed
    figure code $code %d
    figure needed_ratio [dict get $selection needed_ratio] %.6f
    figure cover_c $cover

    # Convert at the chosen code
    set errors {}
    foreach check $check_temperatures {
        set reading [convert $code $check]
        set error [expr {[aubsit::reading::degrees $reading] - $check}]
        set result($check) $error
        lappend errors $error
        figure reading_$check $reading %d
        figure error_${check}_c $error
    }
    figure error_max_c [aubsit::trim::largest_magnitude $errors]
    figure residual_c $result([format %g $temperature])

    # Convert at the crossings of supply and temperature
    set crossing_errors {}
    foreach crossing $crossings {
        lassign $crossing check supply side
        set reading [convert $code $check $supply]
        set error [expr {[aubsit::reading::degrees $reading] - $check}]
        lappend crossing_errors $error
        figure reading_${check}_$side $reading %d
        figure error_${check}_${side}_c $error
    }
    figure error_crossings_c [aubsit::trim::largest_magnitude $crossing_errors]

    # Show that every deck saw the same draw
    if {[llength [lsort -unique $probe_values]] != 1} {
        error "the mismatch probe differs between the decks ([join $probe_values {, }])"
    }
    progress "mismatch probe equal in all [llength $probe_values] conversions"
}

if {[catch {trim_bench::main $argv} message]} {
    trim_bench::fail $message
}
exit 0
