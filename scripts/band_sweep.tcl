# Amalock ring-alone band sweep

namespace eval band {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable template [file join $root benches band_sweep.sp]
    variable build [file join $root build band]
    variable cells {amalock_bias amalock_ring amalock_bandcap amalock_outbuf}
    variable codes {0 1 2 3 4 5 6 7}
    variable corners {
        tt           {section tt res nom  cap nom  temp 27  vdd 1.8}
        ss_cold      {section ss res high cap high temp -40 vdd 1.62}
        ff_hot       {section ff res low  cap low  temp 85  vdd 1.98}
        tt_1v62      {section tt res nom  cap nom  temp 27  vdd 1.62}
        tt_1v98      {section tt res nom  cap nom  temp 27  vdd 1.98}
        tt_m40c      {section tt res nom  cap nom  temp -40 vdd 1.8}
        tt_85c       {section tt res nom  cap nom  temp 85  vdd 1.8}
        tt_1v62_m40c {section tt res nom  cap nom  temp -40 vdd 1.62}
        tt_1v62_85c  {section tt res nom  cap nom  temp 85  vdd 1.62}
        tt_1v98_m40c {section tt res nom  cap nom  temp -40 vdd 1.98}
        tt_1v98_85c  {section tt res nom  cap nom  temp 85  vdd 1.98}
    }
    variable target_ghz 1.0
    variable window {15e-9 30e-9}
    variable stop_time 30e-9
    variable jobs 6
    variable queue {}
    variable running 0
    variable finished 0
    variable results [dict create]
    variable done 0
}

source [file join $band::root scripts amalock_measure.tcl]

proc band::say {message} {
    puts "band: $message"
    flush stdout
}

proc band::parse_arguments {arguments} {
    variable jobs
    if {[llength $arguments] % 2} {
        error "usage: band_sweep.tcl ?-jobs N?"
    }
    foreach {option value} $arguments {
        switch -- $option {
            -jobs {
                if {![string is integer -strict $value] || $value < 1 || $value > 6} {
                    error "-jobs takes 1 to 6, not '$value'"
                }
                set jobs $value
            }
            default {
                error "unknown option '$option' (usage: band_sweep.tcl ?-jobs N?)"
            }
        }
    }
}

# Model header

proc band::library_sections {library} {
    set channel [open $library r]
    set text [read $channel]
    close $channel
    set sections {}
    foreach {line name} [regexp -all -inline -line {^\.lib\s+(\S+)\s*$} $text] {
        lappend sections $name
    }
    return $sections
}

proc band::model_header {corner code} {
    variable corners
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set library [file join $combined sky130.lib.spice]
    if {![file readable $library]} {
        error "cannot read $library"
    }
    set setting [dict get $corners $corner]
    set section [dict get $setting section]
    if {$section ni [library_sections $library]} {
        error "$library has no section '$section'"
    }

    # The kit library pairs every FET corner with nominal resistors and capacitors.
    # Read the corner's own res and cap parameters after it, and the later .param wins.
    set lines [list "* $corner, band code $code" ".lib $library $section"]
    foreach kind {res cap} {
        set path [file join $combined continuous parameters_${kind}_[dict get $setting $kind].spice]
        if {![file readable $path]} {
            error "cannot read $path"
        }
        lappend lines ".include $path"
    }
    lappend lines ".temp [dict get $setting temp]" ".option seed=1" \
        ".param vdd=[dict get $setting vdd]" ".param band_code=$code"
    return $lines
}

# Run decks

proc band::write_deck {folder corner code} {
    variable template
    variable root
    set channel [open $template r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    if {[string match {[.*]*} [lindex $lines 0]]} {
        error "$template does not start with a title line"
    }
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    set deck [join [list [lindex $lines 0] {*}[model_header $corner $code] $body] \n]

    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"

    # Run in the kit's compatibility mode, as the benches under signoff do
    puts $channel "set ngbehavior=hsa"
    close $channel
}

proc band::start_next {} {
    variable queue
    variable running
    variable jobs
    variable build
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue job]
        lassign $job corner code
        set folder [file join $build ${corner}_code$code]
        file delete -force $folder
        file mkdir $folder
        if {[catch {write_deck $folder $corner $code} message]} {
            record $corner $code {} {} "deck not written: $message" 0
            continue
        }

        # Start ngspice inside its folder, where it finds .spiceinit and writes band.txt
        set here [pwd]
        cd $folder
        set failed [catch {open {|ngspice -b deck.sp 2>@1} r} channel]
        cd $here
        if {$failed} {
            record $corner $code {} {} "ngspice did not start: $channel" 0
            continue
        }
        set log [open [file join $folder run.log] w]
        fconfigure $channel -blocking 0
        fileevent $channel readable \
            [list band::run_done $channel $log $corner $code $folder [clock milliseconds]]
        incr running
        say "start $corner code $code"
    }
    check_done
}

proc band::run_done {channel log corner code folder started} {
    variable running
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set exit_failed [catch {close $channel} message]
    incr running -1
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    if {$exit_failed} {
        record $corner $code {} {} "ngspice failed: $message" $seconds
    } elseif {[catch {measure $folder $corner} figures]} {
        record $corner $code {} {} $figures $seconds
    } else {
        lassign $figures frequency current status
        record $corner $code $frequency $current $status $seconds
    }
    start_next
}

proc band::check_done {} {
    variable running
    variable queue
    variable done
    if {$running == 0 && [llength $queue] == 0} {
        set done 1
    }
}

# Measurement

proc band::measure {folder corner} {
    variable corners
    variable window
    variable stop_time

    # Refuse a run that reports an error or stops short
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    if {[regexp -line -nocase {^.*(error|timestep too small|singular matrix).*$} $log line]} {
        error "ngspice reported: [string trim $line]"
    }
    set path [file join $folder band.txt]
    set waves [amalock::read_waves $path]
    amalock::require $waves $path {ph0 iring}
    set times [dict get $waves time]
    if {[lindex $times end] < 0.999 * $stop_time} {
        error "run stopped at [lindex $times end] s"
    }

    # Count full-swing rising edges of PH0 late in the run
    set vdd [dict get $corners $corner vdd]
    lassign $window start stop
    set ph0 [dict get $waves ph0]
    set edges [lmap edge [amalock::crossings $times $ph0 [expr {$vdd / 2.0}] rise] {
        if {$edge < $start || $edge > $stop} continue
        set edge
    }]
    lassign [amalock::window_extremes $times $ph0 $start $stop] low high
    set current_window $window
    if {[llength $edges] < 4 || $low > 0.1 * $vdd || $high < 0.9 * $vdd} {
        set frequency {}
        set status [format "no oscillation (%d rising edges, PH0 %.2f to %.2f V)" \
            [llength $edges] $low $high]
    } else {
        set frequency [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
        set current_window [list [lindex $edges 0] [lindex $edges end]]
        set status ok
    }

    # Average the ring current over whole cycles where there are any
    set current [amalock::window_mean $times [dict get $waves iring] {*}$current_window]
    return [list $frequency $current $status]
}

proc band::record {corner code frequency current status seconds} {
    variable results
    variable finished
    variable codes
    variable corners
    incr finished
    dict set results $corner $code [dict create frequency $frequency current $current status $status]
    set total [expr {[llength $codes] * [dict size $corners]}]
    if {$frequency ne ""} {
        set text [format "%.4f GHz, ring %.3f mA" [expr {1e-9 * $frequency}] [expr {1e3 * $current}]]
    } else {
        set text "no frequency, $status"
    }
    say [format "done %d/%d %s code %d: %s (%.0f s)" $finished $total $corner $code $text $seconds]
}

# Report

proc band::frequency_ghz {corner code} {
    variable results
    set frequency [dict get $results $corner $code frequency]
    if {$frequency eq ""} {
        return {}
    }
    return [expr {1e-9 * $frequency}]
}

proc band::ratio {values} {
    if {"" in $values || [llength $values] == 0} {
        return {}
    }
    return [expr {[tcl::mathfunc::max {*}$values] / [tcl::mathfunc::min {*}$values]}]
}

proc band::show {value format} {
    if {$value eq ""} {
        return "none"
    }
    return [format $format $value]
}

proc band::write_table {} {
    variable build
    variable results
    variable corners
    variable codes
    set path [file join $build table.csv]
    set channel [open $path w]
    puts $channel "corner,code,frequency_ghz,ring_current_ma,status"
    dict for {corner setting} $corners {
        foreach code $codes {
            set result [dict get $results $corner $code]
            set frequency [frequency_ghz $corner $code]
            if {$frequency ne ""} {
                set frequency [format %.5f $frequency]
            }
            set current [dict get $result current]
            if {$current ne ""} {
                set current [format %.4f [expr {1e3 * $current}]]
            }
            set status [string map {\" '} [dict get $result status]]
            puts $channel [join [list $corner $code $frequency $current "\"$status\""] ,]
        }
    }
    close $channel
    say "wrote $path"
}

proc band::report {} {
    variable results
    variable corners
    variable codes
    variable target_ghz
    set names [dict keys $corners]

    # Print frequency and ring current tables
    puts ""
    puts "Free-running frequency of PH0 (GHz) and ring supply current (mA), schematic"
    set header [format "%-5s" code]
    foreach corner $names {
        append header [format "  %17s %6s" "$corner GHz" mA]
    }
    puts $header
    foreach code $codes {
        set row [format "%-5d" $code]
        foreach corner $names {
            set current [dict get $results $corner $code current]
            append row [format "  %17s %6s" [show [frequency_ghz $corner $code] %.4f] \
                [show [expr {$current eq "" ? "" : 1e3 * $current}] %.3f]]
        }
        puts $row
    }

    # Pick the code closest to the target at each corner
    puts ""
    set chosen {}
    foreach corner $names {
        set best {}
        foreach code $codes {
            set frequency [frequency_ghz $corner $code]
            if {$frequency eq ""} continue
            set distance [expr {abs($frequency - $target_ghz)}]
            if {$best eq "" || $distance < [lindex $best 1]} {
                set best [list $code $distance $frequency]
            }
        }
        if {$best eq ""} {
            puts [format "%-13s chosen code none, no run oscillates" $corner]
            lappend chosen {}
            continue
        }
        lassign $best code distance frequency
        lappend chosen $frequency
        puts [format "%-13s chosen code %d, %.4f GHz, detuning %+.1f%%" $corner $code $frequency \
            [expr {100.0 * ($frequency / $target_ghz - 1.0)}]]
    }

    # Compare the corner spread with the band range
    set spread [ratio [lmap corner $names {frequency_ghz $corner 0}]]
    puts ""
    puts "spread at code 0        [show $spread %.3f]:1, within 1.6:1: [verdict $spread <= 1.6]"
    puts "spread at chosen codes  [show [ratio $chosen] %.3f]:1"
    foreach corner $names {
        set range [ratio [list [frequency_ghz $corner 0] [frequency_ghz $corner 7]]]
        set margin [expr {$range eq "" || $spread eq "" ? "" : $range / $spread}]
        puts [format "C(7)/C(0) %-13s %s, %s times the spread, at least 1.1: %s" $corner \
            [show $range %.3f] [show $margin %.3f] [verdict $margin >= 1.1]]
    }
}

proc band::verdict {value operator limit} {
    if {$value eq ""} {
        return unknown
    }
    return [expr {[tcl::mathop::$operator $value $limit] ? "yes" : "no"}]
}

proc band::main {arguments} {
    variable cells
    variable build
    variable root
    variable codes
    variable corners
    variable queue
    variable results
    variable done
    variable jobs
    parse_arguments $arguments

    # Check the inputs before starting any run
    foreach cell $cells {
        set path [file join $root build netlist $cell.spice]
        if {![file readable $path]} {
            error "missing $path (run make netlist)"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file mkdir $build

    set begin [clock milliseconds]
    dict for {corner setting} $corners {
        foreach code $codes {
            lappend queue [list $corner $code]
        }
    }
    say "[llength $queue] runs, at most $jobs at once, in $build"
    start_next
    if {!$done} {
        vwait ::band::done
    }

    write_table
    report
    set minutes [expr {([clock milliseconds] - $begin) / 60000.0}]
    puts ""
    say [format "wall time %.1f min" $minutes]

    # Fail if any run gave no frequency
    set missing {}
    dict for {corner by_code} $results {
        dict for {code result} $by_code {
            if {[dict get $result frequency] eq ""} {
                lappend missing "$corner code $code"
            }
        }
    }
    if {[llength $missing] > 0} {
        say "FAIL: no frequency from [join $missing {, }]"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {band::main $argv} status]} {
        puts stderr "band: $status"
        exit 1
    }
    exit $status
}
