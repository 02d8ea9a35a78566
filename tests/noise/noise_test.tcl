# Noise measurement tests

source [file join [file dirname [info script]] .. deck_cases.tcl]
set work [file join $root build tests noise]
file mkdir $work

# kT/C of 1 pF at 27 C is 64.37 uV
set ktc_uv [expr {sqrt(1.380649e-23*300.15/1e-12)*1e6}]

puts "noise sample: RC of 10 ns, far faster than the lag, gm 100 uS over 10 uA"
set figures [run_case noise_rc_fast.cir]
check fast $figures v_fast_uv $ktc_uv 0.3
check fast $figures v_unweighted_fast_uv $ktc_uv 0.3
check fast $figures s_fast [expr {10*$ktc_uv*1e-6}] 3e-6
check fast $figures s_unweighted_fast [expr {10*$ktc_uv*1e-6}] 3e-6
check fast $figures kept_s [expr {10*$ktc_uv*1e-6}] 3e-6
check fast $figures kept_s_flat [expr {10*$ktc_uv*1e-6}] 3e-6

puts "noise sample: RC of 1 us against a lag of 0.5 us, gm 50 uS over 5 uA"
# The weighted variance is kT/C (1 - exp(-lag/tau)); the 1 GOhm beside the capacitor takes 0.1 %
set slow_uv [expr {$ktc_uv*sqrt(0.999*(1 - exp(-0.5/0.999)))}]
set flat_uv [expr {$ktc_uv*sqrt(0.999)}]
set figures [run_case noise_rc_slow.cir]
check slow $figures v_slow_uv $slow_uv 0.2
check slow $figures v_unweighted_slow_uv $flat_uv 0.3
check slow $figures s_slow [expr {10*$slow_uv*1e-6}] 2e-6
check slow $figures s_unweighted_slow [expr {10*$flat_uv*1e-6}] 3e-6

foreach {case why} {
    noise_no_gm.cir        "no gm"
    noise_garbled_gm.cir   "a gm that is no number"
    noise_zero_span.cir    "a span of 0"
    noise_no_analysis.cir  "no noise analysis"
    noise_short_sweep.cir  "a sweep that stops before the roll-off"
    noise_late_start.cir   "a sweep that starts inside the band"
} {
    puts "noise sample: $why"
    set figures [run_case $case]
    check_missing $case $figures s_slow
    check_missing $case $figures s_unweighted_slow
}

puts "noise gm: 10 kOhm, and a level-1 MOS diode at 20 uA behind a switch and 4 pF"
set figures [run_case noise_gm_known.cir]
check resistor $figures gm_resistor 100e-6 0.1e-6
check mos $figures gm_mos [expr {sqrt(2*2e-3*20e-6)}] 0.3e-6

puts "noise gm: inputs that must give no gm"
set figures [run_case noise_gm_bad.cir]
foreach name {no_probe garbled_probe garbled_node no_node capacitor changing} {
    check_missing $name $figures gm_$name
}
check after $figures gm_after 100e-6 0.1e-6

puts "noise span: 4 uA in at one decision and 5 uA out at the other, into 10 kOhm and a MOS diode"
set figures [run_case noise_span_known.cir]
check resistor $figures span_resistor 9e-6 1e-9
check mos $figures span_mos 9e-6 5e-9

puts "noise span: inputs that must give no span"
set figures [run_case noise_span_bad.cir]
foreach name {no_level garbled_level beyond swapped negative_level garbled_probe garbled_node no_probe falling} {
    check_missing $name $figures span_$name
}
check after $figures span_after 9e-6 1e-9

puts "noise per clock: one set of samples in every order"
set figures [run_case noise_clock_orders.cir]
set clock [expr {sqrt(6e-4**2 + 1e-4**2)}]
foreach name {first phases decisions} {
    check $name $figures ${name}_per_clock $clock 1e-7
}
check first $figures first_a 6e-4 1e-7
check first $figures first_b 4e-4 1e-7
check first $figures first_per_clock_d0 5e-4 1e-7
check first $figures first_worst_decision 1 0
check phases $figures phases_a 4e-4 1e-7
check phases $figures phases_b 6e-4 1e-7
check decisions $figures decisions_a 6e-4 1e-7
check decisions $figures decisions_worst_decision 0 0
check mixed $figures mixed_per_clock [expr {sqrt(5e-4**2 + 5e-4**2)}] 1e-7
check mixed $figures mixed_a 6.5e-4 1e-7
check mixed $figures mixed_b 5e-4 1e-7
foreach name {failed missing garbled} {
    check_missing $name $figures ${name}_per_clock
    check_missing $name $figures ${name}_a
}

finish
