package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts measure_line.tcl]

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary hazwake-line-[pid]]
file delete -force $scratch
file mkdir $scratch

# Runs a post script as signoff does and returns its exit code and output.
# An empty value in environment unsets that variable.
proc post {script folder arguments {environment {}}} {
    global root env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VLOGIC) 1.2
    dict for {name value} $environment {
        if {$value eq ""} {
            unset env($name)
        } else {
            set env($name) $value
        }
    }
    set here [pwd]
    cd $root
    set channel [open |[list [info nameofexecutable] scripts/$script {*}$arguments 2>@1] r]
    set output [string trimright [read $channel] \n]
    set code [catch {close $channel} message options]
    cd $here
    array unset env SIGNOFF_*
    array set env $saved
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    list $code $output
}

# Figures printed as NAME = VALUE, in order, numbers within a relative tolerance.
proc figures {output expected {tolerance 1e-4}} {
    set lines [split [string trim $output] \n]
    if {[llength $lines] != [llength $expected] / 2} {
        return "printed: $output"
    }
    foreach line $lines {name value} $expected {
        if {![regexp {^(\w+) = (\S+)$} $line -> printed_name printed_value] || $printed_name ne $name} {
            return "line: $line"
        }
        if {$value eq "failed" || $printed_value eq "failed"} {
            if {$value ne $printed_value} {
                return "line: $line, expected $value"
            }
        } elseif {abs($printed_value - $value) > $tolerance * max(abs($value), 1e-3)} {
            return "line: $line, expected $value"
        }
    }
    return ok
}

# A folder with the cases in the given order.
proc cases_in {name args} {
    set path [file join $::scratch $name]
    file mkdir $path
    set k 0
    foreach source $args {
        file copy -force $source [file join $path line_[incr k].dat]
    }
    return $path
}

set good [file join $cases line_good]
lassign [lmap k {1 2 3} {file join $good line_$k.dat}] rise_50 fall_80 small

# line::deviation

test deviation {rise and fall against the level before the step} -body {
    set times {0 0.5e-6 1e-6 2e-6 3e-6 4e-6}
    set vout {1.3 1.2 1.2 1.26 1.17 1.2}
    set figures [line::deviation $times $vout 1e-6]
    lmap name {level above_mv below_mv} {format %.4f [dict get $figures $name]}
} -result {1.2000 60.0000 30.0000}

test deviation-early {a step with no level before it fails} -body {
    line::deviation {0 1e-6 2e-6} {1.2 1.2 1.3} 0.2e-6
} -returnCodes error -match glob -result {line: the step at 0.2e-6 s leaves no level before it*}

# post_line.tcl

test post-line {known answer for each case and the worst} -body {
    lassign [post post_line.tcl $good {3 1u}] code output
    list $code [figures $output {line_above_mv 50 line_below_mv 20 line_above_mv 30 line_below_mv 80
        line_above_mv 10 line_below_mv 5 line_deviation_mv 80 line_case 2}]
} -result {0 ok}

test post-line-first {the worst case first} -body {
    lassign [post post_line.tcl [cases_in first $fall_80 $rise_50 $small] {3 1u}] code output
    list $code [figures $output {line_above_mv 30 line_below_mv 80 line_above_mv 50 line_below_mv 20
        line_above_mv 10 line_below_mv 5 line_deviation_mv 80 line_case 1}]
} -result {0 ok}

test post-line-last {the worst case last, and a rise as the worst} -body {
    lassign [post post_line.tcl [cases_in last $small $rise_50] {2 1u}] code output
    list $code [figures $output {line_above_mv 10 line_below_mv 5 line_above_mv 50 line_below_mv 20
        line_deviation_mv 50 line_case 2}]
} -result {0 ok}

test post-line-missing {a missing case fails} -body {
    post post_line.tcl $good {4 1u}
} -match glob -result {1 {Error: no file *line_4.dat}}

test post-line-garbled {a garbled line fails} -body {
    post post_line.tcl [file join $cases line_garbled] {3 1u}
} -match glob -result {1 {Error: *line_2.dat line 7 has 3 fields*}}

test post-line-usage {the case count and step time are required} -body {
    post post_line.tcl $good 3
} -result {1 {Error: usage: post_line.tcl CASE_COUNT STEP_TIME}}

test post-line-step {a step time outside the run fails} -body {
    post post_line.tcl $good {3 30u}
} -match glob -result {1 {Error: line: the step at 3e-5 s*}}

file delete -force $scratch
cleanupTests
