# AUBSIT own tests

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# List the suites; each prints a closing count and exits non-zero on a failure that is not a listed miss
set suites {
    decimator    {make -s -C tests/rtl test}
    measurements {make -s -C tests/rtl measure}
    trim         {tclsh tests/trim/all.tcl}
    settle       {tclsh tests/settle/settle_test.tcl}
    peaks        {tclsh tests/settle/peak_test.tcl}
    margins      {tclsh tests/margins/margins_test.tcl}
    loops        {tclsh tests/loops/loops_test.tcl}
    noise        {tclsh tests/noise/noise_test.tcl}
    make         {tclsh tests/make/make_test.tcl}
}

set total_passed 0
set total_failed 0
set broken {}
foreach {name command} $suites {
    puts "== $name: $command"
    flush stdout
    set status [catch {exec {*}$command 2>@1} log]
    puts $log
    set counts [regexp -all -inline -line {^(?:\w+: )?(\d+) passed, (\d+) failed} $log]
    if {[llength $counts] == 0} {
        puts "$name: no closing count, so the suite counts as failed"
        lappend broken $name
        incr total_failed
        continue
    }
    lassign [lrange $counts end-2 end] line passed failed
    incr total_passed $passed
    incr total_failed $failed
    if {$status != 0} {
        lappend broken $name
    }
}
if {[llength $broken] > 0} {
    puts "failing suites: [join $broken {, }]"
}
puts "$total_passed passed, $total_failed failed"
exit [expr {[llength $broken] > 0}]
