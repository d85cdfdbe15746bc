package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts measure_disable.tcl]

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary hazwake-disable-[pid]]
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

# A folder with the two cases in the given order.
proc cases_in {name first second} {
    set path [file join $::scratch $name]
    file mkdir $path
    file copy -force $first [file join $path disable_1.dat]
    file copy -force $second [file join $path disable_2.dat]
    return $path
}

set capless [file join $cases disable_good disable_1.dat]
set uf [file join $cases disable_good disable_2.dat]

# disable::falling_crossing

test falling-crossing {falling edge interpolated, a rising one passed over} -body {
    set times {0 1 2 3 4}
    set values {0 1.2 1.2 0 0}
    list [disable::falling_crossing $times $values 0.6] \
        [disable::falling_crossing $times {1.2 0 1.2 1.2 0} 0.6 1.0] \
        [disable::falling_crossing $times {0 0 1.2 1.2 1.2} 0.6]
} -result {2.5 3.5 {}}

# post_disable.tcl

test post-disable {known answer: peak, current and last fall through 10 mV after EN} -body {
    lassign [post post_disable.tcl [file join $cases disable_good] {}] code output
    list $code [figures $output {off_peak_v 1.25 off_iin_ma 20 discharge_us 0.0715 discharge_1uf_us 465.66567}]
} -result {0 ok}

test post-disable-order {the capless figures come from the first case} -body {
    lassign [post post_disable.tcl [cases_in swapped $uf $capless] {}] code output
    list $code [figures $output {off_peak_v 1.2 off_iin_ma 1.5 discharge_us 465.66567 discharge_1uf_us 0.0715}]
} -result {0 ok}

test post-disable-vlogic {EN timed at SIGNOFF_VLOGIC / 2} -body {
    lassign [post post_disable.tcl [file join $cases disable_good] {} {SIGNOFF_VLOGIC 0.96}] code output
    list $code [figures $output {off_peak_v 1.25 off_iin_ma 20 discharge_us 0.0713 discharge_1uf_us 465.66547}]
} -result {0 ok}

test post-disable-slow {a case still above 10 mV at the end has no discharge time} -body {
    lassign [post post_disable.tcl [file join $cases disable_slow] {}] code output
    list $code [figures $output {off_peak_v 1.25 off_iin_ma 20 discharge_us 0.0556667 discharge_1uf_us failed}]
} -result {0 ok}

test post-disable-no-edge {EN that never falls fails} -body {
    post post_disable.tcl [file join $cases disable_no_edge] {}
} -result {1 {Error: EN does not fall}}

test post-disable-missing {a missing case fails} -body {
    set path [file join $scratch missing]
    file mkdir $path
    file copy -force $capless [file join $path disable_1.dat]
    post post_disable.tcl $path {}
} -match glob -result {1 {Error: no file *disable_2.dat}}

test post-disable-garbled {a garbled line fails} -body {
    post post_disable.tcl [file join $cases disable_garbled] {}
} -match glob -result {1 {Error: *disable_1.dat line 7 is not numeric*}}

test post-disable-usage {arguments are refused} -body {
    post post_disable.tcl [file join $cases disable_good] 1u
} -result {1 {Error: usage: post_disable.tcl}}

test post-disable-environment {SIGNOFF_VLOGIC must be set} -body {
    post post_disable.tcl [file join $cases disable_good] {} {SIGNOFF_VLOGIC {}}
} -result {1 {Error: SIGNOFF_VLOGIC is not set}}

file delete -force $scratch
cleanupTests
