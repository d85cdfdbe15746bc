#!/usr/bin/env tclsh
# usage: tclsh scripts/capless_runs.tcl wake-20ma|wrong-strap
#
# Capless runs outside CI, at tt, with signoff sim. wake-20ma is the capless
# wake-up at 20 mA, run for 160 us so that READY falls inside it with either
# count of the sequencer, and writes build/capless/wake_20ma.txt. wrong-strap runs
# the loop at the nine loads and one wake-up with CAPLESS high on 1 uF and
# with CAPLESS low on 100 pF, and writes build/capless/wrong_strap.txt.
#
# A case that does not regulate, rings or stops on a timestep is recorded as
# it is. A run that signoff timed out is written in the table as such, and
# like an ngspice run that ends for any other reason it fails the target.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure_capless.tcl]

set folder [file join $root build capless]
set loads {0 10u 100u 1m 2m 5m 10m 14m 20m}
set wake_parameters {ten=2.25u clock=1}
set vlogic 1.2

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# lines NAME = VALUE of a log, as a dictionary; a value is a number, or
# failed or none where a measure found nothing
proc log_figures {path} {
    set figures [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] && $value ni {failed none}} {
                error "$name has no number in [file tail $path]: $value"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# The one run folder of a bench, or an error.
proc run_folder {out bench} {
    set runs [glob -nocomplain -types d -directory [file join $out spec $bench] *]
    if {[llength $runs] != 1} {
        error "[llength $runs] run folders for $bench in $out"
    }
    lindex $runs 0
}

# What stopped a failed run, from its ngspice and post logs: the deck's or
# post script's own error, a timestep failure, or nothing known, which is a
# crash.
proc failure {logs} {
    foreach path $logs {
        if {![file isfile $path]} continue
        foreach line [split [read_file $path] \n] {
            if {[regexp -nocase {timestep too small} $line]} {
                return [list stopped [string trim $line]]
            }
        }
    }
    foreach path $logs {
        if {![file isfile $path]} continue
        foreach line [split [read_file $path] \n] {
            if {[regexp {^\s*Error: (.*operating point out of regulation.*)$} $line -> text]} {
                return [list unregulated $text]
            }
        }
    }
    foreach path $logs {
        if {![file isfile $path]} continue
        foreach line [split [read_file $path] \n] {
            if {[regexp {^Error: (?!run_cases)(.*)$} $line -> text]} {
                return [list error $text]
            }
        }
    }
    return [list crash "no known cause in [join [lmap path $logs {file tail $path}] {, }]"]
}

# signoff's line for a bench that ngspice did not finish in its time, or
# nothing; the bench name must start the line, so other benches' lines and
# other corners' runs of a longer name are left alone
proc timed_out {log bench} {
    foreach line [split [read_file $log] \n] {
        if {[regexp {^(\S+) [^:]*: (ngspice had not finished after \d+ minutes)} $line -> name text]
                && $name eq $bench} {
            return $text
        }
    }
    return ""
}

proc signoff_sim {config out arguments} {
    file delete -force $out
    set log $out.log
    catch {exec signoff sim $config {*}$arguments --corner tt -j 1 --samples 0 --out $out > $log 2>@1}
    if {![file isdirectory [file join $out spec]]} {
        error "signoff sim left no runs, see $log"
    }
}

# highest less lowest value over the last span of the run, the start
# interpolated
proc swing_at_end {times values span} {
    measure::check_lengths $times $values
    set t_from [expr {[lindex $times end] - $span}]
    if {$t_from < [lindex $times 0]} {
        error "swing_at_end: the run is shorter than $span s"
    }
    set low [measure::value_at $times $values $t_from]
    set high $low
    foreach t $times v $values {
        if {$t > $t_from} {
            set low [expr {min($low, $v)}]
            set high [expr {max($high, $v)}]
        }
    }
    return [expr {$high - $low}]
}

# The wake bench's figures, with the highest VOUT after EN and the swing of
# VOUT over the last 10 us from its own waveform in either mode, so that an
# output that rings shows as such.
proc wake_result {run} {
    set post [file join $run post.log]
    set figures [expr {[file isfile $post] ? [log_figures $post] : {}}]
    if {![dict exists $figures t_wake_us]} {
        return [dict create status [failure [list [file join $run run.log] $post]]]
    }
    set table [measure::read_table [file join $run wake.dat] {time v(en) v(vout)}]
    set times [dict get $table time]
    set t_en [measure::rising_crossing $times [dict get $table v(en)] [expr {$::vlogic / 2.0}]]
    if {$t_en eq ""} {
        error "no EN edge in [file join $run wake.dat]"
    }
    dict set figures vout_peak_v [format %.4f [capless::peak_after $times [dict get $table v(vout)] $t_en]]
    dict set figures vout_swing_mv [format %.1f [expr {1e3 * [swing_at_end $times [dict get $table v(vout)] 10e-6]}]]
    dict set figures status {ok {}}
    if {[regexp {(?n)^Error} [read_file $post]]} {
        dict set figures status [failure [list $post]]
    }
    return $figures
}

proc wake_line {figures} {
    set line {}
    foreach name {t_wake_us ready_margin_us iin_peak_ma vout_peak_v vout_swing_mv} {
        if {[dict exists $figures $name]} {
            lappend line [dict get $figures $name]
        } else {
            lappend line -
        }
    }
    lassign [dict get $figures status] kind text
    if {$kind ne "ok"} {
        lappend line "$kind: $text"
    }
    join $line " | "
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set status [catch {
        file mkdir $folder
        switch -- [lindex $argv 0] {
            wake-20ma {
                set out [file join $folder wake_20ma]
                signoff_sim signoff/hazwake_ldo.toml $out [list wake --at capless=1 --at cout=100p \
                    --at rload=60 --at tstop=160u {*}[concat {*}[lmap p $wake_parameters {list --at $p}]]]
                set figures [wake_result [run_folder $out wake]]
                set text "Capless wake-up at 20 mA, tt, CAPLESS high, 100 pF through 1 Ohm (event view)\n\n"
                append text "| EN to VOUT within 1% (us) | READY less VOUT within 1% (us) | peak VIN current (mA) | highest VOUT (V) | VOUT swing, last 10 us (mV) |\n"
                append text "|---|---|---|---|---|\n| [wake_line $figures] |\n"
                set margin failed
                if {[dict exists $figures ready_margin_us]} {
                    set margin [dict get $figures ready_margin_us]
                }
                set met [expr {[string is double -strict $margin] && $margin >= 0}]
                append text "\nREADY after VOUT within 1% (at least 0 us): [expr {$met ? {met} : {unmet}}]\n"
                write_file [file join $folder wake_20ma.txt] $text
                puts -nonewline $text
                if {!$met} {
                    error "READY margin at 20 mA is $margin"
                }
            }
            wrong-strap {
                set config [file join $folder wrong_strap.toml]
                set library [read_file [file join $root signoff hazwake_ldo.toml]]
                if {![regexp {cells\s*=\s*(\[[^\]]*\])} $library -> cells]} {
                    error "no cells list in signoff/hazwake_ldo.toml"
                }
                set text "include = \"signoff/hazwake_ldo.toml\"\nname = \"hazwake_ldo_wrong_strap\"\n"
                foreach load $loads {
                    append text "\n\[\[bench\]\]\nname = \"loop_$load\"\n"
                    append text "command = \"tclsh scripts/run_cases.tcl benches/loop.sp iload=$load,adaptive=0\
                        iload=$load,adaptive=1 && tclsh scripts/post_loop.tcl 1\"\n"
                    append text "cell = $cells\n"
                }
                write_file $config $text

                set table "Wrong strap at tt, outside the operating conditions (schematic, event view)\n"
                set crashes {}
                # The strap-low wake-up rings at about 10 MHz and crawls, so it runs
                # 40 us, which it takes about 8 minutes for; at 160 us it timed out.
                foreach {name capless cout tstop label} {
                    strap_high_1u 1 1u 160u "CAPLESS high with 1 uF, 10 mOhm, 1 nH"
                    strap_low_100p 0 100p 40u "CAPLESS low with 100 pF through 1 Ohm"
                } {
                    set out [file join $folder $name]
                    signoff_sim $config $out [list {*}[lmap load $loads {string cat loop_ $load}] wake \
                        --at capless=$capless --at cout=$cout --at rload=1.2k --at tstop=$tstop \
                        {*}[concat {*}[lmap p $wake_parameters {list --at $p}]]]

                    append table "\n## $label, outside the operating conditions\n\n"
                    append table "| Load | Phase margin (deg) | Crossover (kHz) | Result |\n|---|---|---|---|\n"
                    foreach load $loads {
                        set run [run_folder $out loop_$load]
                        set figures [log_figures [file join $run command.log]]
                        if {[dict exists $figures pm_deg]} {
                            append table "| $load | [dict get $figures pm_deg] | [dict get $figures ugf_khz] | |\n"
                            continue
                        }
                        lassign [failure [glob -nocomplain -directory $run loop_case*.log]] kind text
                        if {$kind eq "crash" && [set late [timed_out $out.log loop_$load]] ne ""} {
                            lassign [list "timed out" $late] kind text
                        }
                        if {$kind in {crash "timed out"}} {
                            lappend crashes "$name loop at $load: $text"
                        }
                        append table "| $load | - | - | $kind: $text |\n"
                    }
                    set figures [wake_result [run_folder $out wake]]
                    if {[lindex [dict get $figures status] 0] eq "crash" && [set late [timed_out $out.log wake]] ne ""} {
                        dict set figures status [list "timed out" $late]
                    }
                    if {[lindex [dict get $figures status] 0] in {crash "timed out"}} {
                        lappend crashes "$name wake: [lindex [dict get $figures status] 1]"
                    }
                    append table "\nWake-up at 1 mA, $tstop run: EN to VOUT within 1% (us) | READY less VOUT\
                        within 1% (us) | peak VIN current (mA) | highest VOUT (V) | VOUT swing, last 10 us (mV)\n\n[wake_line $figures]\n"
                }
                write_file [file join $folder wrong_strap.txt] $table
                puts -nonewline $table
                if {[llength $crashes]} {
                    error "ngspice ended without a figure or a known cause: [join $crashes {; }]"
                }
            }
            default {
                error "usage: capless_runs.tcl wake-20ma|wrong-strap"
            }
        }
    } message]
    if {$status} {
        puts stderr "capless_runs: $message"
        exit 1
    }
}
