# READY sequencer through the stock OpenROAD flow

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set design amalock_ready

proc fail {message} {
    puts stderr "sequencer_flow: $message"
    exit 1
}

proc progress {text} {
    puts "sequencer_flow: $text"
    flush stdout
}

# Read options
set run_flow 1
foreach {flag value} $argv {
    switch -- $flag {
        --read {
            set work [file normalize $value]
            set run_flow 0
        }
        default { fail "unknown option $flag (--read FOLDER reads a finished run)" }
    }
}
if {![info exists work]} {
    if {[info exists env(SIGNOFF_DIR)]} {
        set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
    } else {
        set work [file join $root build flow]
    }
}

proc run_flow {root work} {
    global env
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || ![file isdirectory $env($name)]} {
            fail "$name is not set to a folder"
        }
    }

    # Start from an empty work folder so that no old report is read
    file delete -force $work
    file mkdir $work
    cd $work

    # Run the flow, echoing its stages. Yosys's abc hangs under a long TMPDIR.
    set env(TMPDIR) /tmp
    set log [file join $work flow.log]
    progress "running the flow in $work"
    set channel [open [list | make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work 2>@1] r]
    set output [open $log w]
    while {[gets $channel line] >= 0} {
        puts $output $line
        if {[regexp {^Running \S+, stage (\S+)} $line -> stage]} {
            progress "stage $stage"
        }
    }
    close $output
    if {[catch {close $channel}]} {
        fail "the flow failed, see $log"
    }
}

if {$run_flow} {
    run_flow $root $work
} else {
    progress "reading the run in $work"
}

# Read the flow's metrics
proc metrics {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} values]} {
        fail "$path is not JSON: $values"
    }
    return $values
}

proc metric {values path key} {
    if {![dict exists $values $key]} {
        fail "$path has no $key"
    }
    set value [dict get $values $key]
    if {![string is double -strict $value] || abs($value) > 1e6} {
        fail "$key in $path is '$value', not a number"
    }
    return $value
}

set logs [file join $work logs sky130hd $design base]
set reports [file join $work reports sky130hd $design base]

# Take the worst slack of both corners after the final stage, derated by the SDC
set path [file join $logs 6_report.json]
set finish [metrics $path]
set setup [metric $finish $path finish__timing__setup__ws]
set hold [metric $finish $path finish__timing__hold__ws]

# Check that the final report times both corners
set path [file join $reports 6_finish.rpt]
if {![file readable $path]} {
    fail "cannot read $path"
}
set channel [open $path r]
set report [read $channel]
close $channel
foreach corner {slow fast} {
    if {![regexp "Corner: $corner\n" $report]} {
        fail "$path does not report the $corner corner"
    }
}

# Count the detailed router's violations
set path [file join $logs 5_2_route.json]
set violations [metric [metrics $path] $path detailedroute__route__drc_errors]
if {![string is entier -strict $violations] || $violations < 0} {
    fail "detailedroute__route__drc_errors in $path is '$violations', not a count"
}
set path [file join $reports 5_route_drc.rpt]
if {![file exists $path]} {
    fail "cannot read $path"
}
set channel [open $path r]
set listed [regexp -all {violation type:} [read $channel]]
close $channel
if {$listed != $violations} {
    fail "$path lists $listed violations, the router's metrics $violations"
}

puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "route_violations = $violations"
