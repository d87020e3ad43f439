# Test runner

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    puts "== [file tail $path]"
    flush stdout

    # Run each file in its own interpreter and pick up its tcltest summary
    set summary {}
    set channel [open [list | [info nameofexecutable] $path -verbose bpe {*}$argv 2>@1] r]
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> good skipped bad]} {
            set summary [list $good $skipped $bad]
        }
    }

    # Count a file that crashed as a failure, and a skipped test too unless a filter was given
    set crashed [catch {close $channel} message]
    if {$summary eq ""} {
        puts "[file tail $path] gave no summary: $message"
        incr failed
        continue
    }
    lassign $summary good skipped bad
    if {$skipped > 0} {
        puts "[file tail $path] skipped $skipped tests"
    }
    incr passed $good
    incr failed $bad
    if {[llength $argv] == 0} {
        incr failed $skipped
    }
    if {$crashed && $bad == 0} {
        puts "[file tail $path] exited with an error: $message"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
