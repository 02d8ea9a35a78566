# Settle measurement tests

source [file join [file dirname [info script]] .. deck_cases.tcl]
set work [file join $root build tests settle]
file mkdir $work

puts "settle measurement: larger error on the down step"
set figures [run_case settle_known_down.cir]
check down $figures error_down_pct 0.4 0.02
check down $figures error_up_pct 0.1 0.02
check down $figures error_pct 0.4 0.02
check down $figures steering_margin_rise_ns 8 0.2
check down $figures steering_margin_fall_ns 3 0.2
check down $figures steering_margin_ns 3 0.2
check down $figures dump_offset_int1_mv 20 0.5
check down $figures dump_offset_int2_mv 30 0.5
check down $figures dump_offset_mv 30 0.5
check down $figures nonoverlap_int1_ab_ns 2.5 0.05
check down $figures nonoverlap_int1_ba_ns 5.5 0.05
check down $figures nonoverlap_int2_ab_ns 3.5 0.05
check down $figures nonoverlap_int2_ba_ns 2 0.05
check down $figures nonoverlap_ns 2 0.05

puts "settle measurement: larger error on the up step"
set figures [run_case settle_known_up.cir]
check up $figures error_pct 0.4 0.02
check up $figures steering_margin_ns 2 0.2
check up $figures steering_margin_fall_ns 6 0.2
check up $figures dump_offset_int1_mv 40 0.5
check up $figures dump_offset_int2_mv 25 0.5
check up $figures dump_offset_mv 40 0.5
check up $figures nonoverlap_ns 1.5 0.05
check up $figures nonoverlap_int2_ba_ns 2.5 0.05

puts "settle measurement: missing up step"
set figures [run_case settle_no_step.cir]
check_missing missing $figures error_pct

puts "settle measurement: missing dump of the second integrator"
set figures [run_case settle_no_dump.cir]
check_missing no_dump $figures dump_offset_mv
check_missing no_dump $figures dump_offset_int2_mv
check no_dump $figures error_pct 0.4 0.02
check no_dump $figures nonoverlap_int1_ab_ns -1 0.05
check no_dump $figures nonoverlap_int1_ba_ns 3.5 0.05
check_missing no_dump $figures nonoverlap_ns

puts "settle measurement: decision held at 0"
set figures [run_case settle_held_decision.cir]
check_missing held $figures dump_offset_mv

source [file join [file dirname [file normalize [info script]]] peak_test.tcl]

finish
