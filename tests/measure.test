package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts measure.tcl]

# waveform builders

# Sample times from 0, each pair giving a step and the time that it runs to.
proc timeline {args} {
    set times {0.0}
    foreach {step end} $args {
        set t [lindex $times end]
        set count [expr {round(($end - $t) / $step)}]
        for {set k 1} {$k <= $count} {incr k} {
            lappend times [expr {$t + $k * ($end - $t) / $count}]
        }
    }
    return $times
}

proc pwl {points times} {
    set point_times {}
    set point_values {}
    foreach {t v} $points {
        lappend point_times $t
        lappend point_values $v
    }
    lmap t $times {measure::value_at $point_times $point_values $t}
}

proc near {value expected tolerance} {
    if {$value eq "failed"} {
        return failed
    }
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

# EN rises through 0.6 V at 5 us, after a falling edge at 1.1 us.
set times [timeline 0.05e-6 50e-6 0.5e-6 100e-6]
set en [pwl {0 1.2 1e-6 1.2 1.2e-6 0 4e-6 0 6e-6 1.2 1 1.2} $times]
set ready_late [pwl {0 0 39.9e-6 0 40.1e-6 1.2 1 1.2} $times]
set ready_early [pwl {0 0 1e-6 0 1.01e-6 1.2 2e-6 1.2 2.01e-6 0 29.99e-6 0 30.01e-6 1.2 1 1.2} $times]
set ready_never [lrepeat [llength $times] 0.0]
set iin_first [pwl {0 1e-6 2e-6 0.1 2.1e-6 1e-6 9.9e-6 1e-6 10e-6 0.045 10.1e-6 0.02 19.9e-6 0.02 20e-6 0.040 20.1e-6 1e-3 1 1e-3} $times]
set iin_second [pwl {0 1e-6 2e-6 0.1 2.1e-6 1e-6 9.9e-6 1e-6 10e-6 0.040 10.1e-6 0.02 19.9e-6 0.02 20e-6 0.045 20.1e-6 1e-3 1 1e-3} $times]

# settles to 1.214 V from 7 us with a 5 us time constant
set vout_exponential [lmap t $times {
    expr {$t < 7e-6 ? 0.0 : 1.214 * (1 - exp(-($t - 7e-6) / 5e-6))}
}]
# 40 mV overshoot at 20 us bleeding at 1 mV/us to 1.2 V
set vout_overshoot [pwl {0 0 7e-6 0 20e-6 1.240 60e-6 1.200 1 1.200} $times]

# read_table

test read-tran {columns keyed by lower-case vector name} -body {
    set table [measure::read_table [file join $cases table_tran.dat] {time v(en) V(VOUT) iin}]
    list [dict keys $table] [dict get $table v(vout)] [dict get $table iin]
} -result {{time v(en) v(vout) iin} {0.0 0.25 1.214} {1e-5 -0.002 0.035}}

test read-ac {a complex vector takes two columns} -body {
    set table [measure::read_table [file join $cases table_ac.dat] {frequency real(loop_gain) imag(loop_gain)}]
    list [dict keys $table] [dict get $table imag(loop_gain)] [dict get $table mag_ratio]
} -result {{frequency real(loop_gain) imag(loop_gain) mag_ratio} {-2.5 -25.0} {0.5 0.49}}

test read-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such.dat]
} -returnCodes error -match glob -result {no file *no_such.dat}

test read-empty {an empty file fails} -body {
    measure::read_table [file join $cases empty.dat]
} -returnCodes error -match glob -result {*empty.dat is empty}

test read-header-only {a header without rows fails} -body {
    measure::read_table [file join $cases header_only.dat]
} -returnCodes error -match glob -result {*has no data}

test read-no-header {rows without a header fail} -body {
    measure::read_table [file join $cases no_header.dat]
} -returnCodes error -match glob -result {*has no header line*}

test read-garbled {a garbled line fails} -body {
    measure::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*line 3 is not numeric*}

test read-bad-number {a run-together field fails} -body {
    measure::read_table [file join $cases bad_number.dat]
} -returnCodes error -match glob -result {*line 3 has a bad number*}

test read-nan {nan is not a number} -body {
    measure::read_table [file join $cases nan.dat]
} -returnCodes error -match glob -result {*line 3 is not numeric*}

test read-ragged {a short row fails} -body {
    measure::read_table [file join $cases ragged.dat]
} -returnCodes error -match glob -result {*line 3 has 2 fields, the header 3}

test read-absent-column {an absent column fails} -body {
    measure::read_table [file join $cases table_tran.dat] {time v(ready)}
} -returnCodes error -match glob -result {*has no column v(ready)*}

test read-repeated-time {a repeated time point fails} -body {
    measure::read_table [file join $cases repeated_time.dat]
} -returnCodes error -match glob -result {*time is not strictly increasing at row 3*}

test read-falling-frequency {a falling frequency fails} -body {
    measure::read_table [file join $cases falling_frequency.dat]
} -returnCodes error -match glob -result {*frequency is not strictly increasing at row 2*}

test read-repeated-scale {a file written without wr_singlescale fails} -body {
    measure::read_table [file join $cases repeated_scale.dat]
} -returnCodes error -match glob -result {*repeats column time*}

# helpers

test rising-edge {the rising crossing, not the falling one} -body {
    measure::rising_crossing {0 1 2 3 4} {1 0 0 1 1} 0.25
} -result 2.25

test rising-from {crossings before from are skipped} -body {
    measure::rising_crossing {0 1 2 3 4 5} {0 1 0 0 1 1} 0.5 1.5
} -result 3.5

test mean-weighted {the mean is weighted by time, not by sample} -body {
    set dense_times {0 1}
    set dense_values {0 0}
    for {set k 1} {$k <= 1000} {incr k} {
        lappend dense_times [expr {1 + $k / 1000.0}]
        lappend dense_values 1
    }
    list [near [measure::mean $dense_times $dense_values 0 2] 0.49975 1e-9] \
        [near [measure::mean $dense_times $dense_values 0.5 1.5] 0.4995 1e-9]
} -result {ok ok}

# wake-up

test wake-off-centre {settle to 1.214 V, band centred on the settled value} -body {
    set figures [measure::wake $times $en $vout_exponential $ready_late $iin_first 1.2]
    set entry [expr {7 + 5 * log(100)}]
    list [near [dict get $figures t_en] 5e-6 1e-12] \
        [near [dict get $figures vout_settled] 1.214 1e-6] \
        [near [dict get $figures t_wake_us] [expr {$entry - 5}] 0.01] \
        [near [dict get $figures ready_margin_us] [expr {40 - $entry}] 0.01] \
        [near [dict get $figures iin_peak_ma] 45 1e-6]
} -result {ok ok ok ok ok}

test wake-overshoot {last entry from above after a 40 mV overshoot} -body {
    set figures [measure::wake $times $en $vout_overshoot $ready_late $iin_second 1.2]
    list [near [dict get $figures t_wake_us] 43 0.001] \
        [near [dict get $figures ready_margin_us] -8 0.001] \
        [near [dict get $figures iin_peak_ma] 45 1e-6]
} -result {ok ok ok}

test wake-ready-first {READY before VOUT gives a negative margin} -body {
    set figures [measure::wake $times $en $vout_overshoot $ready_early $iin_first 1.2]
    list [near [dict get $figures t_wake_us] 43 0.001] \
        [near [dict get $figures ready_margin_us] -18 0.001]
} -result {ok ok}

test wake-ready-never {READY that never rises fails its figure only} -body {
    set figures [measure::wake $times $en $vout_overshoot $ready_never $iin_first 1.2]
    list [near [dict get $figures t_wake_us] 43 0.001] [dict get $figures ready_margin_us]
} -result {ok failed}

test wake-ramp {a ramp that never settles fails both wake figures} -body {
    set vout [pwl {0 1.1 100e-6 1.3} $times]
    set figures [measure::wake $times $en $vout $ready_late $iin_first 1.2]
    list [dict get $figures t_wake_us] [dict get $figures ready_margin_us] \
        [near [dict get $figures iin_peak_ma] 45 1e-6]
} -result {failed failed ok}

test wake-drift-limit {a 0.6 mV drift over the last 10 us passes, 1.4 mV fails} -body {
    set slow [pwl {0 0 7e-6 0 20e-6 1.2 90e-6 1.2 100e-6 1.2006} $times]
    set fast [pwl {0 0 7e-6 0 20e-6 1.2 90e-6 1.2 100e-6 1.2014} $times]
    set entry [expr {7 + 13 * 0.99 * 1.2003 / 1.2}]
    list [near [dict get [measure::wake $times $en $slow $ready_late $iin_first 1.2] t_wake_us] [expr {$entry - 5}] 0.001] \
        [dict get [measure::wake $times $en $fast $ready_late $iin_first 1.2] t_wake_us]
} -result {ok failed}

test wake-window {the settling window is the last 10 us} -body {
    set early [pwl {0 0 7e-6 0 20e-6 1.2 89.4e-6 1.2 89.5e-6 1.205 1 1.205} $times]
    set late [pwl {0 0 7e-6 0 20e-6 1.2 93.9e-6 1.2 94e-6 1.205 1 1.205} $times]
    set figures [measure::wake $times $en $early $ready_late $iin_first 1.2]
    list [near [dict get $figures vout_settled] 1.205 1e-9] \
        [dict get [measure::wake $times $en $late $ready_late $iin_first 1.2] t_wake_us]
} -result {ok failed}

test wake-threshold {EN is timed at half of vlogic} -body {
    set slow_en [pwl {0 0 4e-6 0 6e-6 1.2 1 1.2} $times]
    list [near [dict get [measure::wake $times $slow_en $vout_overshoot $ready_late $iin_first 1.2] t_en] 5e-6 1e-12] \
        [near [dict get [measure::wake $times $slow_en $vout_overshoot $ready_late $iin_first 1.08] t_en] 4.9e-6 1e-12]
} -result {ok ok}

test wake-no-enable {without an EN edge every figure fails} -body {
    set figures [measure::wake $times $ready_never $vout_overshoot $ready_late $iin_first 1.2]
    lmap name {t_wake_us ready_margin_us iin_peak_ma} {dict get $figures $name}
} -result {failed failed failed}

test wake-current-sign {a VIN current of the wrong sign fails} -body {
    set negative [lmap i $iin_first {expr {-$i}}]
    dict get [measure::wake $times $en $vout_overshoot $ready_late $negative 1.2] iin_peak_ma
} -result failed

test wake-last-enable {with edge last the wake-up counts from the last EN edge} -body {
    set en_twice [pwl {0 0 4e-6 0 6e-6 1.2 8e-6 1.2 8.1e-6 0 9e-6 0 9.1e-6 1.2 1 1.2} $times]
    set iin_between [pwl {0 1e-6 6.9e-6 1e-6 7e-6 0.050 7.1e-6 1e-6 9.9e-6 1e-6 10e-6 0.045 10.1e-6 0.02 19.9e-6 0.02 20e-6 0.040 20.1e-6 1e-3 1 1e-3} $times]
    set first [measure::wake $times $en_twice $vout_overshoot $ready_late $iin_between 1.2]
    set last [measure::wake $times $en_twice $vout_overshoot $ready_late $iin_between 1.2 last]
    list [near [dict get $first t_wake_us] 43 0.001] [near [dict get $first iin_peak_ma] 50 0.01] \
        [near [dict get $last t_wake_us] 38.95 0.001] [near [dict get $last iin_peak_ma] 45 0.01]
} -result {ok ok ok ok}

test wake-edge-name {an edge other than first or last fails} -body {
    measure::wake $times $en $vout_overshoot $ready_late $iin_first 1.2 second
} -returnCodes error -result {edge must be first or last, not second}

test wake-lengths {waveforms of unequal length fail} -body {
    measure::wake $times $en [lrange $vout_overshoot 1 end] $ready_late $iin_first 1.2
} -returnCodes error -match glob -result {waveforms of unequal length*}

# load step

set step_times [timeline 0.1e-6 18e-6 0.001e-6 20e-6 0.01e-6 30e-6 1e-6 60e-6]

proc step_waveform {first second} {
    # a deeper dip at 10 us lies outside the 2 us before the step
    pwl [list 0 1.2 9e-6 1.2 10e-6 1.1 11e-6 1.2 18e-6 1.199 20e-6 1.201 \
        21e-6 [expr {1.2 - $first}] 23e-6 1.2 25e-6 [expr {1.2 - $second}] 27e-6 1.2 1 1.2] $::step_times
}

test step-first-deeper {the first dip is the deeper one} -body {
    set figures [measure::undershoot $step_times [step_waveform 0.036 0.030] 20e-6]
    list [near [dict get $figures vout_before] 1.2 1e-9] [near [dict get $figures undershoot_mv] 36 1e-6]
} -result {ok ok}

test step-second-deeper {the second dip is the deeper one} -body {
    set figures [measure::undershoot $step_times [step_waveform 0.031 0.035] 20e-6]
    near [dict get $figures undershoot_mv] 35 1e-6
} -result ok

test step-overshoot {a rise after the step is no undershoot} -body {
    set vout [pwl {0 1.2 20e-6 1.2 21e-6 1.25 30e-6 1.2 1 1.2} $step_times]
    near [dict get [measure::undershoot $step_times $vout 20e-6] undershoot_mv] 0 1e-9
} -result ok

test step-outside {a step time outside the run fails} -body {
    set vout [pwl {0 1.2 1 1.2} $step_times]
    list [dict get [measure::undershoot $step_times $vout 1e-6] undershoot_mv] \
        [dict get [measure::undershoot $step_times $vout 60e-6] undershoot_mv]
} -result {failed failed}

# loop gain

# Samples a rational response, given as gain, zeros and poles in Hz, on a
# log grid.
proc response {gain zeros poles start stop per_decade} {
    set frequency {}
    set real {}
    set imag {}
    set count [expr {round(log10($stop / $start) * $per_decade)}]
    for {set k 0} {$k <= $count} {incr k} {
        set f [expr {$start * 10 ** (double($k) / $per_decade)}]
        set x $gain
        set y 0.0
        foreach z $zeros {
            lassign [list [expr {$x - $y * $f / $z}] [expr {$y + $x * $f / $z}]] x y
        }
        foreach p $poles {
            set d [expr {1 + ($f / $p) ** 2}]
            lassign [list [expr {($x + $y * $f / $p) / $d}] [expr {($y - $x * $f / $p) / $d}]] x y
        }
        lappend frequency $f
        lappend real $x
        lappend imag $y
    }
    list $frequency $real $imag
}

proc margin {zeros poles f} {
    set phase 0.0
    foreach z $zeros {
        set phase [expr {$phase + atan($f / $z)}]
    }
    foreach p $poles {
        set phase [expr {$phase - atan($f / $p)}]
    }
    expr {180 + $phase * 45 / atan(1)}
}

# unity crossing of the two-pole gain from the quadratic in f squared
proc two_pole_ugf {gain p1 p2} {
    set a [expr {1.0 / ($p1 * $p2) ** 2}]
    set b [expr {1.0 / $p1 ** 2 + 1.0 / $p2 ** 2}]
    set c [expr {1.0 - $gain ** 2}]
    expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}
}

# unity crossing found by bisection on a log scale
proc bisect_ugf {gain zeros poles low high} {
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low * $high)}]
        lassign [response $gain $zeros $poles $f $f 1] frequency real imag
        if {hypot([lindex $real 0], [lindex $imag 0]) > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    return $f
}

test loop-two-pole {margin of a two-pole loop against the closed form} -body {
    lassign [response 1000 {} {100 100e3} 1 100e6 10] frequency real imag
    set figures [measure::phase_margin $frequency $real $imag]
    set ugf [two_pole_ugf 1000 100 100e3]
    list [near [dict get $figures pm_deg] [margin {} {100 100e3} $ugf] 0.5] \
        [near [dict get $figures ugf_khz] [expr {$ugf / 1e3}] [expr {0.01 * $ugf / 1e3}]]
} -result {ok ok}

test loop-two-pole-low {a two-pole loop with a low margin} -body {
    lassign [response 1e4 {} {10 20e3} 0.1 100e6 10] frequency real imag
    set ugf [two_pole_ugf 1e4 10 20e3]
    near [dict get [measure::phase_margin $frequency $real $imag] pm_deg] [margin {} {10 20e3} $ugf] 0.5
} -result ok

test loop-unwrap {three poles cross -180 degrees before the crossover} -body {
    lassign [response 20 {} {10e3 10e3 10e3} 10 100e6 10] frequency real imag
    set ugf [expr {10e3 * sqrt(20 ** (2.0 / 3) - 1)}]
    set figures [measure::phase_margin $frequency $real $imag]
    list [near [dict get $figures pm_deg] [margin {} {10e3 10e3 10e3} $ugf] 0.5] \
        [expr {[dict get $figures pm_deg] < 0}]
} -result {ok 1}

test loop-conditional {phase dips below -180 degrees and recovers before the crossover} -body {
    set zeros {1e3 1e3}
    set poles {1 1 1 1e6}
    lassign [response 1e11 $zeros $poles 0.01 1e9 10] frequency real imag
    set ugf [bisect_ugf 1e11 $zeros $poles 1e3 1e7]
    near [dict get [measure::phase_margin $frequency $real $imag] pm_deg] [margin $zeros $poles $ugf] 0.5
} -result ok

test loop-positive {a loop gain negative at low frequency fails} -body {
    lassign [response -1000 {} {100 100e3} 1 100e6 10] frequency real imag
    dict get [measure::phase_margin $frequency $real $imag] pm_deg
} -result failed

test loop-low-gain {a loop gain below 1 at the lowest frequency fails, even with a later crossover} -body {
    lassign [response 0.9 {100} {1e3 10e3} 1 100e6 10] frequency real imag
    lmap name {pm_deg ugf_khz} {dict get [measure::phase_margin $frequency $real $imag] $name}
} -result {failed failed}

test loop-no-crossover {a loop gain that never falls below 1 fails} -body {
    lassign [response 1000 {} {100 100e3} 1 10e3 10] frequency real imag
    lmap name {pm_deg ugf_khz} {dict get [measure::phase_margin $frequency $real $imag] $name}
} -result {failed failed}

test ratio-magnitude {return ratio at the lowest frequency and at a given one} -body {
    lassign [response 0.5 {} {20e3} 1 100e6 10] frequency real imag
    list [near [measure::magnitude_at $frequency $real $imag 1] 0.5 1e-6] \
        [near [measure::magnitude_at $frequency $real $imag 50e3] [expr {0.5 / hypot(1, 2.5)}] 0.005] \
        [measure::magnitude_at $frequency $real $imag 200e6]
} -result {ok ok failed}

# bias start and limit levels

# EN at 1 us, VOUT held at 0.6 V, at 1.0 V from 12.5 us and at 0.6 V again
# from 16.5 us, where the limit goes to the normal level at 17 us.
set enable_times [timeline 0.01e-6 22e-6]
set enable_en [pwl {0 0 1e-6 0 1.002e-6 1.2 1 1.2} $enable_times]
set enable_vout [pwl {0 0.6 12e-6 0.6 12.5e-6 1.0 16e-6 1.0 16.5e-6 0.6 1 0.6} $enable_times]
set enable_icharge [pwl {0 -0.5e-3 3e-6 -0.5e-3 3.001e-6 29e-3 12e-6 29e-3 12.5e-6 28.6e-3 16e-6 28.6e-3 16.5e-6 29e-3 17e-6 29e-3 17.01e-6 45e-3 1 45e-3} $enable_times]
set enable_idiv [lmap v $enable_vout {expr {$v / 130e3}}]
set enable_windows {10e-6 12e-6 14.5e-6 16e-6 20e-6 22e-6}

proc enable_figures {iin {windows {}} {en {}}} {
    if {$windows eq ""} {
        set windows $::enable_windows
    }
    if {$en eq ""} {
        set en $::enable_en
    }
    measure::enable_step $::enable_times $en $::enable_vout $::enable_icharge $iin $::enable_idiv 1.2 1e9 $windows
}

test enable-step {a step of VIN current 2 us after EN, and the limit levels} -body {
    set figures [enable_figures [pwl {0 0 3e-6 0 3.001e-6 30e-3 1 30e-3} $enable_times]]
    list [near [dict get $figures t_enable_us] 2.0 0.01] \
        [near [dict get $figures g_inrush_ms] 1.0 0.001] \
        [near [dict get $figures i_inrush_ma] 29.6 0.001] \
        [near [dict get $figures i_limit_ma] 45.0046 0.0002] \
        [near [dict get $figures r_divider_kohm] 130 0.01]
} -result {ok ok ok ok ok}

test enable-ramp {a 2 us ramp after a 2 us delay counts as a 3 us step} -body {
    set figures [enable_figures [pwl {0 0 3e-6 0 5e-6 30e-3 1 30e-3} $enable_times]]
    near [dict get $figures t_enable_us] 3.0 0.01
} -result ok

test enable-windows-swapped {the two held levels in the wrong order fail} -body {
    enable_figures [pwl {0 0 3e-6 0 3.001e-6 30e-3 1 30e-3} $enable_times] {14.5e-6 16e-6 10e-6 12e-6 20e-6 22e-6}
} -returnCodes error -match glob -result {windows must follow EN*}

test enable-late-window {a window past the end of the run fails} -body {
    enable_figures [pwl {0 0 3e-6 0 3.001e-6 30e-3 1 30e-3} $enable_times] {10e-6 12e-6 14.5e-6 16e-6 20e-6 25e-6}
} -returnCodes error -result {the run ends before the last window}

test enable-no-en {EN that never rises fails} -body {
    enable_figures [pwl {0 0 3e-6 0 3.001e-6 30e-3 1 30e-3} $enable_times] {} [lrepeat [llength $enable_times] 0.0]
} -returnCodes error -result {EN does not rise}

test enable-no-current {no VIN current at the inrush level fails} -body {
    enable_figures [lrepeat [llength $enable_times] 0.0]
} -returnCodes error -result {no VIN current at the inrush level}

test enable-short-input {waveforms of unequal length fail} -body {
    measure::enable_step $enable_times $enable_en $enable_vout $enable_icharge {0 1} $enable_idiv 1.2 1e9 $enable_windows
} -returnCodes error -match glob -result {waveforms of unequal length*}

test load-line {output resistance and no-load voltage through 1 and 20 mA} -body {
    set line [measure::load_line 1e-3 1.2010 20e-3 1.1982 130e3]
    list [near [dict get $line r_out] [expr {2.8e-3 / 19e-3}] 1e-6] \
        [near [dict get $line v_reg] [expr {1.2010 + 2.8e-3 / 19e-3 * (1e-3 + 1.2010 / 130e3)}] 1e-9]
} -result {ok ok}

test load-line-order {loads given high first fail} -body {
    measure::load_line 20e-3 1.1982 1e-3 1.2010 130e3
} -returnCodes error -result {load_line: the second load must be the higher}

test load-line-garbled {a failed figure fails} -body {
    measure::load_line 1e-3 failed 20e-3 1.1982 130e3
} -returnCodes error -result {load_line: not a number: failed}

test wake-error-orders {the error is the same share with the model early or late} -body {
    list [near [measure::wake_error 40.0 36.0] 11.111 0.001] \
        [near [measure::wake_error 32.0 36.0] 11.111 0.001] \
        [near [measure::wake_error 36.0 40.0] 10.0 0.001]
} -result {ok ok ok}

test wake-error-failed {a wake-up that was not measured fails} -body {
    measure::wake_error failed 36.0
} -returnCodes error -result {wake_error: no wake-up time: failed}

test enable-load {the load resistor's current is added back to the held levels} -body {
    set figures [measure::enable_step $enable_times $enable_en $enable_vout $enable_icharge \
        [pwl {0 0 3e-6 0 3.001e-6 30e-3 1 30e-3} $enable_times] $enable_idiv 1.2 1.2e3 $enable_windows]
    list [near [dict get $figures g_inrush_ms] [expr {1.0 - 1.0 / 1.2}] 0.001] \
        [near [dict get $figures i_inrush_ma] [expr {29.6 + 0.6 / 1.2 - 0.6 / 1.2}] 0.001] \
        [near [dict get $figures i_limit_ma] [expr {45.0046 + 0.5}] 0.0002]
} -result {ok ok ok}

# VOUT let go at 1.1 V at 1 us with 36 mA at the limit and 2 mA drawn; it passes
# 1.2 V at t_x, from where the pass current falls with tau.
proc handover_run {tau} {
    set times [timeline 1e-9 8e-6]
    set v 1.1
    set t_x ""
    set vout {}
    set iin {}
    foreach t $times {
        if {$t < 1e-6} {
            set i 0.0
            set v 1.1
        } elseif {$t_x eq ""} {
            set i 36e-3
        } else {
            set i [expr {36e-3 * exp(-($t - $t_x) / $tau)}]
        }
        if {$t >= 1e-6} {
            set v [expr {$v + 1e-9 * ($i - 2e-3) / 1e-6}]
            if {$t_x eq "" && $v >= 1.2} {
                set t_x $t
            }
        }
        lappend vout $v
        lappend iin [expr {$t < 1e-6 ? 36e-3 : $i}]
    }
    list $times $vout $iin
}

test handover-tau {the decay time of the pass current from the overshoot} -body {
    lassign [handover_run 0.5e-6] times vout iin
    set figures [measure::handover $times $vout $iin 1e-6 8e-6 1.2 1e-6]
    set expected [expr {0.5e-6 * (36e-3 - 2e-3 - 2e-3 * log(18.0)) / 1e-6 * 1e3}]
    list [near [dict get $figures tau_handover_us] 0.5 0.01] \
        [near [dict get $figures overshoot_mv] $expected 0.1] \
        [near [dict get $figures i_handover_ma] 36 0.01]
} -result {ok ok ok}

test handover-no-peak {VOUT still rising at the end of the window fails} -body {
    lassign [handover_run 0.5e-6] times vout iin
    measure::handover $times $vout $iin 1e-6 4.5e-6 1.2 1e-6
} -returnCodes error -match glob -result {VOUT has no peak*}

test handover-window {a window past the run fails} -body {
    lassign [handover_run 0.5e-6] times vout iin
    measure::handover $times $vout $iin 1e-6 9e-6 1.2 1e-6
} -returnCodes error -match glob -result {handover window*}

test handover-short-input {waveforms of unequal length fail} -body {
    lassign [handover_run 0.5e-6] times vout iin
    measure::handover $times $vout [lrange $iin 1 end] 1e-6 8e-6 1.2 1e-6
} -returnCodes error -match glob -result {waveforms of unequal length*}

# numbers from the command line

test number-suffix {SPICE scale suffixes} -body {
    lmap text {20u 1.5meg 2.5 1e-6 3N} {measure::number $text}
} -result {2e-5 1500000.0 2.5 1e-6 3e-9}

test number-bad {text that is no number fails} -body {
    measure::number 20us
} -returnCodes error -result {not a number: 20us}

cleanupTests
