# Make target argument tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
set work [file join $root build tests make]
set passed 0
set failed 0

# Stand in for every tool that a run would start, so that a started run leaves a mark
file delete -force $work
file mkdir [file join $work bin]
set mark [file join $work started]
foreach tool {signoff xschem iverilog ngspice tclsh} {
    set stub [file join $work bin $tool]
    set out [open $stub w]
    puts $out "#!/bin/sh"
    puts $out "echo $tool >> '$mark'"
    puts $out "exit 1"
    close $out
    file attributes $stub -permissions 0755
}

# Read the corners of the limits file
set corners {}
set in [open [file join $root signoff aubsit.limits.toml]]
set section ""
while {[gets $in line] >= 0} {
    if {[regexp {^\[} $line]} {
        set section [string trim $line]
    } elseif {$section eq {[[corner]]} && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
        lappend corners $name
    }
}
close $in

# Run make with the stand-ins and without an outer make's settings
proc run_make {arguments} {
    global root work mark
    file delete $mark
    set environment [array get ::env]
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL CORNER SEED} {
        unset -nocomplain ::env($name)
    }
    set ::env(PATH) "[file join $work bin]:$::env(PATH)"
    set status [catch {exec make -C $root {*}$arguments 2>@1} output]
    array unset ::env
    array set ::env $environment
    return [list [expr {$status != 0}] $output [file exists $mark]]
}

proc result {ok label text} {
    global passed failed
    if {$ok} {
        puts "pass $label: $text"
        incr passed
    } else {
        puts "FAIL $label: $text"
        incr failed
    }
}

# Expect a refusal that names the value and what is accepted, with nothing started
proc check_refused {label arguments wanted} {
    puts "make [join $arguments]"
    lassign [run_make $arguments] stopped output started
    result $stopped $label "exits non-zero"
    foreach text $wanted {
        result [expr {[string first $text $output] >= 0}] $label "says \"$text\""
    }
    result [expr {!$started}] $label "starts no tool"
}

puts "corners read from the limits file: [join $corners {, }]"
result [expr {[llength $corners] >= 3}] corners "at least three corners"

check_refused unknown_corner {-s trim CORNER=nokit} \
    [list "CORNER 'nokit' is not a corner" "signoff/aubsit.limits.toml" "which has: [join $corners { }]"]
check_refused part_of_corner {-s trim CORNER=t} [list "CORNER 't' is not a corner"]
check_refused two_corners {-s trim CORNER=tt,slow} [list "CORNER 'tt,slow' is not a corner"]
check_refused pattern_corner {-s trim CORNER=%} [list "CORNER '%' is not a corner"]
check_refused empty_corner {-s trim CORNER=} [list "CORNER '' is not a corner"]
check_refused fraction_seed {-s trim SEED=2.5} [list "SEED '2.5' is not a whole number" "SEED=3"]
check_refused negative_seed {-s trim SEED=-1} [list "SEED '-1' is not a whole number"]
check_refused empty_seed {-s trim SEED=} [list "SEED '' is not a whole number"]
check_refused two_seeds {-s trim {SEED=3 4}} [list "SEED '3 4' is not a whole number"]

# Accept every corner of the file and a whole seed, and pass them on
foreach corner $corners {
    set arguments [list -n trim CORNER=$corner SEED=3]
    puts "make [join $arguments]"
    lassign [run_make $arguments] stopped output started
    result [expr {!$stopped}] accepted_$corner "exits 0"
    set command "signoff sim signoff/aubsit.toml trim --corner $corner --seed 3 "
    result [expr {[string first $command $output] >= 0}] accepted_$corner "runs \"$command\""
}
set arguments {-n trim CORNER=slow SEED=0}
puts "make [join $arguments]"
lassign [run_make $arguments] stopped output started
result [expr {!$stopped && [string first "--seed 0 " $output] >= 0}] zero_seed "takes seed 0"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
