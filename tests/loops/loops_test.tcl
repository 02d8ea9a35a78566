# Loop probe, node injection and least margin tests

source [file join [file dirname [info script]] .. deck_cases.tcl]
set work [file join $root build tests loops]
file mkdir $work
source [file join $root tests margins loop_response.tcl]

# Write the bench's PTAT break with the node and loop names of the probe cases
proc between {text first last} {
    set start [string first $first $text]
    set end [string first $last $text]
    if {$start < 0 || $end < $start} {
        error "markers '$first' and '$last' not found in benches/loops.sp"
    }
    return [string range $text [expr {$start + [string length $first]}] [expr {$end - 1}]]
}
set in [open [file join $root benches loops.sp]]
set bench [read $in]
close $in
set break_lines [between $bench "* break ptat: begin" "* break ptat: end"]
set out [open [file join $work probe_break.cir] w]
puts $out [string map {xptat.amp amp vpb load ptat probe} $break_lines]
close $out

# Check the crossing and both margins against the analytic loop
proc check_margins {label figures loop arguments} {
    lassign [margins {*}$arguments] frequency phase_margin gain_margin
    check $label $figures crossing_${loop}_hz $frequency [expr {0.01*$frequency}]
    check $label $figures pm_${loop}_deg $phase_margin 0.5
    check $label $figures gm_${loop}_db $gain_margin 0.3
}

# The probe cases put 10 kOhm and the probe in series with a load of 10 kOhm and 10 pF
puts "loop probe: a well damped loop behind a 1.5 kOhm probe"
set figures [run_case loop_probe_damped.cir]
check damped $figures probe_probe_ohm 1500 1
check_margins damped $figures probe {1000 {1e3 1e6 1e7} 0 10e3 10e-12 11.5e3}

puts "loop probe: a loop with less than 45 degrees of phase margin"
set figures [run_case loop_probe_ringing.cir]
check_margins ringing $figures probe {1000 {1e3 1e5 1e6} 0 10e3 10e-12 11.5e3}

puts "loop probe: twice the probe resistance, which the probe must measure"
set figures [run_case loop_probe_doubled.cir]
check doubled $figures probe_probe_ohm 3000 2
check_margins doubled $figures probe {1000 {1e3 1e6 1e7} 0 10e3 10e-12 13e3}

puts "loop probe: a loop gain of 0.5 that never reaches 0 dB"
set figures [run_case loop_probe_weak.cir]
check_missing weak $figures pm_probe_deg

puts "loop probe: no probe resistor between driver and load"
set figures [run_case loop_probe_open.cir]
check_missing open $figures probe_probe_ohm
check_missing open $figures pm_probe_deg
check_missing open $figures gm_probe_db

puts "loop probe: a shorted probe resistor"
set figures [run_case loop_probe_shorted.cir]
check_missing shorted $figures pm_probe_deg
check_missing shorted $figures gm_probe_db

puts "loop nodes: two poles between two nodes"
set figures [run_case loop_nodes_pair.cir]
check pair $figures dc_gain_pair_db 60 0.1
check_margins pair $figures pair {1000 {1e3 1e6} 0}

puts "loop nodes: three poles, unstable"
set figures [run_case loop_nodes_three_pole.cir]
check three $figures dc_gain_three_db 40 0.1
check_margins three $figures three {100 {1e5 1e5 1e5} 0}
# The phase reaches -180 degrees where each pole gives 60 degrees
check three $figures turn_three_hz [expr {1e5*tan(acos(-1)/3)}] 1e3

puts "loop nodes: no path back"
set figures [run_case loop_nodes_open.cir]
check_missing open $figures pm_open_deg

# First has the smaller phase margin and second the smaller gain margin
lassign [margins 1000 {1e3 3e5 1e8} 0] - first_pm first_gm
lassign [margins 3 {1e5 1e5 1e5} 0] - second_pm second_gm
foreach order {first second} {
    puts "loop least: two loops, $order measured first"
    set figures [run_case loop_least_$order.cir]
    check $order $figures pm_min_deg $first_pm 0.5
    check $order $figures gm_min_db $second_gm 0.3
}

puts "loop least: a loop left out"
set figures [run_case loop_least_missing.cir]
check_missing missing $figures pm_min_deg
check_missing missing $figures gm_min_db

finish
