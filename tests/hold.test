package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary hazwake-hold-[pid]]
file delete -force $scratch
file mkdir $scratch

# Runs a post script as signoff does and returns its exit code and output.
proc post {script folder arguments} {
    global root env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set env(SIGNOFF_DIR) $folder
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

# A folder with the given files as hold_1.dat, hold_2.dat and so on.
proc cases_in {name args} {
    set path [file join $::scratch $name]
    file mkdir $path
    set k 0
    foreach source $args {
        file copy -force $source [file join $path hold_[incr k].dat]
    }
    return $path
}

# Case 1 has no firing, case 2 two of the boost and one of the pull-down,
# case 3 one of the pull-down with VIN at 3.3 V.
set good [file join $cases hold_good]
lassign [lmap k {1 2 3} {file join $good hold_$k.dat}] quiet three one

test post-hold {counts of each case and the worst} -body {
    post post_hold.tcl $good 3
} -result {0 {boost_firings = 0
pull_firings = 0
boost_firings = 2
pull_firings = 1
boost_firings = 0
pull_firings = 1
window_firings = 3
firings_case = 2}}

test post-hold-order {the worst case first and last} -body {
    set first [post post_hold.tcl [cases_in first $three $one $quiet] 3]
    set last [post post_hold.tcl [cases_in last $one $quiet $three] 3]
    list [lindex $first 0] [lrange [split [lindex $first 1] \n] end-1 end] \
        [lindex $last 0] [lrange [split [lindex $last 1] \n] end-1 end]
} -result {0 {{window_firings = 3} {firings_case = 1}} 0 {{window_firings = 3} {firings_case = 3}}}

test post-hold-quiet {a hold without firings gives 0} -body {
    post post_hold.tcl [cases_in quiet $quiet] 1
} -result {0 {boost_firings = 0
pull_firings = 0
window_firings = 0
firings_case = 1}}

test post-hold-missing {a missing case fails} -body {
    post post_hold.tcl $good 4
} -match glob -result {1 {Error: no file *hold_4.dat}}

test post-hold-garbled {a garbled line fails} -body {
    post post_hold.tcl [file join $cases hold_garbled] 2
} -match glob -result {1 {Error: *hold_2.dat line 3 is not numeric*}}

test post-hold-column {a file without VIN fails} -body {
    set path [file join $scratch no_vin]
    file mkdir $path
    set channel [open [file join $path hold_1.dat] w]
    puts $channel " time v(xdut.boost_b) v(xdut.pull)\n 0 1.8 0\n 1e-6 1.8 0"
    close $channel
    post post_hold.tcl $path 1
} -match glob -result {1 {Error: *hold_1.dat has no column v(vin)*}}

test post-hold-usage {the case count is required} -body {
    list [post post_hold.tcl $good {}] [post post_hold.tcl $good 0]
} -result {{1 {Error: usage: post_hold.tcl CASE_COUNT}} {1 {Error: usage: post_hold.tcl CASE_COUNT}}}

file delete -force $scratch
cleanupTests
