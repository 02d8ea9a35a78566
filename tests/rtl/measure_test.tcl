#!/usr/bin/env tclsh
# Bench measurement tests on synthetic waveforms

set root [file normalize [file join [file dirname [info script]] .. ..]]
set work [file join $root build rtl measure]
file mkdir $work
set passed 0
set failed 0

# Extract the measure block of a bench, so the tests run the bench's own lines
proc measure_block {bench} {
    set file [open $bench]
    set text [read $file]
    close $file
    set keep 0
    set lines {}
    foreach line [split $text \n] {
        if {[string match "\\* measure end*" $line]} { set keep 0 }
        if {$keep} { lappend lines $line }
        if {[string match "\\* measure begin*" $line]} { set keep 1 }
    }
    if {[llength $lines] == 0} { error "no measure block in $bench" }
    return [join $lines \n]
}

# Turn a start level and a list of {time level} steps into a PWL with 0.2 ns edges
proc steps {start changes} {
    set points [list 0 $start]
    set level $start
    foreach {time next} $changes {
        if {$next == $level} continue
        lappend points [format %.6e $time] $level [format %.6e [expr {$time + 0.2e-9}]] $next
        set level $next
    }
    return "pwl($points)"
}

# Run a deck and collect its figures; a deck with an ngspice error returns none
proc run {name deck} {
    global work
    set path [file join $work $name.sp]
    set file [open $path w]
    puts $file $deck
    close $file
    catch {exec ngspice -b $path 2>@1} log
    set figures [dict create]
    if {[regexp -line -nocase {^\s*error\M|error:} $log]} { return $figures }
    foreach line [split $log \n] {
        if {[regexp {^([a-z0-9_]+) = ([-+0-9.eE]+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc check {label ok} {
    global passed failed
    if {$ok} {
        incr passed
        puts "  pass  $label"
    } else {
        incr failed
        puts "  FAIL  $label"
    }
}

proc expect {case figures key want tolerance} {
    if {![dict exists $figures $key]} {
        check "$case: $key printed" 0
        return
    }
    set got [dict get $figures $key]
    check "$case: $key = $got, expected $want" [expr {abs($got - $want) <= $tolerance}]
}

proc expect_missing {case figures key} {
    check "$case: $key not printed" [expr {![dict exists $figures $key]}]
}

# Clock generator waveforms: gaps by cycle, window delays, edge times by output
proc clkgen_deck {block gap12 gap21 rise fall edges current} {
    set vdd 1.2
    foreach node {ph1 ph1b ph2 ph2b ph1d ph2d} {
        set edge($node) [dict get $edges $node]
    }
    set lines [list "synthetic clock phases" "vdd vdd 0 $vdd" "rload vdd 0 [expr {$vdd / $current}]"]
    set ph1 {}; set ph2 {}; set ph1d {}
    for {set n 0} {$n < 5} {incr n} {
        set t [expr {$n * 1e-6}]
        set p2fall [expr {$t + 1e-9}]
        set p1rise [expr {$p2fall + [lindex $gap21 $n] * 1e-9}]
        set p1fall [expr {$t + 0.5e-6 + 1e-9}]
        set p2rise [expr {$p1fall + [lindex $gap12 $n] * 1e-9}]
        lappend ph2 $p2fall 0 $p2rise 1
        lappend ph1 $p1rise 1 $p1fall 0
        lappend ph1d [expr {$p1rise + $rise * 1e-9}] 1 [expr {$p2rise + $fall * 1e-9}] 0
    }
    foreach {node list start invert} [list ph1 $ph1 0 0 ph1b $ph1 0 1 ph2 $ph2 1 0 ph2b $ph2 1 1 \
                                          ph1d $ph1d 0 0 ph2d $ph1d 0 1] {
        set points [list 0 [expr {($start ^ $invert) * $vdd}]]
        set level [expr {$start ^ $invert}]
        foreach {time next} $list {
            set next [expr {$next ^ $invert}]
            lappend points [format %.6e $time] [expr {$level * $vdd}] \
                [format %.6e [expr {$time + $edge($node) * 1e-9 / 0.8}]] [expr {$next * $vdd}]
            set level $next
        }
        lappend lines "v$node $node 0 pwl($points)"
    }
    lappend lines .control "tran 1n 5u" $block .endc .end
    return [join $lines \n]
}

puts "clock generator measurements"
set block [measure_block [file join $root benches clkgen.sp]]
set even [dict create ph1 0.4 ph1b 0.4 ph2 0.4 ph2b 0.4 ph1d 0.4 ph2d 0.4]
set slowlast [dict replace $even ph2d 0.8]
set slowfirst [dict replace $even ph1b 0.8]

set figures [run clkgen_nominal [clkgen_deck $block {12 12 12 15 15} {16 16 16 16 13} 4 5 $slowlast 1e-6]]
expect nominal $figures gap12_ns 12 0.05
expect nominal $figures gap21_ns 13 0.05
expect nominal $figures ph1d_delay_ns 4 0.05
expect nominal $figures ph1d_fall_delay_ns 5 0.05
expect nominal $figures edge_ns 0.8 0.02
expect nominal $figures idd_ua 1 0.01

set figures [run clkgen_reversed [clkgen_deck $block {15 15 15 12 12} {13 13 13 13 16} 5 4 $slowfirst 0.5e-6]]
expect reversed $figures gap12_ns 12 0.05
expect reversed $figures gap21_ns 13 0.05
expect reversed $figures ph1d_delay_ns 5 0.05
expect reversed $figures ph1d_fall_delay_ns 4 0.05
expect reversed $figures edge_ns 0.8 0.02
expect reversed $figures idd_ua 0.5 0.01

set figures [run clkgen_double [clkgen_deck $block {20 20 20 20 20} {10 10 10 10 10} 3 6 $even 1e-6]]
expect "double gaps" $figures gap12_ns 20 0.05
expect "double gaps" $figures gap21_ns 10 0.05
expect "double gaps" $figures edge_ns 0.4 0.02

# Overlapping phases must print a negative gap
set figures [run clkgen_overlap [clkgen_deck $block {12 12 12 -3 12} {16 16 16 16 16} 4 5 $even 1e-6]]
expect overlap $figures gap12_ns -3 0.05

# A missing PH2 or PH1D must void the run
set deck [clkgen_deck $block {12 12 12 12 12} {16 16 16 16 16} 4 5 $even 1e-6]
regsub {vph2 ph2 0 pwl\([^)]*\)} $deck {vph2 ph2 0 0} deck
set figures [run clkgen_no_ph2 $deck]
expect_missing "no PH2" $figures gap12_ns
set deck [clkgen_deck $block {12 12 12 12 12} {16 16 16 16 16} 4 5 $even 1e-6]
regsub {vph1d ph1d 0 pwl\([^)]*\)} $deck {vph1d ph1d 0 0} deck
set figures [run clkgen_no_ph1d $deck]
expect_missing "no PH1D" $figures ph1d_delay_ns

# Comparator waveforms: PH1 and PH1D from the clock, D and DB after each PH1 rise, RSTI, the stand-in current
# The current falls from +100 nA at 14.04 us to -100 nA at 54 us.
proc ramp_current {k} {
    set at [expr {($k + 1) * 1e-6 - 2e-9}]
    return [expr {100e-9 - 200e-9 * ($at - 14.04e-6) / (54e-6 - 14.04e-6)}]
}

proc comparator_deck {block args} {
    set defaults {rise 2 fall 4 brise 1 bfall 1.5 lag 8 clear 0.5 threshold 12e-9 flip -1 early -1
                  first_cut 0 reversed 0 late_release 0 no_retime 0 stuck_ph1 0 stuck_d 0 stuck_rsti 0}
    set options [dict merge $defaults $args]
    dict with options {}
    set vdd 1.2

    # Decide each cycle: d = 1 when current leaves Y2, RSTI clears the cycles around each reset
    set decisions {1 0 1 0 1 0 1 0 1 0 1 0 1 0}
    for {set k 14} {$k < 54} {incr k} {
        lappend decisions [expr {[ramp_current $k] < $threshold}]
    }
    lappend decisions 1 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 0 1 0 0
    if {$reversed} {
        for {set k 0} {$k < 54} {incr k} { lset decisions $k [expr {1 - [lindex $decisions $k]}] }
    }
    if {$flip >= 0} { lset decisions $flip [expr {1 - [lindex $decisions $flip]}] }
    if {$late_release} { lset decisions 66 0 }
    if {$no_retime} { lset decisions 70 1 }

    # Draw the phases: PH1 rises 15 ns after each CLK edge, PH1D rises lag ns after PH1
    set ph1 {}; set ph1d {}
    for {set n 0} {$n < 74} {incr n} {
        set up [expr {$n * 1e-6 + 15e-9}]
        lappend ph1 $up $vdd [expr {$n * 1e-6 + 501e-9}] 0
        lappend ph1d [expr {$up + $lag * 1e-9}] $vdd [expr {$n * 1e-6 + 520e-9}] 0
    }

    # Draw RSTI as the bench drives it
    set resets {56.002e-6 58.002e-6 60e-6 62e-6 64.002e-6 66.3e-6 68.002e-6 70.7e-6}
    set rsti {}
    foreach {up down} $resets { lappend rsti $up $vdd $down 0 }

    # Change D after each PH1 rise, and clear it at each RSTI rise
    set events {}
    for {set n 0} {$n < 73} {incr n} {
        set next [lindex $decisions $n]
        set at [expr {($n + 1) * 1e-6 + 15e-9}]
        if {$first_cut} { set at [expr {($n + 1) * 1e-6 + 1.5e-9}] }
        if {$n == $early} { set at [expr {$n * 1e-6 + 700e-9}] }
        lappend events [list $at $next]
    }
    foreach {up down} $resets { lappend events [list [expr {$up + $clear * 1e-9}] 0] }
    set events [lsort -real -index 0 $events]
    set d {}; set db {}
    set level 0
    foreach event $events {
        lassign $event at next
        if {$next == $level} continue
        set delay [expr {$next ? $rise : $fall}]
        set bdelay [expr {$next ? $bfall : $brise}]
        if {$at > 56e-6} { set delay 0; set bdelay 0 }
        lappend d [expr {$at + $delay * 1e-9}] [expr {$next * $vdd}]
        lappend db [expr {$at + $bdelay * 1e-9}] [expr {(1 - $next) * $vdd}]
        set level $next
    }
    if {$stuck_ph1} { set ph1 {} }
    if {$stuck_d} { set d {} }
    if {$stuck_rsti} { set rsti {} }

    # Draw the current into the comparator in each PH2, then the ramp and the resets' 4 uA
    set current [list 0 0]
    set cases {-4e-6 4e-6 -4e-6 60e-9 -60e-9 60e-9 -60e-9 4e-6 -4e-6 60e-9 -60e-9 60e-9 -60e-9 0}
    for {set n 0} {$n < 14} {incr n} {
        lappend current [expr {$n * 1e-6 + 530e-9}] [lindex $cases $n] [expr {($n + 1) * 1e-6}] [lindex $cases $n]
    }
    lappend current 14.04e-6 100e-9 54e-6 -100e-9 54.53e-6 -4e-6 72.5e-6 -4e-6 72.53e-6 4e-6 74e-6 4e-6
    set y2 [list 0 0.6 7.45e-6 0.6 7.46e-6 0.55 7.49e-6 0.55 7.5e-6 0.6 9.95e-6 0.6 9.96e-6 0.65 \
               9.999e-6 0.65 10.01e-6 0.6 20.1e-6 0.6 20.11e-6 0.4 20.12e-6 0.6]
    set lines [list "synthetic comparator" "vdd vdd 0 $vdd" "vddc vddc 0 $vdd" "iq vddc 0 5u" \
                   "vph1 ph1 0 [steps 0 $ph1]" "vph1d ph1d 0 [steps 0 $ph1d]" "vrsti rsti 0 [steps 0 $rsti]" \
                   "vd d 0 [steps 0 $d]" "vdb db 0 [steps $vdd $db]" \
                   "vy2src y2src 0 pwl($y2)" "vy2 y2src y2 0" "iy y2 0 pwl($current)" \
                   .control "tran 1n 74u" $block .endc .end]
    return [join $lines \n]
}

proc expected_offset {threshold} {
    set previous 0
    for {set k 14} {$k < 54} {incr k} {
        set current [ramp_current $k]
        if {$current < $threshold} { return [expr {($previous + $current) / 2 * 1e9}] }
        set previous $current
    }
    error "threshold beyond the ramp"
}

puts "comparator measurements"
# The synthetic edges take 0.2 ns, so D reaches 90 percent 0.08 ns later than PH1 reaches 50 percent
set block [measure_block [file join $root benches comparator.sp]]

set figures [run comparator_nominal [comparator_deck $block]]
expect nominal $figures errors 0 0
expect nominal $figures delay_ns 4.08 0.02
expect nominal $figures ph1d_margin_ns 3.92 0.02
expect nominal $figures reset_delay_ns 0.58 0.02
expect nominal $figures offset_na [expected_offset 12e-9] 0.05
expect nominal $figures small_current_na 60 0.05
expect nominal $figures y2_min_v 0.55 0.001
expect nominal $figures y2_max_v 0.65 0.001
expect nominal $figures y2_transient_min_v 0.4 0.001
expect nominal $figures idd_ua 5 0.01

# Rise and fall swapped, and DB the slowest, must give the slowest edge each time
set figures [run comparator_swapped [comparator_deck $block rise 4 fall 2]]
expect "fall twice as fast" $figures delay_ns 4.08 0.02
set figures [run comparator_db [comparator_deck $block rise 1 fall 1 brise 1 bfall 3]]
expect "DB slowest" $figures delay_ns 3.08 0.02
expect "DB slowest" $figures ph1d_margin_ns 4.92 0.02

# A window that opens before D has settled must give a negative margin
set figures [run comparator_short_window [comparator_deck $block lag 2]]
expect "short window" $figures ph1d_margin_ns -2.08 0.02

# A slower clearing by RSTI must show in its delay
set figures [run comparator_slow_clear [comparator_deck $block clear 1]]
expect "slow clear" $figures reset_delay_ns 1.08 0.02

# A negative threshold must give a negative offset
set figures [run comparator_negative [comparator_deck $block threshold -31e-9]]
expect "negative offset" $figures offset_na [expected_offset -31e-9] 0.05

# One wrong decision is seen twice, early and late in the cycle
set figures [run comparator_flip [comparator_deck $block flip 5]]
expect "flipped decision" $figures errors 2 0

# D that follows the input during PH2 instead of after the next PH1 rise
set figures [run comparator_early [comparator_deck $block early 2]]
expect "transparent latch" $figures errors 1 0
check "transparent latch: delay_ns far beyond 5 ns" \
    [expr {[dict exists $figures delay_ns] && [dict get $figures delay_ns] > 100}]

# D after the PH2 fall, before PH1 rises, as the first cut had it
set figures [run comparator_first_cut [comparator_deck $block first_cut 1]]
expect "D before PH1" $figures errors 2 0
check "D before PH1: delay_ns negative" \
    [expr {[dict exists $figures delay_ns] && [dict get $figures delay_ns] < 0}]

# The first cut's polarity, d = 1 for current into Y2
set figures [run comparator_reversed [comparator_deck $block reversed 1]]
check "reversed polarity: every known decision and the ramp's ends wrong" \
    [expr {[dict exists $figures errors] && [dict get $figures errors] >= 40}]

# A latch cleared until the next rising edge, or only while RSTI is high
set figures [run comparator_late_release [comparator_deck $block late_release 1]]
expect "cleared until the rising edge" $figures errors 2 0
set figures [run comparator_no_retime [comparator_deck $block no_retime 1]]
expect "cleared only while RSTI is high" $figures errors 2 0

# Missing PH1 or RSTI edges, or a stuck D, must void the run
set figures [run comparator_no_ph1 [comparator_deck $block stuck_ph1 1]]
expect_missing "no PH1" $figures delay_ns
set figures [run comparator_stuck_d [comparator_deck $block stuck_d 1]]
expect_missing "stuck D" $figures delay_ns
set figures [run comparator_no_rsti [comparator_deck $block stuck_rsti 1]]
expect_missing "no RSTI" $figures reset_delay_ns

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
