# AUBSIT convert bench post

source [file join [file dirname [file normalize [info script]]] aubsit_reading.tcl]

proc convert_post {arguments} {
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-constants"} {
        aubsit::reading::load_constants [lindex $arguments 1]
    } elseif {[llength $arguments] != 0} {
        error "usage: convert_post.tcl ?-constants FILE?"
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set temperature [aubsit::reading::temperature_from_env SIGNOFF_TEMP]
    set log [file join $::env(SIGNOFF_DIR) run.log]
    set reading [aubsit::reading::from_log $log reading]
    set applied [aubsit::reading::from_log $log applied_count]
    set iterations [aubsit::reading::rusage_count $log "Transient iterations"]
    set points [aubsit::reading::rusage_count $log "Transient timepoints"]
    set degrees [aubsit::reading::degrees $reading]
    puts "convert: reading $reading at $temperature C, weighted count of the applied decisions $applied"
    puts [format "reading_c = %.4f" $degrees]
    puts [format "error_c = %.4f" [expr {$degrees - $temperature}]]
    puts "count_error = [expr {$reading - $applied}]"
    puts [format "newton_k = %.3f" [expr {$iterations / 1000.0}]]
    puts "time_points = $points"
}

if {[catch {convert_post $argv} message]} {
    puts stderr "convert: $message"
    exit 1
}
