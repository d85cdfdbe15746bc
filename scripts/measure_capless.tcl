package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval capless {}

# highest value at or after t_from, the start interpolated
proc capless::peak_after {times values t_from} {
    measure::check_lengths $times $values
    if {$t_from > [lindex $times end]} {
        error "peak_after: $t_from is after the run"
    }
    set peak [measure::value_at $times $values $t_from]
    foreach t $times v $values {
        if {$t > $t_from && $v > $peak} {
            set peak $v
        }
    }
    return $peak
}

# The strap shifter's output must sit low before EN and high from settle
# after EN to the end of the run, or the run is not the mode it claims.
proc capless::check_strap {times strap t_en high settle} {
    measure::check_lengths $times $strap
    set t_on [expr {$t_en + $settle}]
    if {$t_on >= [lindex $times end]} {
        error "the run ends before the capless strap has settled"
    }
    foreach t $times v $strap {
        if {$t < $t_en && $v > 0.1 * $high} {
            error "the capless strap is high before EN ([format %.3g $v] V at [format %.3g $t] s)"
        }
        if {$t >= $t_on && $v < 0.9 * $high} {
            error "the capless strap is low after EN ([format %.3g $v] V at [format %.3g $t] s)"
        }
    }
}

# Wake-up figures of the capless mode on top of measure::wake: the highest
# VOUT after EN, EN to READY and the settled VOUT. VOUT must start
# discharged.
proc capless::wake {times en vout ready iin strap vlogic vin {edge first}} {
    set figures [measure::wake $times $en $vout $ready $iin $vlogic $edge]
    dict set figures vout_peak_v failed
    dict set figures ready_time_us failed
    dict set figures vout_settled_v failed
    if {![dict exists $figures t_en]} {
        return $figures
    }
    set t_en [dict get $figures t_en]

    set start [measure::value_at $times $vout $t_en]
    if {abs($start) > 12e-3} {
        error "VOUT is not discharged at EN ([format %.4g $start] V)"
    }
    check_strap $times $strap $t_en $vin 2e-6

    dict set figures vout_peak_v [peak_after $times $vout $t_en]
    set t_ready [measure::rising_crossing $times $ready [expr {$vlogic / 2.0}] $t_en]
    if {$t_ready ne ""} {
        dict set figures ready_time_us [expr {($t_ready - $t_en) * 1e6}]
    }
    if {[dict exists $figures vout_span] && [dict get $figures vout_span] < 1e-3} {
        dict set figures vout_settled_v [dict get $figures vout_settled]
    }
    return $figures
}

# The settled VOUT of the capless wake-up must lie within low and high.
# An output that never settled fails as well, because the check cannot run.
proc capless::check_settled {figures low high} {
    set settled [dict get $figures vout_settled_v]
    if {$settled eq "failed"} {
        error "VOUT has not settled at the end of the run"
    }
    if {$settled < $low || $settled > $high} {
        error "settled VOUT [format %.4f $settled] V is outside $low to $high V"
    }
}

# Ringing after a small load step. The deviation from the final VOUT (the
# mean of the window's last tenth) is cut into lobes where it changes sign
# after the step, and each lobe keeps its largest deviation. Lobes under floor times the
# largest are dropped and neighbours of one sign merged, so numerical chatter
# near the final value does not count. The ratio is the largest of each
# lobe's peak over the one before; a single lobe gives 0.
proc capless::ringing {times vout t_step {floor 0.02}} {
    measure::check_lengths $times $vout
    set t_end [lindex $times end]
    if {$t_step <= [lindex $times 0] || $t_step >= $t_end} {
        error "ringing: the step at $t_step s is outside the run"
    }
    set final [measure::mean $times $vout [expr {$t_end - 0.1 * ($t_end - $t_step)}] $t_end]

    set lobes {}
    set peak 0.0
    foreach t $times v $vout {
        if {$t < $t_step} continue
        set deviation [expr {$v - $final}]
        if {$deviation == 0.0} continue
        if {$peak != 0.0 && ($deviation > 0) != ($peak > 0)} {
            lappend lobes $peak
            set peak 0.0
        }
        if {abs($deviation) > abs($peak)} {
            set peak $deviation
        }
    }
    if {$peak != 0.0} {
        lappend lobes $peak
    }
    # The lobe open at the step holds the load regulation's offset. Unless the
    # response first grows from there, it is no peak of the ringing.
    set offset [expr {[measure::value_at $times $vout $t_step] - $final}]
    if {[llength $lobes] && abs([lindex $lobes 0]) <= abs($offset) * 1.001 + 1e-9} {
        set lobes [lrange $lobes 1 end]
    }

    set largest [tcl::mathfunc::max 0.0 {*}[lmap p $lobes {expr {abs($p)}}]]
    if {$largest < 1e-6} {
        error "ringing: VOUT does not move after the step"
    }
    set peaks {}
    foreach p $lobes {
        if {abs($p) < $floor * $largest} continue
        if {[llength $peaks] && ($p > 0) == ([lindex $peaks end] > 0)} {
            if {abs($p) > abs([lindex $peaks end])} {
                lset peaks end $p
            }
            continue
        }
        lappend peaks $p
    }

    set ratio 0.0
    for {set k 1} {$k < [llength $peaks]} {incr k} {
        set ratio [expr {max($ratio, abs([lindex $peaks $k]) / abs([lindex $peaks $k-1]))}]
    }
    dict create ratio $ratio peaks $peaks final $final
}

# overshoot after the load falls at t_return, against the mean of the 2 us before
proc capless::overshoot {times vout t_return} {
    measure::check_lengths $times $vout
    if {$t_return - 2e-6 < [lindex $times 0] || $t_return >= [lindex $times end]} {
        error "overshoot: the return at $t_return s is outside the run"
    }
    set before [measure::mean $times $vout [expr {$t_return - 2e-6}] $t_return]
    set highest [peak_after $times $vout $t_return]
    expr {($highest - $before) * 1e3}
}

# READY's lowest value from t_step to the end, as a share of vlogic. READY
# must be high at the step, or the run does not show that it is held.
proc capless::ready_held {times ready t_step vlogic} {
    measure::check_lengths $times $ready
    if {$t_step >= [lindex $times end]} {
        error "ready_held: the step at $t_step s is after the run"
    }
    set at_step [measure::value_at $times $ready $t_step]
    if {$at_step < 0.9 * $vlogic} {
        error "READY is not high before the step ([format %.3g $at_step] V)"
    }
    set lowest $at_step
    foreach t $times v $ready {
        if {$t > $t_step && $v < $lowest} {
            set lowest $v
        }
    }
    expr {100.0 * $lowest / $vlogic}
}
