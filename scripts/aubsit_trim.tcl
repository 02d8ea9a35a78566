# AUBSIT one-point trim

source [file join [file dirname [file normalize [info script]]] aubsit_reading.tcl]

namespace eval aubsit::trim {
    variable mid_code 32
    variable last_code 63
    variable trim_temperature 30.0
    variable nominal_supply 1.2
}

# Refuse a code that the trim pins cannot take
proc aubsit::trim::check_code {code} {
    variable last_code
    set text [string trim $code]
    if {![regexp {^[0-9]+$} $text]} {
        error "trim code '$code' is not a whole number from 0 to $last_code"
    }
    scan $text %d value
    if {$value > $last_code} {
        error "trim code $value is outside 0 to $last_code"
    }
    return $value
}

# Refuse a temperature that is no number
proc aubsit::trim::check_temperature {temperature} {
    if {![aubsit::reading::is_number [string trim $temperature]]} {
        error "temperature '$temperature' is not a number"
    }
    return [expr {double([string trim $temperature])}]
}

# Refuse a supply that is no positive number
proc aubsit::trim::check_supply {supply} {
    set text [string trim $supply]
    if {![aubsit::reading::is_number $text] || $text <= 0} {
        error "supply '$supply' is not a positive voltage"
    }
    return [expr {double($text)}]
}

# Predict the trimmed reading at one code
# The density obeys mu/(1 - mu) = I_P/(w I_C), so a weight ratio divides the odds of the reading.
proc aubsit::trim::predicted_reading {odds ratio} {
    set full_scale $aubsit::reading::full_scale
    set trimmed [expr {$odds / $ratio}]
    return [expr {$full_scale * $trimmed / (1.0 + $trimmed)}]
}

# Choose the trim code from a reading at mid-code
proc aubsit::trim::select {reading {temperature ""}} {
    variable trim_temperature
    variable last_code
    aubsit::reading::require_constants
    if {$temperature eq ""} {
        set temperature $trim_temperature
    }
    set temperature [check_temperature $temperature]
    set reading [aubsit::reading::whole_number $reading reading]
    set full_scale $aubsit::reading::full_scale
    set saturation $aubsit::reading::saturation
    if {$reading <= 0 || $reading >= $saturation} {
        error "trim: reading $reading is at the end of the scale and cannot be trimmed"
    }

    # Find the needed weight ratio
    set density [expr {double($reading) / $full_scale}]
    set odds [expr {$density / (1.0 - $density)}]
    set target [aubsit::reading::reading_at $temperature]
    set target_density [expr {$target / $full_scale}]
    if {$target_density <= 0.0 || $target_density >= 1.0} {
        error "trim: the target reading $target at $temperature C lies outside the scale"
    }
    set target_odds [expr {$target_density / (1.0 - $target_density)}]
    set needed [expr {$odds / $target_odds}]

    # Pick the code nearest in degrees
    set table $::aubsit::constants::weight_ratio
    set best -1
    set best_residual 0.0
    for {set code 0} {$code <= $last_code} {incr code} {
        set predicted [predicted_reading $odds [lindex $table $code]]
        set residual [expr {[aubsit::reading::degrees $predicted] - $temperature}]
        if {$best < 0 || abs($residual) < abs($best_residual)} {
            set best $code
            set best_residual $residual
        }
    }

    # Flag a ratio beyond the ends of the table
    set status ok
    set shortfall 0.0
    if {$needed < [lindex $table 0]} {
        set status range
        set best 0
    } elseif {$needed > [lindex $table $last_code]} {
        set status range
        set best $last_code
    }
    if {$status eq "range"} {
        set predicted [predicted_reading $odds [lindex $table $best]]
        set best_residual [expr {[aubsit::reading::degrees $predicted] - $temperature}]
        set shortfall [expr {abs($best_residual)}]
    }

    return [dict create \
        code $best \
        status $status \
        needed_ratio $needed \
        target_reading $target \
        untrimmed_c [expr {[aubsit::reading::degrees $reading] - $temperature}] \
        predicted_c $best_residual \
        shortfall_c $shortfall]
}

# Describe a selection in one sentence
proc aubsit::trim::describe {selection} {
    set code [dict get $selection code]
    set needed [format %.5f [dict get $selection needed_ratio]]
    if {[dict get $selection status] eq "range"} {
        set table $::aubsit::constants::weight_ratio
        return [format "trim range failure: needed weight ratio %s lies beyond the table (%.5f to %.5f), best code %d falls short by %.3f C" \
            $needed [lindex $table 0] [lindex $table end] $code [dict get $selection shortfall_c]]
    }
    return [format "needed weight ratio %s, code %d, predicted residual %.3f C" \
        $needed $code [dict get $selection predicted_c]]
}

# Name a point in a message
proc aubsit::trim::point_text {point} {
    lassign $point code temperature supply
    set text "code $code, $temperature C"
    if {[llength $point] == 3} {
        append text ", $supply V"
    }
    return $text
}

# Read the currents of one kind of point from a log
# A tap point names a code and a temperature, and a supply point adds the supply. The currents
# after a marker line belong to its point, so those of the other kind are passed over.
proc aubsit::trim::parse_points {text marker size} {
    set points [dict create]
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^(tap_point|supply_point)(\s.*)?$} $line -> found rest]} {
            if {$found ne $marker} {
                set current other
                continue
            }
            set fields [regexp -all -inline {\S+} $rest]
            if {[llength $fields] != $size} {
                error "taps: '$line' does not name a point"
            }
            lassign $fields code temperature supply
            set current [list [check_code $code] [check_temperature $temperature]]
            if {$size == 3} {
                lappend current [check_supply $supply]
            }
            if {[dict exists $points $current]} {
                error "taps: [point_text $current] appears twice"
            }
            dict set points $current [dict create]
        } elseif {[regexp {^(ip_ua|ic_ua)\s*=\s*(\S*)} $line -> name value]} {
            if {$current eq ""} {
                error "taps: $name printed before any tap point"
            }
            if {$current eq "other"} {
                continue
            }
            if {![aubsit::reading::is_number $value] || $value <= 0} {
                error "taps: $name at [point_text $current] is '$value', not a positive current"
            }
            dict set points $current $name [expr {double($value)}]
        }
    }
    if {[dict size $points] == 0} {
        error "taps: no [string map {_ { }} $marker]s in the log"
    }
    dict for {point currents} $points {
        foreach name {ip_ua ic_ua} {
            if {![dict exists $currents $name]} {
                error "taps: $name missing at [point_text $point]"
            }
        }
    }
    return $points
}

# Read the tap currents from a log
proc aubsit::trim::parse_taps {text} {
    return [parse_points $text tap_point 2]
}

# Read the supply points from a log
proc aubsit::trim::parse_supply_points {text} {
    return [parse_points $text supply_point 3]
}

# Turn tap currents into the step and range in degrees
proc aubsit::trim::tap_figures {points {temperature ""}} {
    variable trim_temperature
    variable last_code
    variable mid_code
    if {$temperature eq ""} {
        set temperature $trim_temperature
    }
    set temperatures [lsort -real -unique [lmap point [dict keys $points] {lindex $point 1}]]
    if {[llength $temperatures] != 2} {
        error "taps: need exactly two temperatures, not [llength $temperatures] ($temperatures)"
    }
    lassign $temperatures low high
    for {set code 0} {$code <= $last_code} {incr code} {
        foreach tap_temperature $temperatures {
            if {![dict exists $points [list $code $tap_temperature]]} {
                error "taps: code $code at $tap_temperature C is missing"
            }
        }
    }

    # Interpolate mu and its slope at the trim temperature
    for {set code 0} {$code <= $last_code} {incr code} {
        foreach tap_temperature $temperatures {
            set currents [dict get $points [list $code $tap_temperature]]
            set ip [dict get $currents ip_ua]
            set ic [dict get $currents ic_ua]
            set density($tap_temperature) [expr {$ip / ($ip + $ic)}]
        }
        set slope($code) [expr {($density($high) - $density($low)) / ($high - $low)}]
        set mu($code) [expr {$density($low) + $slope($code) * ($temperature - $low)}]
        if {$slope($code) == 0.0} {
            error "taps: mu does not move with temperature at code $code"
        }
    }

    # Find the largest step between adjacent codes
    set direction [expr {($mu($last_code) - $mu(0)) / $slope($mid_code) < 0 ? -1 : 1}]
    set step 0.0
    set step_code 0
    set reversed 0
    for {set code 0} {$code < $last_code} {incr code} {
        set next [expr {$code + 1}]
        set average [expr {($slope($code) + $slope($next)) / 2.0}]
        set degrees [expr {($mu($next) - $mu($code)) / $average}]
        if {$degrees * $direction < 0} {
            incr reversed
        }
        if {abs($degrees) > $step} {
            set step [expr {abs($degrees)}]
            set step_code $code
        }
    }

    # Convert the range ends to degrees
    foreach end [list 0 $last_code] {
        set average [expr {($slope($end) + $slope($mid_code)) / 2.0}]
        set range($end) [expr {($mu($end) - $mu($mid_code)) / $average}]
    }

    return [dict create \
        step_c $step \
        step_code $step_code \
        reversed_steps $reversed \
        range_code0_c $range(0) \
        range_code63_c $range($last_code) \
        mu_mid $mu($mid_code) \
        slope_mid $slope($mid_code)]
}

# Find the change of w I_C with the supply at the code ends
proc aubsit::trim::supply_figures {points low {nominal ""}} {
    variable last_code
    variable nominal_supply
    if {$nominal eq ""} {
        set nominal $nominal_supply
    }
    set low [check_supply $low]
    set nominal [check_supply $nominal]
    set temperatures [lsort -real -unique [lmap point [dict keys $points] {lindex $point 1}]]
    if {[llength $temperatures] != 1} {
        error "taps: need the supply points at one temperature, not [llength $temperatures] ($temperatures)"
    }
    set temperature [lindex $temperatures 0]

    # Compare each code end at both supplies
    set figures [dict create temperature $temperature]
    foreach code [list 0 $last_code] {
        foreach supply [list $nominal $low] {
            set point [list $code $temperature $supply]
            if {![dict exists $points $point]} {
                error "taps: [point_text $point] is missing"
            }
            set current($supply) [dict get $points $point ic_ua]
        }
        dict set figures ic_nominal_code$code $current($nominal)
        dict set figures ic_low_code$code $current($low)
        dict set figures change_code$code [expr {$current($low) / $current($nominal) - 1.0}]
    }
    return $figures
}

# Find the range left beyond the untrimmed error
# The reading must move by minus the untrimmed error, so only the range in that direction counts.
proc aubsit::trim::cover {untrimmed range_code0 range_code63} {
    set up [expr {max($range_code0, $range_code63)}]
    set down [expr {min($range_code0, $range_code63)}]
    if {$untrimmed < 0} {
        return [expr {$up + $untrimmed}]
    } elseif {$untrimmed > 0} {
        return [expr {-$down - $untrimmed}]
    }
    return [expr {min($up, -$down)}]
}

# Pick the largest magnitude of a list
proc aubsit::trim::largest_magnitude {values} {
    if {[llength $values] == 0} {
        error "no values to take the largest of"
    }
    set largest 0.0
    foreach value $values {
        if {![aubsit::reading::is_number $value]} {
            error "'$value' is not a number"
        }
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# Write the control block of one conversion
# Reset restores the deck's own temperature, so the temperature is set after it.
proc aubsit::trim::conversion_control {code temperature probe {supply ""}} {
    set code [check_code $code]
    set temperature [check_temperature $temperature]
    set lines [list .control "set num_threads=1" "alterparam trim_code=$code"]
    if {$supply ne ""} {
        lappend lines "alterparam vdd=[format %g [check_supply $supply]]"
    }
    lappend lines reset "option temp=$temperature" run
    if {$probe ne ""} {
        lappend lines "print $probe"
    }
    lappend lines quit .endc
    return [join $lines \n]
}

# List every code at each temperature
proc aubsit::trim::tap_points {temperatures} {
    variable last_code
    set points {}
    for {set code 0} {$code <= $last_code} {incr code} {
        foreach temperature $temperatures {
            lappend points [list $code $temperature]
        }
    }
    return $points
}

# List the code ends at each supply
proc aubsit::trim::supply_points {temperature supplies} {
    variable last_code
    set points {}
    foreach code [list 0 $last_code] {
        foreach supply $supplies {
            lappend points [list $code $temperature $supply]
        }
    }
    return $points
}

# Read I_P and w I_C at an operating point, after a line that names the point
proc aubsit::trim::point_lines {marker} {
    return [list op "echo $marker" \
        "let ip_ua = i(vsense_ip) * 1e6" \
        "let ic_ua = i(vsense_ic) * 1e6" \
        "print ip_ua ic_ua"]
}

# Write the control block of a run of tap currents
# The deck must hold zero-volt sources vsense_ip and vsense_ic that carry I_P and w I_C from
# their positive to their negative node.
proc aubsit::trim::taps_control {points {supply_points {}}} {
    set lines [list .control "set num_threads=1"]
    set previous ""
    foreach point $points {
        lassign $point code temperature
        set code [check_code $code]
        set temperature [check_temperature $temperature]
        if {$code ne $previous} {
            lappend lines "alterparam trim_code=$code" reset
            set previous $code
        }
        lappend lines "option temp=$temperature" \
            {*}[point_lines "tap_point $code [format %g $temperature]"]
    }

    # Visit the supply points last
    # A supply set by alterparam holds through every later reset, so no tap point may follow.
    foreach point $supply_points {
        lassign $point code temperature supply
        set code [check_code $code]
        set temperature [check_temperature $temperature]
        set supply [format %g [check_supply $supply]]
        lappend lines "alterparam trim_code=$code" "alterparam vdd=$supply" reset \
            "option temp=$temperature" \
            {*}[point_lines "supply_point $code [format %g $temperature] $supply"]
    }
    lappend lines quit .endc
    return [join $lines \n]
}

# Assemble a deck from its parts
proc aubsit::trim::deck {title includes control} {
    set lines [list $title]
    foreach path $includes {
        lappend lines ".include $path"
    }
    lappend lines $control .end
    return "[join $lines \n]\n"
}

# Find the errors in an ngspice log
proc aubsit::trim::log_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|simulation interrupted|timestep too small|no such vector|fatal|aborted|unknown model type} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Run one deck in its own folder
proc aubsit::trim::run_deck {folder text} {
    file mkdir $folder
    set deck [file join $folder deck.cir]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    # Place the kit's spiceinit, which loads the OSDI models, beside the deck
    set spiceinit [file join $folder .spiceinit]
    if {![file exists $spiceinit]} {
        if {[info exists ::env(SIGNOFF_DIR)] && [file exists [file join $::env(SIGNOFF_DIR) .spiceinit]]} {
            file copy [file join $::env(SIGNOFF_DIR) .spiceinit] $spiceinit
        } else {
            if {![info exists ::env(PDK_ROOT)]} {
                error "PDK_ROOT is not set"
            }
            set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
            if {![file exists $kit]} {
                error "the kit's spiceinit $kit does not exist"
            }
            file copy $kit $spiceinit
        }
    }
    set ::env(PDK) ihp-sg13g2

    # Keep the two streams apart, since ngspice interleaves them within a line
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.cir > run.log 2> stderr.log} message]
    cd $here
    set text ""
    set errors {}
    foreach name {run.log stderr.log} {
        set path [file join $folder $name]
        if {[file exists $path]} {
            set channel [open $path r]
            set content [read $channel]
            close $channel
            lappend errors {*}[log_errors $content]
            if {$name eq "run.log"} {
                set text $content
            }
        }
    }
    if {$failed || [llength $errors] > 0} {
        set first [expr {[llength $errors] ? [lindex $errors 0] : $message}]
        error "ngspice failed in $folder: $first"
    }
    return $text
}
