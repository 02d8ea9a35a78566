# Trim taps tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# The stand-in design has d ln(I_P/I_C)/dT = 1/303.15 + 2.4e-3 = 5.699e-3 per K at 30 C, and
# w(k) = 1/(1 - 2.2e-3 (k - 32)). The largest step is ln(0.9340/0.9318)/5.699e-3 = 0.414 C
# between codes 62 and 63, and the ends lie at ln(1.0704)/5.699e-3 = 11.94 C (code 0) and
# ln(0.9318)/5.699e-3 = -12.40 C (code 63).
set codes {}
for {set code 0} {$code < 64} {incr code} {
    lappend codes $code
}
proc rounded {figures} {
    lmap name {step_c step_code range_code0_c range_code63_c} {format %.2f [dict get $figures $name]}
}

# Find the step and range
test figures-rising-steps {steps that grow with the code} {
    rounded [aubsit::trim::tap_figures [stand_in_points {25 35} $codes]]
} {0.41 62.00 11.94 -12.40}
test figures-falling-steps {steps that shrink with the code} {
    # w(k) = 1 + 2.2e-3 (k - 32) has its largest step, ln(0.9318/0.9296)/5.699e-3 = 0.415 C, at
    # code 0, and its ends at -ln(0.9296)/5.699e-3 = 12.81 C and -ln(1.0682)/5.699e-3 = -11.58 C
    set points [dict create]
    foreach code $codes {
        foreach temperature {25 35} {
            dict set points [list $code [expr {double($temperature)}]] [dict create \
                ip_ua [stand_in_ip $temperature] \
                ic_ua [expr {[stand_in_ic $temperature 32] * (1 + 2.2e-3 * ($code - 32))}]]
        }
    }
    rounded [aubsit::trim::tap_figures $points]
} {0.41 0.00 12.81 -11.58}
test figures-step-magnitude {the step is printed as a magnitude} {
    expr {[dict get [aubsit::trim::tap_figures [stand_in_points {25 35} $codes]] step_c] > 0}
} 1
test figures-step-three-digits {the largest step to a thousandth} {
    format %.3f [dict get [aubsit::trim::tap_figures [stand_in_points {29 31} $codes]] step_c]
} 0.414
test figures-no-reversal {a monotonic design has no reversed step} {
    dict get [aubsit::trim::tap_figures [stand_in_points {25 35} $codes]] reversed_steps
} 0
test figures-reversal {one step against the others is counted} {
    # swapping the weights of codes 40 and 41 reverses the step between them
    set points [stand_in_points {25 35} $codes]
    foreach temperature {25.0 35.0} {
        set low [dict get $points [list 40 $temperature]]
        dict set points [list 40 $temperature] [dict get $points [list 41 $temperature]]
        dict set points [list 41 $temperature] $low
    }
    dict get [aubsit::trim::tap_figures $points] reversed_steps
} 1

# Refuse incomplete or garbled taps
test figures-one-temperature {one temperature gives no slope} -body {
    aubsit::trim::tap_figures [stand_in_points {30} $codes]
} -returnCodes error -match glob -result {*need exactly two temperatures*}
test figures-missing-code {a code missing at one temperature} -body {
    set points [stand_in_points {25 35} $codes]
    dict unset points {17 35.0}
    aubsit::trim::tap_figures $points
} -returnCodes error -result {taps: code 17 at 35.0 C is missing}
test parse-log {a log of two points} {
    set points [aubsit::trim::parse_taps "tap_point 0 25\nip_ua = 1.967e+00\nic_ua = 2.71e+00\nNote: gmin stepping\ntap_point 0 35\nip_ua = 2.03e+00\nic_ua = 2.65e+00\n"]
    list [dict size $points] [dict get $points {0 35.0} ic_ua]
} {2 2.65}
test parse-garbled {a garbled current} -body {
    aubsit::trim::parse_taps "tap_point 3 25\nip_ua = 1.9x7e+00\nic_ua = 2.7e+00\n"
} -returnCodes error -match glob -result {*not a positive current}
test parse-negative {a current of the wrong sign} -body {
    aubsit::trim::parse_taps "tap_point 3 25\nip_ua = -1.967e+00\nic_ua = 2.7e+00\n"
} -returnCodes error -match glob -result {*not a positive current}
test parse-missing {a point without its CTAT current} -body {
    aubsit::trim::parse_taps "tap_point 3 25\nip_ua = 1.967e+00\n"
} -returnCodes error -result {taps: ic_ua missing at code 3, 25.0 C}
test parse-empty {a log without points} -body {
    aubsit::trim::parse_taps "Error: no such vector vsense_ip#branch\n"
} -returnCodes error -result {taps: no tap points in the log}
test parse-bad-code {a point at a code beyond the pins} -body {
    aubsit::trim::parse_taps "tap_point 64 25\nip_ua = 1.967e+00\nic_ua = 2.7e+00\n"
} -returnCodes error -match glob -result {trim code 64 is outside*}

# Visit the code ends at two supplies
proc supply_stand_in {changes {temperature 0}} {
    # w I_C at 1.14 V is that at 1.2 V times 1 plus the change of its code end
    set points [dict create]
    foreach code {0 63} change $changes {
        set current [stand_in_ic $temperature $code]
        dict set points [list $code [expr {double($temperature)}] 1.2] [dict create ip_ua 2.0 ic_ua $current]
        dict set points [list $code [expr {double($temperature)}] 1.14] [dict create ip_ua 2.0 ic_ua [expr {$current * (1 + $change)}]]
    }
    return $points
}
proc supply_changes {figures} {
    lmap code {0 63} {format %.4f [dict get $figures change_code$code]}
}
test supply-points {codes 0 and 63 at each supply} {
    aubsit::trim::supply_points 0 {1.2 1.14}
} {{0 0 1.2} {0 0 1.14} {63 0 1.2} {63 0 1.14}}
test supply-control-order {the supply points come last, each with its supply before reset} {
    set control [aubsit::trim::taps_control {{0 25} {0 35}} {{63 0 1.2} {63 0 1.14}}]
    list [regexp {echo tap_point 0 35\n.*alterparam trim_code=63\nalterparam vdd=1.2\nreset\noption temp=0.0\nop\necho supply_point 63 0 1.2\n.*alterparam vdd=1.14\nreset\noption temp=0.0\nop\necho supply_point 63 0 1.14\n} $control] \
        [regexp {supply_point.*tap_point} $control]
} {1 0}
test supply-figures-known {the change of w I_C at each code end} {
    supply_changes [aubsit::trim::supply_figures [supply_stand_in {-0.006 -0.012}] 1.14]
} {-0.0060 -0.0120}
test supply-figures-other-order {a larger change at code 0 and a rise at code 63} {
    supply_changes [aubsit::trim::supply_figures [supply_stand_in {-0.02 0.004}] 1.14]
} {-0.0200 0.0040}
test supply-figures-currents {the currents of both supplies} {
    set figures [aubsit::trim::supply_figures [supply_stand_in {-0.006 -0.012}] 1.14]
    list [format %.4f [dict get $figures ic_nominal_code0]] [format %.4f [dict get $figures ic_low_code0]] \
        [dict get $figures temperature]
} [list [format %.4f [stand_in_ic 0 0]] [format %.4f [expr {[stand_in_ic 0 0] * 0.994}]] 0.0]
test supply-figures-missing {a code end missing at the low supply} -body {
    set points [supply_stand_in {-0.006 -0.012}]
    dict unset points {63 0.0 1.14}
    aubsit::trim::supply_figures $points 1.14
} -returnCodes error -result {taps: code 63, 0.0 C, 1.14 V is missing}
test supply-figures-two-temperatures {supply points at two temperatures} -body {
    aubsit::trim::supply_figures [dict merge [supply_stand_in {-0.006 -0.012}] [supply_stand_in {-0.006 -0.012} 30]] 1.14
} -returnCodes error -match glob -result {*need the supply points at one temperature*}
test supply-parse {supply points beside tap points} {
    set log "tap_point 0 25\nip_ua = 1.97e+00\nic_ua = 2.71e+00\nsupply_point 0 0 1.14\nip_ua = 1.80e+00\nic_ua = 2.90e+00\nsupply_point 0 0 1.2\nip_ua = 1.81e+00\nic_ua = 2.95e+00\n"
    set taps [aubsit::trim::parse_taps $log]
    set supply [aubsit::trim::parse_supply_points $log]
    list [dict keys $taps] [dict get $taps {0 25.0} ic_ua] [dict keys $supply] [dict get $supply {0 0.0 1.14} ic_ua]
} {{{0 25.0}} 2.71 {{0 0.0 1.14} {0 0.0 1.2}} 2.9}
test supply-parse-garbled {a garbled current at a supply point} -body {
    aubsit::trim::parse_supply_points "supply_point 63 0 1.14\nip_ua = 1.8e+00\nic_ua = 2.9#e+00\n"
} -returnCodes error -result {taps: ic_ua at code 63, 0.0 C, 1.14 V is '2.9#e+00', not a positive current}
test supply-parse-short {a supply point without its supply} -body {
    aubsit::trim::parse_supply_points "supply_point 63 0\nip_ua = 1.8e+00\nic_ua = 2.9e+00\n"
} -returnCodes error -result {taps: 'supply_point 63 0' does not name a point}
test supply-parse-bad-supply {a supply that is no number} -body {
    aubsit::trim::parse_supply_points "supply_point 63 0 nan\nip_ua = 1.8e+00\nic_ua = 2.9e+00\n"
} -returnCodes error -result {supply 'nan' is not a positive voltage}
test supply-parse-empty {a log without supply points} -body {
    aubsit::trim::parse_supply_points "tap_point 0 25\nip_ua = 1.97e+00\nic_ua = 2.71e+00\n"
} -returnCodes error -result {taps: no supply points in the log}
test supply-parse-missing {a supply point without its CTAT current} -body {
    aubsit::trim::parse_supply_points "supply_point 0 0 1.14\nip_ua = 1.8e+00\nsupply_point 0 0 1.2\nip_ua = 1.8e+00\nic_ua = 2.9e+00\n"
} -returnCodes error -result {taps: ic_ua missing at code 0, 0.0 C, 1.14 V}

# Find the cover in the needed direction
test cover-positive-error {a reading too high uses the range down} {
    format %.2f [aubsit::trim::cover 5.0 11.94 -12.40]
} 7.40
test cover-negative-error {a reading too low uses the range up} {
    format %.2f [aubsit::trim::cover -5.0 11.94 -12.40]
} 6.94
test cover-short {an error beyond the range gives a negative cover} {
    list [format %.2f [aubsit::trim::cover -13.0 11.94 -12.40]] [format %.2f [aubsit::trim::cover 13.5 11.94 -12.40]]
} {-1.06 -1.10}
test cover-either-end {the ends may come in either order} {
    format %.2f [aubsit::trim::cover 5.0 -12.40 11.94]
} 7.40
test cover-no-error {no error leaves the smaller end} {
    format %.2f [aubsit::trim::cover 0.0 11.94 -12.40]
} 11.94

# Pick the largest error
test largest-both-orders {the largest magnitude wherever it stands} {
    list [aubsit::trim::largest_magnitude {-0.8 0.2 0.5}] [aubsit::trim::largest_magnitude {0.5 0.2 -0.8}] \
        [aubsit::trim::largest_magnitude {0.2 0.9 -0.8}]
} {0.8 0.8 0.9}
test largest-empty {no errors to pick from} -body {
    aubsit::trim::largest_magnitude {}
} -returnCodes error -match glob -result {no values*}
test largest-garbled {an error that is no number} -body {
    aubsit::trim::largest_magnitude {0.2 nan}
} -returnCodes error -match glob -result {*is not a number}

cleanupTests
