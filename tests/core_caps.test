# Tests of the core capacitance match

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure -verbose bpe {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts core_caps.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] amalock_core_caps_[pid]]
file mkdir $scratch
source $script

# Write a flat netlist with one ground capacitor per listed net
proc netlist {name nodes injs {extra {}}} {
    global scratch
    set path [file join $scratch $name.spice]
    set channel [open $path w]
    puts $channel "* test core\n.subckt amalock_core VDD VSS R0 R1 R2 R3 R4 R5 R6 R7"
    set index 0
    foreach net {R0 R1 R2 R3 R4 R5 R6 R7} value $nodes {
        if {$value eq ""} {
            continue
        }
        puts $channel "C[incr index] $net VSS ${value}f"
    }
    foreach net {INJ0 INJ2 INJ4 INJ6} value $injs {
        puts $channel "C[incr index] VSS $net $value"
    }
    puts -nonewline $channel $extra
    puts $channel ".ends"
    close $channel
    return $path
}

proc run {path} {
    global script
    set status [catch {exec [info nameofexecutable] $script $path 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    regexp "$name = (\\S+)" $output -> value
    return [format %.3f $value]
}

puts "  equal nets give zero spread"
test equal-nets {} -body {
    lassign [run [netlist equal {20 20 20 20 20 20 20 20} {5f 5f 5f 5f}]] status output
    list $status [figure $output node_cap_spread_pct] [figure $output inj_cap_spread_pct]
} -result {0 0.000 0.000}

puts "  one high node: mean 20.25 fF, R3 at 22 fF"
test high-node {} -body {
    lassign [run [netlist high {20 20 20 22 20 20 20 20} {5f 5f 5f 5f}]] status output
    list $status [figure $output node_cap_spread_pct]
} -result {0 8.642}

puts "  a low node and a high node in both orders"
test low-then-high {} -body {
    lassign [run [netlist lowhigh {19 20 20 20 20 20 20 21} {5f 5f 5f 5f}]] status output
    figure $output node_cap_spread_pct
} -result 5.000
test high-then-low {} -body {
    lassign [run [netlist highlow {21 20 20 20 20 20 20 19} {5f 5f 5f 5f}]] status output
    figure $output node_cap_spread_pct
} -result 5.000

puts "  INJ values in both orders and in mixed units"
test inj-order {} -body {
    set first [figure [lindex [run [netlist injup {20 20 20 20 20 20 20 20} {4f 4f 4f 6f}]] 1] inj_cap_spread_pct]
    set second [figure [lindex [run [netlist injdown {20 20 20 20 20 20 20 20} {6f 4f 4f 4f}]] 1] inj_cap_spread_pct]
    list $first $second
} -result {33.333 33.333}
test inj-units {} -body {
    lassign [run [netlist units {20 20 20 20 20 20 20 20} {5e-15 0.005p 5f 5.0e-3pF}]] status output
    list $status [figure $output inj_cap_spread_pct]
} -result {0 0.000}

puts "  a coupling capacitor counts on both nets: R0 and R4 at 21 fF, mean 20.25 fF"
test coupling {} -body {
    set extra "C90 R0\n+ R4 1f\n"
    lassign [run [netlist coupled {20 20 20 20 20 20 20 20} {5f 5f 5f 5f} $extra]] status output
    list $status [figure $output node_cap_spread_pct]
} -result {0 3.704}

puts "  missing and garbled input fail"
test missing-file {} -body {
    lindex [run [file join $scratch none.spice]] 0
} -result 1
test missing-net {} -body {
    lassign [run [netlist nor7 {20 20 20 20 20 20 20} {5f 5f 5f 5f}]] status output
    list $status [string match "*R7 has no capacitance*" $output]
} -result {1 1}
test garbled-value {} -body {
    lassign [run [netlist garbled {20 20 20 20 20 20 20 2x0} {5f 5f 5f 5f}]] status output
    list $status [string match "*bad capacitor value*" $output]
} -result {1 1}
test no-capacitors {} -body {
    set path [file join $scratch empty.spice]
    set channel [open $path w]
    puts $channel "* empty\n.subckt amalock_core VDD VSS\n.ends"
    close $channel
    lindex [run $path] 0
} -result 1

file delete -force $scratch
cleanupTests
