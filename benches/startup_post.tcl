# Start-up figures from the wake and latch cases

set folder $env(SIGNOFF_DIR)
set measure [file join [file dirname [info script]] .. scripts amalock_measure.tcl]

proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Read the release delay the deck measured
set channel [open [file join $folder release.txt]]
set delay [string trim [read $channel]]
close $channel
if {![string is double -strict $delay] || $delay <= 0} {
    puts stderr "startup: release delay '$delay' is not a positive number"
    exit 1
}
puts "startup: EN to ring release [format %.3f [expr {$delay * 1e9}]] ns"

# Driver bias after EN, whether or not the ring runs
set wake [file join $folder startup.txt]
puts "settle_ns = [dict get [figures [exec tclsh $measure settle --file $wake]] settle_ns]"

# Ring start from power-down, then from each latch state timed from release plus delay
set starts {}
set stuck {}
foreach {case arguments} [list wake {} latch_low [list --release 0 --add $delay] \
                              latch_high [list --release 0 --add $delay]] {
    set path [expr {$case eq "wake" ? $wake : [file join $folder $case.txt]}]
    if {[catch {exec tclsh $measure startup --file $path {*}$arguments} output]} {
        puts stderr "startup: $case: [lindex [split $output \n] end]"
        lappend stuck $case
        continue
    }
    set found [figures $output]
    puts "startup: $case starts after [dict get $found ring_start_ns] ns"
    if {$case eq "wake"} {
        puts "free_ghz = [dict get $found free_ghz]"
    }
    lappend starts [dict get $found ring_start_ns]
}

# Report the slowest start, and none unless every case started
if {[llength $stuck]} {
    puts stderr "startup: no ring_start_ns, the ring did not start in: [join $stuck {, }]"
} else {
    puts "ring_start_ns = [tcl::mathfunc::max {*}$starts]"
}
