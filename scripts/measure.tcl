package require Tcl 8.6

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# files written by ngspice wrdata

# The deck must set wr_singlescale and wr_vecnames. The first line then holds
# the vector names and each further line one point of the sweep. A complex
# vector of an AC run takes two columns under the same name, which are read
# here as real(NAME) and imag(NAME). Names are case-insensitive in ngspice,
# so they are kept in lower case.
proc measure::read_table {path {columns {}}} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }

    set lines [split $text \n]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] ne ""} break
    }
    set names [regexp -all -inline {\S+} [string tolower $line]]
    if {[string is double -strict [lindex $names 0]]} {
        error "$path has no header line (set wr_vecnames)"
    }
    set keys [column_keys $path $names]

    set count [llength $names]
    set rows {}
    foreach line [lrange $lines $number end] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp {[^-+0-9eE. \t\r]} $line]} {
            error "$path line $number is not numeric: [string trim $line]"
        }
        if {[llength $line] != $count} {
            error "$path line $number has [llength $line] fields, the header $count"
        }
        foreach field $line {
            if {![string is double -strict $field] || abs(double($field)) > 1e300} {
                error "$path line $number has a bad number: $field"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "$path has no data"
    }

    set table [dict create]
    set index 0
    foreach key $keys {
        dict set table $key [lmap row $rows {expr {double([lindex $row $index])}}]
        incr index
    }

    set scale [lindex $keys 0]
    if {$scale in {time frequency}} {
        set previous ""
        set index 0
        foreach value [dict get $table $scale] {
            incr index
            if {$previous ne "" && $value <= $previous} {
                error "$path: $scale is not strictly increasing at row $index ($value after $previous)"
            }
            set previous $value
        }
    }

    foreach column $columns {
        if {![dict exists $table [string tolower $column]]} {
            error "$path has no column $column (columns: [join $keys {, }])"
        }
    }
    return $table
}

proc measure::column_keys {path names} {
    set keys {}
    set seen {}
    set complex [expr {[lindex $names 0] eq "frequency"}]
    for {set i 0} {$i < [llength $names]} {incr i} {
        set name [lindex $names $i]
        if {$name in $seen} {
            error "$path repeats column $name (set wr_singlescale)"
        }
        lappend seen $name
        if {$complex && $i > 0 && [lindex $names $i+1] eq $name} {
            lappend keys real($name) imag($name)
            incr i
        } else {
            lappend keys $name
        }
    }
    return $keys
}

# waveform helpers

proc measure::check_lengths {times args} {
    set count [llength $times]
    if {$count < 2} {
        error "a waveform needs at least two points"
    }
    foreach values $args {
        if {[llength $values] != $count} {
            error "waveforms of unequal length ($count and [llength $values])"
        }
    }
}

proc measure::value_at {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    if {$t >= [lindex $times $high]} {
        return [lindex $values $high]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [interpolate [lindex $times $low] [lindex $values $low] \
        [lindex $times $high] [lindex $values $high] $t]
}

proc measure::interpolate {t0 v0 t1 v1 t} {
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

proc measure::level_time {t0 v0 t1 v1 level} {
    expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}
}

# First time at or after from where the waveform rises through level, or an
# empty string.
proc measure::rising_crossing {times values level {from -Inf}} {
    set previous_time ""
    foreach t $times v $values {
        if {$previous_time ne "" && $t >= $from && $previous_value < $level && $v >= $level} {
            set crossing [level_time $previous_time $previous_value $t $v $level]
            if {$crossing >= $from} {
                return $crossing
            }
        }
        set previous_time $t
        set previous_value $v
    }
    return ""
}

# Points of the waveform within start and end, with both ends interpolated.
proc measure::window {times values start end} {
    set window_times [list $start]
    set window_values [list [value_at $times $values $start]]
    foreach t $times v $values {
        if {$t > $start && $t < $end} {
            lappend window_times $t
            lappend window_values $v
        }
    }
    lappend window_times $end
    lappend window_values [value_at $times $values $end]
    list $window_times $window_values
}

# Time-weighted mean by the trapezoidal rule, because transient steps are
# not uniform.
proc measure::mean {times values start end} {
    if {$end <= $start} {
        error "empty averaging window"
    }
    lassign [window $times $values $start $end] window_times window_values
    set area 0.0
    set previous_time ""
    foreach t $window_times v $window_values {
        if {$previous_time ne ""} {
            set area [expr {$area + 0.5 * ($v + $previous_value) * ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    expr {$area / ($end - $start)}
}

# wake-up

# The wake-up counts from the first rising edge of EN, or with edge last
# from the last one, where EN was low for a while during a wake-up.
proc measure::wake {times en vout ready iin vlogic {edge first}} {
    check_lengths $times $en $vout $ready $iin
    if {$edge ni {first last}} {
        error "edge must be first or last, not $edge"
    }
    set threshold [expr {$vlogic / 2.0}]
    set result [dict create t_wake_us failed ready_margin_us failed iin_peak_ma failed]

    set t_en [rising_crossing $times $en $threshold]
    if {$t_en eq ""} {
        return $result
    }
    if {$edge eq "last"} {
        while {[set next [rising_crossing $times $en $threshold [expr {$t_en + 1e-12}]]] ne ""} {
            set t_en $next
        }
    }
    dict set result t_en $t_en

    set peak [value_at $times $iin $t_en]
    foreach t $times i $iin {
        if {$t >= $t_en && $i > $peak} {
            set peak $i
        }
    }
    if {$peak > 0} {
        dict set result iin_peak_ma [expr {$peak * 1e3}]
    }

    # settled output over the last 10 us
    set t_end [lindex $times end]
    set start [expr {$t_end - 10e-6}]
    if {$start < $t_en} {
        return $result
    }
    lassign [window $times $vout $start $t_end] window_times window_values
    set span [expr {[tcl::mathfunc::max {*}$window_values] - [tcl::mathfunc::min {*}$window_values]}]
    set settled [mean $times $vout $start $t_end]
    dict set result vout_settled $settled
    dict set result vout_span $span
    if {$span >= 1e-3} {
        return $result
    }

    # last entry into the 1% band
    set low [expr {0.99 * $settled}]
    set high [expr {1.01 * $settled}]
    set last ""
    set index 0
    foreach v $vout {
        if {$v < $low || $v > $high} {
            set last $index
        }
        incr index
    }
    if {$last eq "" || $last == [llength $times] - 1} {
        return $result
    }
    set t0 [lindex $times $last]
    set v0 [lindex $vout $last]
    set bound [expr {$v0 > $high ? $high : $low}]
    set t_entry [level_time $t0 $v0 [lindex $times $last+1] [lindex $vout $last+1] $bound]
    if {$t_entry < $t_en} {
        return $result
    }
    dict set result t_entry $t_entry
    dict set result t_wake_us [expr {($t_entry - $t_en) * 1e6}]

    set t_ready [rising_crossing $times $ready $threshold $t_en]
    if {$t_ready ne ""} {
        dict set result t_ready $t_ready
        dict set result ready_margin_us [expr {($t_ready - $t_entry) * 1e6}]
    }
    return $result
}

# bias start and limit levels, for the model

# From a run with EN rising and VOUT held at va, then vb, at the inrush
# level, then at va at the normal level, with r_load on the output besides
# the holding source. windows holds the three averaging windows
# {a0 a1 b0 b1 n0 n1}. The enable delay is that of an ideal step of the
# plateau current which gives the same charge up to a1.
proc measure::enable_step {times en vout icharge iin idiv vlogic r_load windows} {
    check_lengths $times $en $vout $icharge $iin $idiv
    if {[llength $windows] != 6} {
        error "enable_step needs six window times, not [llength $windows]"
    }
    lassign $windows a0 a1 b0 b1 n0 n1
    set t_en [rising_crossing $times $en [expr {$vlogic / 2.0}]]
    if {$t_en eq ""} {
        error "EN does not rise"
    }
    set previous $t_en
    foreach t $windows {
        if {![string is double -strict $t] || $t <= $previous} {
            error "windows must follow EN and each other: $windows"
        }
        set previous $t
    }
    if {$n1 > [lindex $times end]} {
        error "the run ends before the last window"
    }

    set plateau [mean $times $iin $a0 $a1]
    if {$plateau <= 0} {
        error "no VIN current at the inrush level"
    }
    set delay [expr {($a1 - $t_en) * (1.0 - [mean $times $iin $t_en $a1] / $plateau)}]
    if {$delay <= 0} {
        error "VIN current before EN"
    }

    if {![string is double -strict $r_load] || $r_load <= 0} {
        error "no load resistance: $r_load"
    }
    set va [mean $times $vout $a0 $a1]
    set ia [expr {[mean $times $icharge $a0 $a1] + $va / $r_load}]
    set vb [mean $times $vout $b0 $b1]
    set ib [expr {[mean $times $icharge $b0 $b1] + $vb / $r_load}]
    if {$vb - $va < 0.1} {
        error "the two held outputs are less than 0.1 V apart"
    }
    set conductance [expr {($ia - $ib) / ($vb - $va)}]
    set vn [mean $times $vout $n0 $n1]
    set divider [expr {$vn / [mean $times $idiv $n0 $n1]}]
    dict create \
        t_enable_us [expr {$delay * 1e6}] \
        i_inrush_ma [expr {($ia + $conductance * $va) * 1e3}] \
        g_inrush_ms [expr {$conductance * 1e3}] \
        i_limit_ma [expr {([mean $times $icharge $n0 $n1] + $vn / $r_load + $vn / $divider) * 1e3}] \
        r_divider_kohm [expr {$divider / 1e3}]
}

# The pass current leaves the inrush limit i_limit once VOUT passes its
# target, and in the model it falls as i_limit exp(-t/tau). With the output
# current i_out drawn meanwhile, VOUT then overshoots by
#   tau (i_limit - i_out - i_out ln(i_limit/i_out)) / c_out,
# which gives tau from the overshoot of a run that lets VOUT go at
# t_release. At the peak the pass carries i_out, so i_out is the VIN current
# there. The peak is sought from 1.5 us after the release, past the step
# that letting go leaves on VOUT.
proc measure::handover {times vout iin t_release t_end v_target c_out} {
    check_lengths $times $vout $iin
    if {$t_end <= $t_release + 2e-6 || $t_end > [lindex $times end]} {
        error "handover window $t_release to $t_end is not in the run"
    }
    set i_limit [mean $times $iin [expr {$t_release + 0.5e-6}] [expr {$t_release + 1.5e-6}]]
    lassign [window $times $vout [expr {$t_release + 1.5e-6}] $t_end] window_times window_values
    set v_peak -Inf
    foreach t $window_times v $window_values {
        if {$v > $v_peak} {
            set v_peak $v
            set t_peak $t
        }
    }
    if {$t_peak > $t_end - 0.2e-6} {
        error "VOUT has no peak before [format %.3g $t_end] s"
    }
    set overshoot [expr {$v_peak - $v_target}]
    set i_out [value_at $times $iin $t_peak]
    if {$i_out <= 0 || $i_out >= $i_limit} {
        error "the current at the peak is not below the limit"
    }
    set shape [expr {$i_limit - $i_out - $i_out * log($i_limit / $i_out)}]
    set tau [expr {$overshoot > 0 ? $c_out * $overshoot / $shape : 0.0}]
    dict create overshoot_mv [expr {$overshoot * 1e3}] tau_handover_us [expr {$tau * 1e6}] \
        i_handover_ma [expr {$i_limit * 1e3}] t_peak $t_peak
}

# Output resistance and the no-load end of the load line through two
# regulated points, the divider's current counted as load.
proc measure::load_line {i_low v_low i_high v_high r_divider} {
    foreach value [list $i_low $v_low $i_high $v_high $r_divider] {
        if {![string is double -strict $value]} {
            error "load_line: not a number: $value"
        }
    }
    if {$i_high <= $i_low} {
        error "load_line: the second load must be the higher"
    }
    set r_out [expr {($v_low - $v_high) / ($i_high - $i_low)}]
    dict create r_out $r_out v_reg [expr {$v_low + $r_out * ($i_low + $v_low / $r_divider)}]
}

# |model - transistors| as a share of the transistors' wake-up time
proc measure::wake_error {t_model t_transistors} {
    foreach value [list $t_model $t_transistors] {
        if {![string is double -strict $value] || $value <= 0} {
            error "wake_error: no wake-up time: $value"
        }
    }
    expr {abs($t_model - $t_transistors) / $t_transistors * 100.0}
}

# load step

proc measure::undershoot {times vout t_step} {
    check_lengths $times $vout
    set result [dict create undershoot_mv failed]
    set start [expr {$t_step - 2e-6}]
    if {$start < [lindex $times 0] || $t_step >= [lindex $times end]} {
        return $result
    }
    set before [mean $times $vout $start $t_step]
    set lowest [value_at $times $vout $t_step]
    foreach t $times v $vout {
        if {$t >= $t_step && $v < $lowest} {
            set lowest $v
        }
    }
    dict set result vout_before $before
    dict set result vout_min $lowest
    dict set result undershoot_mv [expr {($before - $lowest) * 1e3}]
    return $result
}

# loop gain

proc measure::magnitudes {real imag} {
    lmap x $real y $imag {expr {hypot($x, $y)}}
}

proc measure::unwrapped_phase {real imag} {
    variable pi
    set phases {}
    foreach x $real y $imag {
        set phase [expr {atan2($y, $x)}]
        if {[llength $phases]} {
            set step [expr {$phase - [lindex $phases end]}]
            set phase [expr {[lindex $phases end] + $step - 2 * $pi * round($step / (2 * $pi))}]
        }
        lappend phases $phase
    }
    return $phases
}

# T is the loop gain with the sign taken so that it is large and positive
# at low frequency under negative feedback. A negative real part there is a
# positive loop, and fails.
proc measure::phase_margin {frequency real imag} {
    variable pi
    check_lengths $frequency $real $imag
    set result [dict create pm_deg failed ugf_khz failed]

    set magnitude [magnitudes $real $imag]
    if {[lindex $magnitude 0] < 1 || [lindex $real 0] <= 0} {
        return $result
    }
    set phase [unwrapped_phase $real $imag]

    set count [llength $frequency]
    for {set k 0} {$k < $count - 1} {incr k} {
        set m0 [lindex $magnitude $k]
        set m1 [lindex $magnitude $k+1]
        if {$m0 >= 1 && $m1 < 1} {
            set y0 [expr {log($m0)}]
            set y1 [expr {log(max($m1, 1e-300))}]
            set x0 [expr {log([lindex $frequency $k])}]
            set x1 [expr {log([lindex $frequency $k+1])}]
            set share [expr {$y0 / ($y0 - $y1)}]
            set ugf [expr {exp($x0 + $share * ($x1 - $x0))}]
            set p0 [lindex $phase $k]
            set at_ugf [expr {$p0 + $share * ([lindex $phase $k+1] - $p0)}]
            dict set result ugf $ugf
            dict set result ugf_khz [expr {$ugf / 1e3}]
            dict set result pm_deg [expr {180.0 + $at_ugf * 180.0 / $pi}]
            return $result
        }
    }
    return $result
}

# |ratio| at frequency f, interpolated on log scales, or failed outside the
# sweep.
proc measure::magnitude_at {frequency real imag f} {
    check_lengths $frequency $real $imag
    if {![string is double -strict $f] || $f < [lindex $frequency 0] || $f > [lindex $frequency end]} {
        return failed
    }
    set magnitude [magnitudes $real $imag]
    set count [llength $frequency]
    for {set k 0} {$k < $count - 1} {incr k} {
        set f1 [lindex $frequency $k+1]
        if {$f <= $f1} break
    }
    set f0 [lindex $frequency $k]
    set m0 [expr {max([lindex $magnitude $k], 1e-300)}]
    if {$f == $f0} {
        return [lindex $magnitude $k]
    }
    set m1 [expr {max([lindex $magnitude $k+1], 1e-300)}]
    set share [expr {log($f / $f0) / log($f1 / $f0)}]
    expr {exp(log($m0) + $share * (log($m1) - log($m0)))}
}

# post scripts

proc measure::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# A number as SPICE writes it, with an optional scale suffix (20u, 1.5meg).
proc measure::number {text} {
    set scales {t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15}
    if {![regexp -nocase {^\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:e([-+]?[0-9]+))?(meg|[tgkmunpf])?\s*$} \
            $text -> mantissa exponent scale]} {
        error "not a number: $text"
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    if {$scale ne ""} {
        set exponent [expr {[scan $exponent %d] + [dict get $scales [string tolower $scale]]}]
    }
    expr {double("${mantissa}e$exponent")}
}

proc measure::report {figures names} {
    foreach name $names {
        set value [dict get $figures $name]
        if {$value ne "failed"} {
            set value [format %.6g $value]
        }
        puts "$name = $value"
    }
}

# Runs a post script body. Any error is printed as one line starting with
# Error: and the script exits non-zero, so a bad input never yields a figure.
proc measure::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts "Error: [lindex [split $message \n] 0]"
        flush stdout
        exit 1
    }
    flush stdout
}
