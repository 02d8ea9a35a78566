# Loop margin measurement tests

source [file join [file dirname [info script]] .. deck_cases.tcl]
set work [file join $root build tests margins]
file mkdir $work
source [file join $root tests margins loop_response.tcl]

puts "loop margins: two poles, ideal driver"
set fc [crossing 1000 {1e3 1e6} 0]
set expected [expr {180 + [lindex [response 1000 {1e3 1e6} $fc] 1]}]
set figures [run_case margin_two_pole.cir]
check ideal $figures pm_ideal_deg $expected 0.5
check ideal $figures crossing_ideal_hz $fc [expr {0.02*$fc}]
check ideal $figures dc_gain_ideal_db 60 0.1

puts "loop margins: two poles with source and load impedances"
set fc [crossing 1000 {1e3 1e6} 0 1e4 1e-12 1e4]
set expected [expr {180 + [lindex [response 1000 {1e3 1e6} $fc 1e4 1e-12 1e4] 1]}]
set figures [run_case margin_loaded.cir]
check loaded $figures pm_loaded_deg $expected 0.5
check loaded $figures dc_gain_loaded_db [expr {20*log10(500)}] 0.1

puts "loop margins: three poles, unstable"
# Phase -180 at f1 tan(60), where the gain is 100/8
set figures [run_case margin_three_pole.cir]
check three $figures gm_three_db [expr {-20*log10(12.5)}] 0.3
set fc [crossing 100 {1e5 1e5 1e5} 0]
check three $figures pm_three_deg [expr {180 + [lindex [response 100 {1e5 1e5 1e5} $fc] 1]}] 0.5

puts "loop margins: gain below 0 dB"
set figures [run_case margin_no_crossing.cir]
check_missing weak $figures pm_weak_deg

finish
