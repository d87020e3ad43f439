# Amalock crossed-corner runs

namespace eval crossed {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build crossed]
    variable cells {amalock_bias amalock_inbuf amalock_ppf amalock_injdrv amalock_ring amalock_bandcap amalock_outbuf}

    # tt repeats the CI corner so that the runner can be compared with signoff
    variable conditions {
        tt            {process tt rc nom  vdd 1.8  temp 27}
        ss_1v98_m40c  {process ss rc high vdd 1.98 temp -40}
        ss_1v62_85c   {process ss rc high vdd 1.62 temp 85}
        ff_1v62_85c   {process ff rc low  vdd 1.62 temp 85}
        ff_1v98_m40c  {process ff rc low  vdd 1.98 temp -40}
        ss_cold_rclow {process ss rc low  vdd 1.62 temp -40}
        ff_hot_rchigh {process ff rc high vdd 1.98 temp 85}
        sf            {process sf rc nom  vdd 1.8  temp 27}
        fs            {process fs rc nom  vdd 1.8  temp 27}
    }
    variable skews {ss -1 tt 0 ff 1 sf 0 fs 0}

    # Figures that every run of a bench must print
    variable benches {
        front     {deck front_block.sp figures {quad_error_deg ppf_min_vpp inbuf_diff_vpp inbuf_cm_drop_v inbuf_idd_ma}}
        stability {deck stability.sp figures {phase_margin_deg unity_ghz}}
        ring      {deck band_sweep.sp figures {free_ghz detuning_pct ring_ma}}
        startup   {deck startup.sp figures {ring_start_ns settle_ns free_ghz}}
        phase     {deck phase.sp figures {error_deg split_deg drift_deg duty_pct inj_duty_pct idd_ma breaker_fires}}
        powerdown {deck powerdown.sp figures {idd_ua}}
    }

    # Power-down leakage matters only with fast devices at 85 C
    variable powerdown_conditions {ff_1v62_85c ff_hot_rchigh}

    variable target_ghz 1.0
    variable jobs 3
    variable queue {}
    variable running 0
    variable total 0
    variable finished 0
    variable results {}
    variable done 0
}

source [file join $crossed::root scripts band_sweep.tcl]

proc crossed::say {message} {
    puts "crossed: $message"
    flush stdout
}

proc crossed::fail {message} {
    return -code error -errorcode CROSSED $message
}

proc crossed::read_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc crossed::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Band rule

proc crossed::band_rule {path} {
    set text [read_file $path]
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line "^\\.param band_base = \\{skew < -0.5 \\? ($number) : skew > 0.5 \\? ($number) : ($number)\\}" \
            $text -> slow fast typical]} {
        fail "$path: no band_base rule of the expected form"
    }
    set rule [dict create slow $slow fast $fast typical $typical]
    foreach key {per_volt per_kelvin per_volt_kelvin} {
        if {![regexp -line "^\\.param band_$key = ($number)\\s*$" $text -> value]} {
            fail "$path: no band_$key"
        }
        dict set rule $key $value
    }
    return $rule
}

# Same expression as the amalock_band_code B source
proc crossed::band_code {rule skew vdd temp} {
    if {$skew < -0.5} {
        set base [dict get $rule slow]
    } elseif {$skew > 0.5} {
        set base [dict get $rule fast]
    } else {
        set base [dict get $rule typical]
    }
    set dv [expr {$vdd - 1.8}]
    set dt [expr {$temp - 27.0}]
    set code [expr {int(floor($base + [dict get $rule per_volt] * $dv + [dict get $rule per_kelvin] * $dt
        + [dict get $rule per_volt_kelvin] * $dv * $dt + 0.5))}]
    return [expr {max(0, min(7, $code))}]
}

# Model header

proc crossed::kit_section {library section} {
    set lines [split [read_file $library] \n]
    set start [lsearch -regexp $lines "^\\.lib\\s+$section\\s*$"]
    set stop [lsearch -regexp $lines "^\\.endl\\s+$section\\s*$"]
    if {$start < 0 || $stop < $start} {
        fail "$library has no section '$section'"
    }
    set body {}
    foreach line [lrange $lines $start+1 $stop-1] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        lappend body $line
    }
    return $body
}

# The kit pairs every device section with nominal resistors and capacitors, so swap in the
# condition's own parameter and rescap files, as signoff does for the locked corners.
proc crossed::model_header {library condition setting} {
    set process [dict get $setting process]
    set rc [dict get $setting rc]
    set rescap [expr {$rc eq "nom" ? "typical" : $rc}]
    set folder [file dirname $library]
    set swaps [list parameters_res_nom.spice parameters_res_$rc.spice \
                   parameters_cap_nom.spice parameters_cap_$rc.spice \
                   res_typical__cap_typical res_${rescap}__cap_$rescap]

    set lines [list [format "* %s: %s, %s V, %s C, res and cap %s" $condition $process \
        [dict get $setting vdd] [dict get $setting temp] $rc]]
    set swapped 0
    foreach line [kit_section $library $process] {
        if {[regexp {^\.include\s+(\S+)$} $line -> path]} {
            foreach {nominal own} $swaps {
                if {[string first $nominal $path] >= 0} {
                    incr swapped
                    break
                }
            }
            set path [file join $folder [string map $swaps $path]]
            if {![file readable $path]} {
                fail "cannot read $path"
            }
            set line ".include $path"
        }
        lappend lines $line
    }
    if {$swapped != 4} {
        fail "section '$process' of $library does not hold the four nominal res and cap files"
    }
    return $lines
}

# Deck text

# Inline every .include, so that ngspice never searches for one. Left to ngspice, the
# relative includes of spice/amalock.spice find build/netlist/amalock_core.spice once a cell
# from build/netlist has been read. The core comes from its extraction, as under signoff.
proc crossed::inline {lines base root {depth 0}} {
    if {$depth > 8} {
        fail "includes nested too deep under $base"
    }
    set result {}
    foreach line $lines {
        set line [string map [list {$ROOT} $root] $line]
        if {![regexp -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            lappend result $line
            continue
        }

        # Drop the deck's own copies of the cells
        if {[string match */build/netlist/*.spice /$path]} {
            continue
        }
        set path [file normalize [file join $base $path]]
        if {$path eq [file join $root spice amalock_core.spice]} {
            set path [file join $root build extracted amalock_core.spice]
            if {![file readable $path]} {
                fail "missing $path (run make crossed, which extracts the core)"
            }
        }
        set text [string trimright [read_file $path]]
        lappend result {*}[inline [split $text \n] [file dirname $path] $root [expr {$depth + 1}]]
    }
    return $result
}

proc crossed::cell_text {} {
    variable root
    variable cells
    set lines {}
    foreach cell $cells {
        set path [file join $root build netlist $cell.spice]
        if {![file readable $path]} {
            fail "missing $path (run make netlist)"
        }
        lappend lines {*}[split [string trimright [read_file $path]] \n]
    }
    return $lines
}

proc crossed::deck_text {template header cells} {
    variable root
    set lines [split [string trimright [read_file $template]] \n]
    if {[string match {[.*]*} [lindex $lines 0]]} {
        fail "$template does not start with a title line"
    }
    set body [inline [lrange $lines 1 end] $root $root]
    return [join [list [lindex $lines 0] {*}$header {*}$cells {*}$body] \n]\n
}

# Figures

# Read "name = number" lines as ngspice's print and meas write them, and as the post scripts do
proc crossed::printed_figures {text} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp "^\\s*(\\w+)\\s*=\\s*(\\S+)" $line -> name value]} continue
        if {![regexp "^$number\$" $value] || ![amalock::finite $value]} {
            fail "$name is printed as '$value'"
        }
        dict lappend figures $name $value
    }
    return $figures
}

proc crossed::check_log {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|timestep too small|singular matrix} $line]} {
            fail "ngspice reported: [string trim $line]"
        }
    }
}

proc crossed::require {figures names} {
    set missing [lmap name $names {
        if {[dict exists $figures $name]} continue
        set name
    }]
    if {[llength $missing] > 0} {
        fail "no figure [join $missing {, }]"
    }
}

proc crossed::measure {bench folder condition} {
    variable conditions
    variable root
    variable target_ghz
    set vdd [dict get $conditions $condition vdd]
    set log [read_file [file join $folder run.log]]
    check_log $log

    switch -- $bench {
        front - stability {
            return [printed_figures $log]
        }
        ring {
            dict set band::corners $condition [dict create vdd $vdd]
            lassign [band::measure $folder $condition] frequency current status
            if {$frequency eq ""} {
                fail $status
            }
            set ghz [expr {1e-9 * $frequency}]
            return [dict create free_ghz $ghz ring_ma [expr {1e3 * $current}] \
                detuning_pct [expr {100.0 * ($ghz / $target_ghz - 1.0)}]]
        }
        startup {
            set ::env(SIGNOFF_DIR) $folder
            set ::env(SIGNOFF_VDD) $vdd
            set post [file join $root benches startup_post.tcl]
            if {[catch {exec tclsh $post 2>@1} output]} {
                write_file [file join $folder post.log] $output\n
                set lines [split $output \n]
                set first [lsearch -inline -regexp $lines {^(amalock_measure|startup): .*(not|no|fail)}]
                fail "startup_post.tcl: [expr {$first ne "" ? $first : [lindex $lines end]}]"
            }
            write_file [file join $folder post.log] $output\n
            set figures [printed_figures $output]
            if {![dict exists $figures ring_start_ns]} {
                set stuck [lsearch -inline -regexp [split $output \n] {did not start}]
                fail [expr {$stuck ne "" ? $stuck : "startup_post.tcl printed no ring_start_ns"}]
            }
            return $figures
        }
        phase - powerdown {
            set options [dict create mode $bench file [file join $folder $bench.txt] vdd $vdd add 0.0]
            set figures [dict create]
            foreach {name value} [amalock::measure $options] {
                dict lappend figures $name $value
            }
            return $figures
        }
    }
    fail "unknown bench $bench"
}

# Runs

proc crossed::write_run {folder condition bench} {
    variable conditions
    variable benches
    variable root
    variable skews
    set setting [dict get $conditions $condition]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set header [model_header $library $condition $setting]
    set skew [dict get $skews [dict get $setting process]]
    lappend header ".option seed=1" ".temp [dict get $setting temp]" \
        ".param vdd=[dict get $setting vdd]" ".param skew=$skew"
    if {$bench eq "ring"} {
        set rule [band_rule [file join $root spice band_table.spice]]
        lappend header ".param band_code=[band_code $rule $skew [dict get $setting vdd] [dict get $setting temp]]"
    }
    set template [file join $root benches [dict get $benches $bench deck]]
    write_file [file join $folder deck.sp] [deck_text $template $header [cell_text]]

    # One thread, in the kit's compatibility mode as under signoff
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
}

proc crossed::start_next {} {
    variable queue
    variable running
    variable jobs
    variable build
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue job]
        lassign $job condition bench
        set folder [file join $build ${condition}_$bench]
        file delete -force $folder
        file mkdir $folder
        if {[catch {write_run $folder $condition $bench} message]} {
            record $condition $bench failed "deck not written: $message" {} 0
            continue
        }

        # Start ngspice in its folder, where it finds .spiceinit and writes its waveforms
        set here [pwd]
        cd $folder
        set failed [catch {open {|ngspice -b deck.sp 2>@1} r} channel]
        cd $here
        if {$failed} {
            record $condition $bench failed "ngspice did not start: $channel" {} 0
            continue
        }
        set log [open [file join $folder run.log] w]
        fconfigure $channel -blocking 0
        fileevent $channel readable \
            [list crossed::run_done $channel $log $condition $bench $folder [clock milliseconds]]
        incr running
        say "start $condition $bench"
    }
    check_done
}

proc crossed::run_done {channel log condition bench folder started} {
    variable running
    variable benches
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
        set tail [lindex [split [string trim [read_file [file join $folder run.log]]] \n] end]
        record $condition $bench failed "ngspice failed: $message ($tail)" {} $seconds
    } elseif {[catch {measure $bench $folder $condition} figures]} {
        record $condition $bench failed $figures {} $seconds
    } elseif {[catch {require $figures [dict get $benches $bench figures]} message]} {
        record $condition $bench failed $message $figures $seconds
    } else {
        record $condition $bench ok {} $figures $seconds
    }
    start_next
}

proc crossed::check_done {} {
    variable running
    variable queue
    variable done
    if {$running == 0 && [llength $queue] == 0} {
        set done 1
    }
}

proc crossed::record {condition bench status reason figures seconds} {
    variable results
    variable finished
    variable total
    variable benches
    incr finished
    dict set results $condition $bench [dict create status $status reason $reason figures $figures seconds $seconds]
    if {$status eq "ok"} {
        set text [join [lmap name [dict get $benches $bench figures] {
            format "%s %s" $name [show [dict get $figures $name]]
        }] ", "]
    } else {
        set text "FAILED, $reason"
    }
    say [format "done %d/%d %s %s: %s (%.0f s)" $finished $total $condition $bench $text $seconds]
}

# Report

proc crossed::show {values} {
    if {[llength $values] == 0} {
        return "-"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$low == $high} {
        return [format %.4g $low]
    }
    return [format "%.4g..%.4g" $low $high]
}

proc crossed::figure {condition bench name} {
    variable results
    if {![dict exists $results $condition $bench figures $name]} {
        return {}
    }
    return [dict get $results $condition $bench figures $name]
}

proc crossed::write_tables {} {
    variable build
    variable results
    set channel [open [file join $build figures.csv] w]
    puts $channel "condition,bench,figure,value"
    dict for {condition by_bench} $results {
        dict for {bench result} $by_bench {
            dict for {name values} [dict get $result figures] {
                foreach value $values {
                    puts $channel [join [list $condition $bench $name $value] ,]
                }
            }
        }
    }
    close $channel

    set channel [open [file join $build runs.csv] w]
    puts $channel "condition,bench,status,seconds,reason"
    dict for {condition by_bench} $results {
        dict for {bench result} $by_bench {
            set reason [string map {\" ' \n { }} [dict get $result reason]]
            puts $channel [join [list $condition $bench [dict get $result status] \
                [format %.1f [dict get $result seconds]] "\"$reason\""] ,]
        }
    }
    close $channel
    say "wrote [file join $build figures.csv] and runs.csv"
}

proc crossed::report {} {
    variable conditions
    variable skews
    variable root
    variable results
    set rule [band_rule [file join $root spice band_table.spice]]
    set columns {
        code      {}        {}
        quad_deg  front     quad_error_deg
        ppf_vpp   front     ppf_min_vpp
        pm_deg    stability phase_margin_deg
        ring_ghz  ring      free_ghz
        detune_%  ring      detuning_pct
        start_ns  startup   ring_start_ns
        settle_ns startup   settle_ns
        error_deg phase     error_deg
        split_deg phase     split_deg
        drift_deg phase     drift_deg
        duty_%    phase     duty_pct
        inj_%     phase     inj_duty_pct
        idd_mA    phase     idd_ma
        fires     phase     breaker_fires
        pd_uA     powerdown idd_ua
    }
    set rows {}
    dict for {condition setting} $conditions {
        if {![dict exists $results $condition]} continue
        set row [list $condition]
        foreach {title bench name} $columns {
            if {$title eq "code"} {
                lappend row [band_code $rule [dict get $skews [dict get $setting process]] \
                    [dict get $setting vdd] [dict get $setting temp]]
            } else {
                lappend row [show [figure $condition $bench $name]]
            }
        }
        lappend rows $row
    }

    # Size each column to its widest entry
    set header [list condition {*}[lmap {title bench name} $columns {set title}]]
    set widths [lmap title $header {string length $title}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    puts ""
    puts "Figures at each condition, extracted core and schematic blocks (- no figure)"
    foreach row [list $header {*}$rows] {
        puts [string trimright [join [lmap width $widths cell $row {format "%-*s" $width $cell}] "  "]]
    }
}

proc crossed::parse_arguments {arguments} {
    variable jobs
    variable conditions
    variable benches
    set usage "usage: crossed_corners.tcl ?-jobs N? ?-conditions A,B? ?-benches A,B?"
    if {[llength $arguments] % 2} {
        fail $usage
    }
    set selected [dict create conditions [dict keys $conditions] benches [dict keys $benches]]
    foreach {option value} $arguments {
        switch -- $option {
            -jobs {
                if {![string is integer -strict $value] || $value < 1 || $value > 3} {
                    fail "-jobs takes 1 to 3, not '$value'"
                }
                set jobs $value
            }
            -conditions - -benches {
                set key [string range $option 1 end]
                set known [expr {$key eq "conditions" ? [dict keys $conditions] : [dict keys $benches]}]
                set names [split $value ,]
                foreach name $names {
                    if {$name ni $known} {
                        fail "unknown [string trimright $key s] '$name' (one of [join $known {, }])"
                    }
                }
                dict set selected $key $names
            }
            default {
                fail "unknown option '$option' ($usage)"
            }
        }
    }
    return $selected
}

proc crossed::main {arguments} {
    variable build
    variable queue
    variable total
    variable results
    variable done
    variable jobs
    variable powerdown_conditions
    set selected [parse_arguments $arguments]

    # Check the inputs before starting any run
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    cell_text
    file mkdir $build

    # Queue the long benches first, so that the short ones fill in at the end
    foreach bench {phase startup ring front stability powerdown} {
        if {$bench ni [dict get $selected benches]} continue
        foreach condition [dict get $selected conditions] {
            if {$bench eq "powerdown" && $condition ni $powerdown_conditions} continue
            lappend queue [list $condition $bench]
        }
    }
    set total [llength $queue]
    if {$total == 0} {
        fail "nothing to run"
    }

    set begin [clock milliseconds]
    say "$total runs, at most $jobs at once, in $build"
    start_next
    if {!$done} {
        vwait ::crossed::done
    }

    write_tables
    report
    set minutes [expr {([clock milliseconds] - $begin) / 60000.0}]
    puts ""
    say [format "wall time %.1f min" $minutes]

    # Fail if any run crashed or gave no figure
    set failures {}
    dict for {condition by_bench} $results {
        dict for {bench result} $by_bench {
            if {[dict get $result status] ne "ok"} {
                lappend failures "$condition $bench ([dict get $result reason])"
            }
        }
    }
    if {[llength $failures] > 0} {
        say "FAIL: [llength $failures] of $total runs gave no figures:"
        foreach failure $failures {
            say "  $failure"
        }
        return 1
    }
    say "all $total runs gave their figures"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossed::main $argv} status]} {
        puts stderr "crossed: $status"
        exit 1
    }
    exit $status
}
