# Peak state tests

source [file join [file dirname [file normalize [info script]]] .. .. scripts peak_states.tcl]
source [file join [file dirname [file normalize [info script]]] .. deck_cases.tcl]

proc expect_close {label value expected tolerance} {
    global passed failed
    if {abs($value - $expected) <= $tolerance} {
        puts "pass $label: $value (expected $expected)"
        incr passed
    } else {
        puts "FAIL $label: $value, expected $expected"
        incr failed
    }
}

proc expect_error {label script} {
    global passed failed
    if {[catch {uplevel 1 $script} message]} {
        puts "pass $label: refused ($message)"
        incr passed
    } else {
        puts "FAIL $label: accepted, gave $message"
        incr failed
    }
}

# Check a cycle worked by hand
# At mu 0.5 the states run 0.5, 0, -0.5, 0 and 0.25, 0.125, -0.125, 0 in units of S1.
puts "peak states: mu 0.5 by hand"
lassign [aubsit::peaks::run 0.5 0.25 0.5 16] first second
expect_close half_first $first 0.5 1e-9
expect_close half_second $second 0.25 1e-9

# Check that the second state takes the first of the cycle before
# With the first of the same cycle the second would reach 0.375 after one cycle at mu 0.5.
puts "peak states: one cycle"
lassign [aubsit::peaks::run 0.5 0.25 0.5 1] first second
expect_close one_first $first 0.5 1e-9
expect_close one_second $second 0.25 1e-9

# Keep the larger state in both orders
# Over the two ends of the range the first state peaks at the top end and the second at the bottom.
puts "peak states: larger input gain gives the larger second state"
lassign [aubsit::peaks::sweep 0.40 0.52 24 0.25 0.5 128] - - large_second -
lassign [aubsit::peaks::sweep 0.40 0.52 24 0.125 0.5 128] - - small_second -
expect_close gain_order [expr {$large_second > $small_second}] 1 0
puts "peak states: the worst end of the range, either way round"
lassign [aubsit::peaks::run 0.52 0.25 0.5 128] top_first top_second
lassign [aubsit::peaks::run 0.40 0.25 0.5 128] bottom_first bottom_second
lassign [aubsit::peaks::sweep 0.40 0.52 1 0.25 0.5 128] both_first first_mu both_second second_mu
expect_close first_top_wins [expr {$top_first > $bottom_first}] 1 0
expect_close first_keeps_worst $both_first $top_first 1e-12
expect_close first_names_mu $first_mu 0.52 1e-12
expect_close second_bottom_wins [expr {$bottom_second > $top_second}] 1 0
expect_close second_keeps_worst $both_second $bottom_second 1e-12
expect_close second_names_mu $second_mu 0.40 1e-12

# Check the built loop against the plan's figures
puts "peak states: built coefficients"
lassign [aubsit::peaks::sweep 0.40 0.52 240 0.25 0.5 128] first - second -
expect_close built_first $first 0.856 0.002
expect_close built_second $second 0.350 0.002

# Refuse garbled input
puts "peak states: garbled input"
expect_error garbled_mu {aubsit::peaks::run abc 0.25 0.5 16}
expect_error no_cycles {aubsit::peaks::run 0.5 0.25 0.5 0}
expect_error reversed_range {aubsit::peaks::sweep 0.52 0.40 24 0.25 0.5 128}

finish
