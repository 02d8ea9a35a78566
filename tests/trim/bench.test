# Trim bench tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# The conversion stand-in reads round(8256 I_P/(I_P + w I_C)) of the stand-in design, with I_P
# scaled by the sample's gain from its header. A gain of w(45)/w(32) = 1.029442 needs code 45,
# and one of w(20)/w(32) = 0.974279 needs code 20, whatever the line's curvature does.
set constants_file [file join $scratch bench_constants.tcl]
set formula [stand_in_constants $constants_file]
set slope [dict get $formula slope_c]
set offset [dict get $formula offset_c]
set probe {@n.xcell.xm1.nsg13_lv_nmos[delvto]}

proc bench {name header {conversion conversion_stub.cir} {extra {}}} {
    global scratch scripts constants_file probe
    set folder [file join $scratch bench_$name]
    file delete -force $folder
    file mkdir $folder
    set arguments [list -constants $constants_file -conversion tests/cases/$conversion \
        -taps tests/cases/trim_taps_stub.cir -probe $probe {*}$extra]
    set environment [list SIGNOFF_DIR $folder SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_VDD 1.2 \
        SIGNOFF_TEMP 30 SIGNOFF_SEED 3 SIGNOFF_HEADER tests/cases/trim_header_$header.spice \
        SIGNOFF_NETLIST tests/cases/trim_netlist_stub.spice]
    return [run_script [file join $scripts trim_bench.tcl] $arguments $environment]
}
proc degrees {reading} {
    global slope offset
    return [expr {$slope * $reading + $offset}]
}
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Trim a sample that reads high
lassign [bench high high] high_code high_output high_errors
set high [figures $high_output]
puts $high_output
test high-runs {the bench finishes} {
    list $high_code $high_errors
} {0 {}}
test high-code {the code known by hand} {
    list [dict get $high code] [dict get $high reading_mid_30]
} [list 45 [stand_in_reading 30 32 1.029442]]
test high-untrimmed {the untrimmed error from the reading at mid-code} {
    near [dict get $high untrimmed_c] [expr {[degrees [stand_in_reading 30 32 1.029442]] - 30}] 1e-3
} 1
test high-readings {readings at 0, 30 and 85 C follow the temperature} {
    lmap temperature {0 30 85} {
        expr {[dict get $high reading_$temperature] == [stand_in_reading $temperature 45 1.029442]}
    }
} {1 1 1}
test high-errors {each error is the reading in degrees less the temperature} {
    lmap temperature {0 30 85} {
        near [dict get $high error_${temperature}_c] [expr {[degrees [dict get $high reading_$temperature]] - $temperature}] 1e-3
    }
} {1 1 1}
test high-worst {the largest error is the largest magnitude} {
    set worst [aubsit::trim::largest_magnitude [lmap temperature {0 30 85} {dict get $high error_${temperature}_c}]]
    list [near [dict get $high error_max_c] $worst 1e-4] [dict get $high residual_c] \
        [expr {[dict get $high error_max_c] < 0.3}]
} [list 1 [dict get $high error_30_c] 1]
test high-step {the step and the range ends} {
    list [near [dict get $high step_c] 0.414 0.003] [dict get $high step_code] \
        [near [dict get $high range_code0_c] 11.94 0.05] [near [dict get $high range_code63_c] -12.40 0.05]
} {1 62 1 1}
test high-cover {the range down less the untrimmed error} {
    near [dict get $high cover_c] [expr {-[dict get $high range_code63_c] - [dict get $high untrimmed_c]}] 1e-3
} 1

# Check that every conversion deck saw the same draw
test high-probe {the mismatch probe is equal and drawn in every conversion} {
    set values {}
    foreach log [glob [file join $scratch bench_high conversion_* run.log]] {
        set channel [open $log r]
        regexp -line {^@n\.xcell\.xm1\.nsg13_lv_nmos\[delvto\] = (\S+)$} [read $channel] -> value
        close $channel
        lappend values $value
    }
    list [llength $values] [llength [lsort -unique $values]] [expr {[lindex $values 0] != 0}]
} {6 1 1}
test high-kit-temperature {the kit device follows each conversion's temperature} {
    # the stand-in's supply current comes from a kit NMOS at a fixed bias, so it moves with temperature
    set currents {}
    foreach temperature {0 30 85} {
        set channel [open [file join $scratch bench_high conversion_45_$temperature run.log] r]
        regexp -line {^idd_ua\s*=\s*(\S+)} [read $channel] -> current
        close $channel
        lappend currents $current
    }
    llength [lsort -unique -real $currents]
} 3
test high-decks {the conversion decks differ only in their control blocks} {
    set bodies {}
    foreach deck [glob [file join $scratch bench_high conversion_* deck.cir]] {
        set channel [open $deck r]
        lappend bodies [regsub {\.control.*\.endc} [read $channel] {}]
        close $channel
    }
    list [llength $bodies] [llength [lsort -unique $bodies]]
} {6 1}

# Check the crossings of supply and temperature
test high-crossing-supplies {each crossing sets its supply before reset and its temperature after} {
    lmap folder {conversion_45_0_1.14 conversion_45_85_1.26} {
        set channel [open [file join $scratch bench_high $folder deck.cir] r]
        set control [regsub {^.*(\.control.*\.endc).*$} [read $channel] {\1}]
        close $channel
        lindex [regexp -inline {alterparam vdd=\S+\nreset\noption temp=\S+} $control] 0
    }
} [list "alterparam vdd=1.14\nreset\noption temp=0.0" "alterparam vdd=1.26\nreset\noption temp=85.0"]
test high-crossing-readings {the plain stand-in reads at the crossings as at 1.2 V} {
    list [dict get $high reading_0_low] [dict get $high reading_85_high] \
        [near [dict get $high error_crossings_c] [expr {max(abs([dict get $high error_0_c]), abs([dict get $high error_85_c]))}] 1e-4]
} [list [stand_in_reading 0 45 1.029442] [stand_in_reading 85 45 1.029442] 1]
test high-supply-change {w I_C at the code ends at 1.14 V against 1.2 V} {
    # the taps stand-in's w I_C changes by -0.6 % at code 0 and -1.2 % at code 63 at 0 C
    list [dict get $high supply_change_code0_pct] [dict get $high supply_change_code63_pct]
} {-0.6000 -1.2000}

# Find the worst crossing in both orders
# The stand-ins move the reading by whole codes at each crossing, and 30 codes are 2.59 C on the
# stand-in line. At code 45 the plain readings err by -0.19 C at 0 C and -0.12 C at 85 C, so the
# cold stand-in gives -2.78 C and +0.75 C, and the hot one -1.05 C and +2.47 C.
proc crossing_errors {figures shift_low shift_high} {
    set expected_low [expr {[degrees [expr {[stand_in_reading 0 45 1.029442] + $shift_low}]] - 0}]
    set expected_high [expr {[degrees [expr {[stand_in_reading 85 45 1.029442] + $shift_high}]] - 85}]
    list [near [dict get $figures error_0_low_c] $expected_low 1e-3] \
        [near [dict get $figures error_85_high_c] $expected_high 1e-3] \
        [format %.2f [dict get $figures error_0_low_c]] [format %.2f [dict get $figures error_85_high_c]] \
        [format %.2f [dict get $figures error_crossings_c]]
}
lassign [bench cold high trim_conversion_cold_worst.cir] cold_code cold_output cold_errors
test crossings-cold-worst {a large negative error cold at low supply} {
    list $cold_code {*}[crossing_errors [figures $cold_output] -30 10]
} {0 1 1 -2.78 0.75 2.78}
lassign [bench hot high trim_conversion_hot_worst.cir] hot_code hot_output hot_errors
test crossings-hot-worst {a large positive error hot at high supply} {
    list $hot_code {*}[crossing_errors [figures $hot_output] -10 30]
} {0 1 1 -1.05 2.47 2.47}

# Fail on a crossing that stops or prints no reading
test crossings-stop {a crossing conversion that stops fails the bench} {
    lassign [bench crossing_stop high trim_conversion_crossing_stop.cir] code output errors
    list $code [string match {*conversion_45_0_1.14*imestep too small*} $errors] \
        [dict exists [figures $output] error_max_c] [dict exists [figures $output] error_crossings_c]
} {1 1 1 0}
test crossings-missing {a crossing conversion without a reading fails the bench} {
    lassign [bench crossing_missing high trim_conversion_crossing_missing.cir] code output errors
    list $code [string match {*conversion_45_85_1.26*reading*} $errors] \
        [dict exists [figures $output] error_0_low_c] [dict exists [figures $output] error_crossings_c]
} {1 1 1 0}
test crossings-garbled {a crossing conversion with a fraction for a reading fails the bench} {
    lassign [bench crossing_garbled high trim_conversion_crossing_garbled.cir] code output errors
    list $code [string match {*reading: 4.304500e+03 is not a whole number*} $errors] [dict exists [figures $output] error_crossings_c]
} {1 1 0}

# Run the taps alone
test taps-alone {-run taps prints the taps figures and converts nothing} {
    lassign [bench taps_alone high conversion_stub.cir {-run taps}] code output errors
    set printed [figures $output]
    list $code [dict get $printed supply_change_code63_pct] [dict exists $printed code] \
        [llength [glob -nocomplain [file join $scratch bench_taps_alone conversion_*]]]
} {0 -1.2000 0 0}
test taps-unknown-part {-run takes all or taps} {
    lassign [bench taps_bogus high conversion_stub.cir {-run conversions}] code output errors
    list $code [string match {*-run takes all or taps*} $errors]
} {1 1}

# Trim a sample that reads low
lassign [bench low low] low_code low_output
set low [figures $low_output]
test low-code {the code known by hand on the other side} {
    list $low_code [dict get $low code] [expr {[dict get $low untrimmed_c] < 0}] \
        [near [dict get $low cover_c] [expr {[dict get $low range_code0_c] + [dict get $low untrimmed_c]}] 1e-3]
} {0 20 1 1}
test low-readings {the trimmed readings follow the formula} {
    lmap temperature {0 30 85} {
        expr {[dict get $low reading_$temperature] == [stand_in_reading $temperature 20 0.974279]}
    }
} {1 1 1}

# Trim a sample beyond the range
lassign [bench range range] range_code range_output
set range [figures $range_output]
test range-reported {the bench reports the range failure and goes on} {
    list $range_code [dict get $range code] [expr {[dict get $range cover_c] < -50}] \
        [string match "*trim range failure*" $range_output] [dict exists $range error_max_c]
} {0 63 1 1 1}

# Find simulation errors in logs
test log-errors {errors that void a run} {
    llength [aubsit::trim::log_errors "Circuit: x\ndoAnalyses: TRAN:  Timestep too small; time = 1e-09\nError: no such vector v(y)\nrun simulation(s) aborted\n"]
} 3
test log-clean {a clean log has no errors} {
    set channel [open [file join $scratch bench_high conversion_45_30 run.log] r]
    set text [read $channel]
    close $channel
    aubsit::trim::log_errors $text
} {}

# Fail on missing and garbled input
test refuse-no-header {a missing header fails} {
    lassign [run_script [file join $scripts trim_bench.tcl] [list -constants $constants_file -probe $probe] \
        [list SIGNOFF_DIR [file join $scratch bench_none] SIGNOFF_NETLIST tests/cases/trim_netlist_stub.spice]] \
        code output errors
    list $code [string match {*SIGNOFF_HEADER is not set*} $errors]
} {1 1}
test refuse-over {a reading beyond the scale fails} {
    lassign [bench over high conversion_stub_over.cir] code output errors
    list $code [string match {*outside 0 to 8191*} $errors] [dict exists [figures $output] code]
} {1 1 0}
test refuse-silent {a conversion that prints no reading fails} {
    lassign [bench silent high conversion_stub_silent.cir] code output errors
    list $code [string match {*no 'reading = N' line*} $errors]
} {1 1}
test refuse-probe {a probe that names no device fails} {
    lassign [bench probe high conversion_stub.cir {-probe @n.xnothing.xm1.nsg13_lv_nmos[delvto]}] code output errors
    list $code [string match {*ngspice failed*} $errors]
} {1 1}
test refuse-no-probe {a bench without a probe fails} {
    lassign [bench no_probe high conversion_stub.cir {-probe {}}] code output errors
    list $code [string match {*give the mismatch probe*} $errors]
} {1 1}

cleanupTests
