# Trim selection tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
aubsit::reading::load_constants [file join $cases trim_constants_simple.tcl]

# The simple constants read 30 C at D = 4128, where mu/(1 - mu) = 1, and w(k)/w(32) is
# exp(0.01 (k - 32)). A reading of 4396 has odds 4396/3860 = exp(0.13003), so it needs
# 13 codes up (code 45). A reading of 3860 has the inverse odds and needs code 19.
proc field {selection name {form %.4f}} {
    format $form [dict get $selection $name]
}

# Choose codes known by hand
test select-high {a reading above the target needs a higher code} {
    set selection [aubsit::trim::select 4396]
    list [dict get $selection code] [dict get $selection status] [field $selection untrimmed_c] \
        [field $selection needed_ratio %.6f]
} {45 ok 26.8000 1.138860}
test select-low {a reading below the target needs a lower code} {
    set selection [aubsit::trim::select 3860]
    list [dict get $selection code] [dict get $selection status] [field $selection untrimmed_c] \
        [field $selection needed_ratio %.6f]
} {19 ok -26.8000 0.878071}
test select-centre {a reading on the target keeps mid-code} {
    set selection [aubsit::trim::select 4128]
    list [dict get $selection code] [field $selection untrimmed_c] [field $selection predicted_c]
} {32 0.0000 0.0000}
test select-residual {the predicted residual at code 45} {
    # odds 4396/3860 over exp(0.13) is 1.0000279, so D = 4128.057 and T = 30.006 C
    field [aubsit::trim::select 4396] predicted_c %.3f
} 0.006
test select-nearest {a needed ratio between two codes takes the nearer} {
    # 4384 needs 12.42 codes up and 4388 needs 12.61
    list [dict get [aubsit::trim::select 4384] code] [dict get [aubsit::trim::select 4388] code]
} {44 45}
test select-table-end {a ratio just inside the top end is in range} {
    set odds [expr {exp(0.305)}]
    set reading [expr {round(8256 * $odds / (1 + $odds))}]
    set selection [aubsit::trim::select $reading]
    list [dict get $selection code] [dict get $selection status]
} {63 ok}

# Report a ratio beyond the table
test range-high {a needed ratio above the top of the table} {
    # odds 4900/3356 over exp(0.31) give D = 4269.30, so the best code falls 14.130 C short
    set selection [aubsit::trim::select 4900]
    list [dict get $selection code] [dict get $selection status] [field $selection shortfall_c %.3f]
} {63 range 14.130}
test range-low {a needed ratio below the bottom of the table} {
    # odds 3300/4956 over exp(-0.32) give D = 3949.21, so the best code falls 17.879 C short
    set selection [aubsit::trim::select 3300]
    list [dict get $selection code] [dict get $selection status] [field $selection shortfall_c %.3f]
} {0 range 17.879}
test range-described {a range failure says so} -body {
    aubsit::trim::describe [aubsit::trim::select 4900]
} -match glob -result {trim range failure: needed weight ratio 1.46007 lies beyond the table*best code 63 falls short by 14.130 C}

# Refuse readings that cannot be trimmed
test refuse-saturated {a saturated reading} -body {
    aubsit::trim::select 8191
} -returnCodes error -match glob -result {*at the end of the scale*}
test refuse-zero {a zero reading} -body {
    aubsit::trim::select 0
} -returnCodes error -match glob -result {*at the end of the scale*}
test refuse-garbled {a garbled reading} -body {
    aubsit::trim::select 4x00
} -returnCodes error -match glob -result {*is not a number}

# Refuse codes that the pins cannot take
test code-accepted {codes at both ends and with a leading zero} {
    list [aubsit::trim::check_code 0] [aubsit::trim::check_code 63] [aubsit::trim::check_code 08]
} {0 63 8}
foreach {name code} {negative -1 over 64 fraction 3.5 word abc empty {} exponent 1e1 hex 0x10} {
    test code-refused-$name "code '$code' is refused" -body {
        aubsit::trim::check_code $code
    } -returnCodes error -match glob -result {trim code *}
}
test code-refused-control {a deck is never written with a bad code} -body {
    aubsit::trim::conversion_control 64 30 ""
} -returnCodes error -result {trim code 64 is outside 0 to 63}

# Write control blocks
test control-conversion {the temperature follows the reset} {
    set lines [split [aubsit::trim::conversion_control 45 85 {@n.x1.xm1.nsg13_lv_nmos[delvto]}] \n]
    lmap line [list "set num_threads=1" "alterparam trim_code=45" reset "option temp=85.0" run \
        {print @n.x1.xm1.nsg13_lv_nmos[delvto]}] {lsearch -exact $lines $line}
} {1 2 3 4 5 6}
test control-conversion-supply {the supply comes before the reset, the temperature after it} {
    set lines [split [aubsit::trim::conversion_control 45 0 "" 1.14] \n]
    lmap line [list "alterparam trim_code=45" "alterparam vdd=1.14" reset "option temp=0.0" run] {lsearch -exact $lines $line}
} {2 3 4 5 6}
test control-conversion-no-supply {without a supply the header's holds} {
    regexp {alterparam vdd} [aubsit::trim::conversion_control 45 85 ""]
} 0
foreach {name supply} {word abc negative -1.14 zero 0 nan nan} {
    test supply-refused-$name "supply '$supply' is refused" -body {
        aubsit::trim::conversion_control 45 0 "" $supply
    } -returnCodes error -result "supply '$supply' is not a positive voltage"
}
test control-taps {the taps run visits every code at both temperatures} {
    set text [aubsit::trim::taps_control [aubsit::trim::tap_points {25 35}]]
    list [regexp -all {alterparam trim_code=} $text] [regexp -all {\nop\n} $text] \
        [regexp -all {option temp=25.0\nop\necho tap_point 63 25\n} $text]
} {64 128 1}

cleanupTests
