# Tests of the sequencer's bench and flow scripts

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure -verbose bpe {*}$argv

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] amalock_sequencer_[pid]]
file mkdir $scratch

proc progress {text} {
    puts "  $text"
    flush stdout
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run a script and collect its exit code, output and figures
proc run_script {name arguments} {
    global scripts scratch env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set out [file join $scratch stdout.txt]
    set err [file join $scratch stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $scripts $name] {*}$arguments > $out 2> $err} message details]} {
        set code [lindex [dict get $details -errorcode] 2]
        if {[lindex [dict get $details -errorcode] 0] ne "CHILDSTATUS"} {
            set code "error: $message"
        }
    }
    array set env $saved
    set result [dict create code $code stderr [string trim [read_text $err]] figures {}]
    foreach line [split [read_text $out] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} {
            dict lappend result figures $key $value
        }
    }
    return $result
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Describe a failed run, or "failed cleanly" when it exits 1 with one message and no figure
proc failure {result prefix pattern} {
    set problems {}
    if {[dict get $result code] ne "1"} {
        lappend problems "exit [dict get $result code]"
    }
    set message [dict get $result stderr]
    if {[llength [split $message \n]] != 1 || ![string match "$prefix: *" $message]} {
        lappend problems "stderr '$message'"
    } elseif {![string match -nocase $pattern $message]} {
        lappend problems "message '$message' does not match '$pattern'"
    }
    if {[llength [dict get $result figures]] > 0} {
        lappend problems "printed [dict get $result figures]"
    }
    if {[llength $problems] == 0} {
        return "failed cleanly"
    }
    return [join $problems {; }]
}

# Flow run folders

set finish_report {
==========================================================================
finish report_checks -path_delay min
--------------------------------------------------------------------------
Path Type: min
Corner: fast

==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Corner: fast
}

# Write the three reports that the flow script reads, as the stock flow names them
proc flow_run {name args} {
    global scratch finish_report
    set options [dict merge [list setup 6.16103 hold 0.207317 errors 0 listed 0 report $finish_report] $args]
    dict with options {}
    progress "writing $name"
    set work [file join $scratch $name]
    set logs [file join $work logs sky130hd amalock_ready base]
    set reports [file join $work reports sky130hd amalock_ready base]
    if {$setup ne ""} {
        write_text [file join $logs 6_report.json] [format {{
    "finish__timing__setup__tns": 0,
    "finish__timing__setup__ws": %s,
    "finish__timing__hold__ws": %s,
    "finish__timing__fmax": 260487000.0
}} $setup $hold]
    }
    write_text [file join $logs 5_2_route.json] [format {{
    "detailedroute__route__drc_errors__iter:0": 7,
    "detailedroute__route__drc_errors": %s
}} $errors]
    write_text [file join $reports 5_route_drc.rpt] [string repeat "violation type: Short\n  srcs: net:a net:b\n" $listed]
    if {$report ne ""} {
        write_text [file join $reports 6_finish.rpt] $report
    }
    return $work
}

proc flow_figures {work} {
    return [dict get [run_script sequencer_flow.tcl [list --read $work]] figures]
}

test flow-1.1 {slacks and violations are printed as the flow gives them} -body {
    flow_figures [flow_run clean]
} -result {setup_slack_ns 6.16103 hold_slack_ns 0.207317 route_violations 0}

test flow-1.2 {negative slacks keep their sign} -body {
    flow_figures [flow_run negative setup -0.35 hold -0.012]
} -result {setup_slack_ns -0.35 hold_slack_ns -0.012 route_violations 0}

test flow-1.3 {three listed violations count three, not the first iteration's seven} -body {
    flow_figures [flow_run shorts errors 3 listed 3]
} -result {setup_slack_ns 6.16103 hold_slack_ns 0.207317 route_violations 3}

test flow-2.1 {a run without the final metrics fails} -body {
    failure [run_script sequencer_flow.tcl [list --read [flow_run no_finish setup ""]]] sequencer_flow "*6_report.json*"
} -result {failed cleanly}

test flow-2.2 {a slack that is not a number fails} -body {
    failure [run_script sequencer_flow.tcl [list --read [flow_run unparsed hold {"N/A"}]]] sequencer_flow "*hold__ws*not a number*"
} -result {failed cleanly}

test flow-2.3 {an unconstrained slack of 1e30 fails} -body {
    failure [run_script sequencer_flow.tcl [list --read [flow_run unconstrained setup 1e30]]] sequencer_flow "*setup__ws*not a number*"
} -result {failed cleanly}

test flow-2.4 {garbled metrics fail} -body {
    set work [flow_run garbled]
    write_text [file join $work logs sky130hd amalock_ready base 5_2_route.json] "\[\"detailedroute__route__drc_errors\", 0"
    failure [run_script sequencer_flow.tcl [list --read $work]] sequencer_flow "*not JSON*"
} -result {failed cleanly}

test flow-2.5 {a final report with one corner only fails} -body {
    set report "Corner: slow\n"
    failure [run_script sequencer_flow.tcl [list --read [flow_run one_corner report $report]]] sequencer_flow "*fast corner*"
} -result {failed cleanly}

test flow-2.6 {violations listed but not counted fail} -body {
    failure [run_script sequencer_flow.tcl [list --read [flow_run unlisted errors 0 listed 2]]] sequencer_flow "*lists 2 violations*"
} -result {failed cleanly}

test flow-2.7 {a missing final report fails} -body {
    failure [run_script sequencer_flow.tcl [list --read [flow_run no_report report ""]]] sequencer_flow "*6_finish.rpt*"
} -result {failed cleanly}

# Sequencer bench

test sequencer-1.1 {a missing model fails before anything is compiled} -body {
    failure [run_script sequencer_bench.tcl [list --model [file join $scratch none.sv] --dir $scratch]] \
        sequencer_bench "*cannot read*none.sv*"
} -result {failed cleanly}

test sequencer-1.2 {an unknown option fails} -body {
    failure [run_script sequencer_bench.tcl {--corner tt}] sequencer_bench "*unknown option --corner*"
} -result {failed cleanly}

file delete -force $scratch
cleanupTests
