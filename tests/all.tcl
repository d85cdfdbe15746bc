set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Each file runs in its own tclsh. A file that dies, skips a test or runs
# none counts as a failure, because a check that cannot run must not pass.
foreach file [lsort [glob -nocomplain -directory $directory *.test]] {
    set name [file tail $file]
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    set output [read $channel]
    set crashed [catch {close $channel}]
    puts -nonewline $output

    if {![regexp -line {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
            $output -> total file_passed skipped file_failed]} {
        puts "$name: no result"
        incr failed
        continue
    }
    incr passed $file_passed
    incr failed [expr {$file_failed + $skipped}]
    if {$total == 0 || $crashed} {
        puts "$name: ran no test or exited with an error"
        incr failed
    }
}

if {$passed + $failed == 0} {
    puts "no test files in $directory"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
