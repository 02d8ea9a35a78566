# Peak integrator states

namespace eval aubsit::peaks {}

# Check one number
proc aubsit::peaks::number {name value} {
    if {![string is double -strict $value]} {
        error "peak states: $name must be a number, not '$value'"
    }
    return $value
}

# Run the loop for one density
# Both states are in units of S1. The first integrator adds S1 (mu - d), the second adds
# input_gain times the first's state of the cycle before and dac_span times S1 (mu - d),
# and d for the next cycle is 1 when the second state is positive.
proc aubsit::peaks::run {mu input_gain dac_span cycles} {
    foreach {name value} [list mu $mu input_gain $input_gain dac_span $dac_span cycles $cycles] {
        number $name $value
    }
    if {$cycles < 1} {
        error "peak states: cycles must be at least 1, not $cycles"
    }
    set first 0.0
    set second 0.0
    set decision 0
    set peak_first 0.0
    set peak_second 0.0
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set input [expr {$mu - $decision}]
        set second [expr {$second + $input_gain*$first + $dac_span*$input}]
        set first [expr {$first + $input}]
        set peak_first [expr {max($peak_first, abs($first))}]
        set peak_second [expr {max($peak_second, abs($second))}]
        set decision [expr {$second > 0 ? 1 : 0}]
    }
    return [list $peak_first $peak_second]
}

# Sweep the density and keep the largest states
proc aubsit::peaks::sweep {mu_low mu_high steps input_gain dac_span cycles} {
    foreach {name value} [list mu_low $mu_low mu_high $mu_high steps $steps] {
        number $name $value
    }
    if {$steps < 1 || $mu_high < $mu_low} {
        error "peak states: need mu_low <= mu_high and at least one step"
    }
    set worst_first {0.0 0}
    set worst_second {0.0 0}
    for {set step 0} {$step <= $steps} {incr step} {
        set mu [expr {$mu_low + ($mu_high - $mu_low)*$step/double($steps)}]
        lassign [run $mu $input_gain $dac_span $cycles] first second
        if {$first > [lindex $worst_first 0]} {
            set worst_first [list $first $mu]
        }
        if {$second > [lindex $worst_second 0]} {
            set worst_second [list $second $mu]
        }
    }
    return [list {*}$worst_first {*}$worst_second]
}

# Report the built loop
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create input_gain 0.25 dac_span 0.5 s1_ua 9.0 j1_ua 22.5 j2_ua 9.0 \
        mu_low 0.40 mu_high 0.52 steps 240 cycles 128]
    foreach {key value} $argv {
        set name [string trimleft $key -]
        if {![dict exists $options $name]} {
            puts stderr "peak states: unknown option $key"
            exit 1
        }
        dict set options $name $value
    }
    dict with options {}
    puts "peak states: mu $mu_low to $mu_high, input gain $input_gain, DAC2 span $dac_span S1, $cycles cycles"
    if {[catch {aubsit::peaks::sweep $mu_low $mu_high $steps $input_gain $dac_span $cycles} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result first first_mu second second_mu
    puts [format "peak_first_s1 = %.4f at mu %.4f" $first $first_mu]
    puts [format "peak_second_s1 = %.4f at mu %.4f" $second $second_mu]
    set first_ua [expr {$first*$s1_ua}]
    set second_ua [expr {$second*$s1_ua}]
    puts [format "peak_first_ua = %.2f, memory left %.2f of J1 = %s uA" $first_ua [expr {1 - $first_ua/$j1_ua}] $j1_ua]
    puts [format "peak_second_ua = %.2f, memory left %.2f of J2 = %s uA" $second_ua [expr {1 - $second_ua/$j2_ua}] $j2_ua]
}
