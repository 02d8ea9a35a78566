# Analytic loop response

set pi [expr {acos(-1)}]

# Return magnitude and phase in degrees of a product of first-order poles
# A source resistance feeds an R || C load when it is given.
proc response {gain poles frequency {load_resistance 0} {load_capacitance 0} {source_resistance 0}} {
    global pi
    set magnitude $gain
    set phase 0.0
    foreach pole $poles {
        set x [expr {$frequency/$pole}]
        set magnitude [expr {$magnitude/sqrt(1 + $x*$x)}]
        set phase [expr {$phase - atan($x)*180/$pi}]
    }
    if {$source_resistance > 0} {
        # Zl/(Zs + Zl) with Zl = R || C: R/(R + Rs + j w C R Rs)
        set w [expr {2*$pi*$frequency}]
        set re [expr {$load_resistance + $source_resistance}]
        set im [expr {$w*$load_capacitance*$load_resistance*$source_resistance}]
        set magnitude [expr {$magnitude*$load_resistance/hypot($re, $im)}]
        set phase [expr {$phase - atan2($im, $re)*180/$pi}]
    }
    return [list $magnitude $phase]
}

# Find where the magnitude falls through 1, or the phase through -180 degrees, by bisection
# The arguments are those of response, with any value in place of the frequency.
proc solve {what arguments} {
    set low 1.0
    set high 1e10
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low*$high)}]
        lassign [response {*}[lreplace $arguments 2 2 $middle]] magnitude phase
        if {$what eq "gain" ? $magnitude > 1 : $phase > -180} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc crossing {args} {
    return [solve gain $args]
}

# Return the 0 dB crossing, the phase margin and the gain margin
proc margins {args} {
    set frequency [solve gain $args]
    set phase_margin [expr {180 + [lindex [response {*}[lreplace $args 2 2 $frequency]] 1]}]
    set turn [solve phase $args]
    set gain_margin [expr {-20*log10([lindex [response {*}[lreplace $args 2 2 $turn]] 0])}]
    return [list $frequency $phase_margin $gain_margin]
}
