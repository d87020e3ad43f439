# Amalock waveform measurements

namespace eval amalock {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable outputs {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7}
    variable drivers {drv0 drv1 drv2 drv3}
    variable injections {inj0 inj2 inj4 inj6}
    variable modes {phase lock wakeup pulse ready powerdown startup settle}
}

proc amalock::fail {message} {
    return -code error -errorcode AMALOCK_MEASURE $message
}

# Waveform file

proc amalock::column_key {name} {
    set name [string tolower $name]
    regexp {^v\((.*)\)$} $name -> name
    return $name
}

proc amalock::read_waves {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel

    # Parse header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0} {
        fail "$path has no header line"
    }
    if {[column_key [lindex $names 0]] ne "time"} {
        fail "$path: first column is '[lindex $names 0]', not time"
    }
    set keys {}
    foreach name $names {
        set key [column_key $name]
        if {$key in $keys} {
            fail "$path: column $name appears twice"
        }
        lappend keys $key
    }
    set width [llength $keys]

    # Parse rows
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {[regexp {[^-+.0-9eE \t\r]} $line] || [llength $line] != $width
                || [catch {::tcl::mathop::+ {*}$line}]} {
            explain_row $path $line_number $line $keys
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        fail "$path has [llength $rows] data rows"
    }

    set waves [dict create]
    foreach key $keys index [lsearch -all $keys *] {
        dict set waves $key [lmap row $rows {lindex $row $index}]
    }

    # Check time order
    set previous -Inf
    set line_number 1
    foreach time [dict get $waves time] {
        incr line_number
        if {$time < $previous} {
            fail "$path line $line_number: time goes backwards"
        }
        set previous $time
    }
    return $waves
}

proc amalock::explain_row {path line_number line keys} {
    variable number
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $keys]} {
        fail "$path line $line_number: [llength $fields] fields, header has [llength $keys]"
    }
    foreach key $keys field $fields {
        if {[regexp -nocase {^[-+]?(nan|inf)} $field]} {
            fail "$path line $line_number: NaN or Inf in column $key"
        }
        if {![regexp "^$number\$" $field]} {
            fail "$path line $line_number: '$field' in column $key is not a number"
        }
    }
    fail "$path line $line_number: cannot read '$line'"
}

proc amalock::require {waves path names} {
    set missing {}
    foreach name $names {
        if {![dict exists $waves $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        set noun [expr {[llength $missing] == 1 ? "column" : "columns"}]
        fail "$path has no $noun [join $missing {, }] (as NAME or v(NAME))"
    }
}

# Waveform arithmetic

proc amalock::crossings {times values level direction} {
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$previous_value < $level && $value >= $level}]
        } else {
            set crossed [expr {$previous_value >= $level && $value < $level}]
        }
        if {$crossed} {
            lappend result [expr {$previous_time + ($level - $previous_value)
                / ($value - $previous_value) * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

proc amalock::value_at {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0} {
        return [lindex $values 0]
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

proc amalock::window_span {times start stop} {
    set first [expr {max([lsearch -sorted -real -bisect $times $start], 0)}]
    set last [expr {min([lsearch -sorted -real -bisect $times $stop] + 1, [llength $times] - 1)}]
    return [list $first $last]
}

proc amalock::window_mean {times values start stop} {
    lassign [window_span $times $start $stop] first last
    set area 0.0
    for {set i $first} {$i < $last} {incr i} {
        set t0 [lindex $times $i]
        set t1 [lindex $times $i+1]
        set left [expr {max($t0, $start)}]
        set right [expr {min($t1, $stop)}]
        if {$right > $left} {
            set v0 [lindex $values $i]
            set slope [expr {([lindex $values $i+1] - $v0) / ($t1 - $t0)}]
            set area [expr {$area + ($v0 + $slope * (0.5 * ($left + $right) - $t0)) * ($right - $left)}]
        }
    }
    return [expr {$area / ($stop - $start)}]
}

proc amalock::window_extremes {times values start stop} {
    lassign [window_span $times $start $stop] first last
    set ends [list [value_at $times $values $start] [value_at $times $values $stop]]
    set inside {}
    foreach time [lrange $times $first $last] value [lrange $values $first $last] {
        if {$time > $start && $time < $stop} {
            lappend inside $value
        }
    }
    return [list [tcl::mathfunc::min {*}$ends {*}$inside] [tcl::mathfunc::max {*}$ends {*}$inside]]
}

proc amalock::first_at_or_after {sorted time} {
    set index [lsearch -sorted -real -bisect $sorted $time]
    if {$index < 0 || [lindex $sorted $index] < $time} {
        incr index
    }
    if {$index >= [llength $sorted]} {
        return {}
    }
    return [lindex $sorted $index]
}

# Angles in degrees

proc amalock::wrap180 {angle} {
    return [expr {$angle - 360.0 * floor(($angle + 180.0) / 360.0)}]
}

proc amalock::wrap360 {angle} {
    return [expr {$angle - 360.0 * floor($angle / 360.0)}]
}

proc amalock::circular_mean {angles what} {
    set pi [expr {acos(-1.0)}]
    set sine 0.0
    set cosine 0.0
    foreach angle $angles {
        set sine [expr {$sine + sin($angle * $pi / 180.0)}]
        set cosine [expr {$cosine + cos($angle * $pi / 180.0)}]
    }
    if {hypot($sine, $cosine) < 1e-6 * [llength $angles]} {
        fail "$what is undefined: its angles cancel"
    }
    return [wrap360 [expr {atan2($sine, $cosine) * 180.0 / $pi}]]
}

proc amalock::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Input reference and output edges

proc amalock::input_crossings {waves} {
    set difference [lmap p [dict get $waves ckp] n [dict get $waves ckn] {expr {$p - $n}}]
    return [crossings [dict get $waves time] $difference 0.0 rise]
}

proc amalock::last_cycles {crossings count} {
    if {[llength $crossings] < $count + 1} {
        fail "ckp-ckn has [llength $crossings] rising zero crossings, $count input cycles need [expr {$count + 1}]"
    }
    return [lrange $crossings end-$count end]
}

proc amalock::rising_edges {waves name vdd} {
    set edges [crossings [dict get $waves time] [dict get $waves $name] [expr {$vdd / 2.0}] rise]
    if {[llength $edges] == 0} {
        fail "$name never rises through VDD/2"
    }
    return $edges
}

proc amalock::cycle_phases {name starts period edges} {
    set result {}
    foreach start $starts {
        set edge [first_at_or_after $edges $start]
        if {$edge eq ""} {
            fail "$name has no rising edge after the input crossing at $start s"
        }
        lappend result [expr {360.0 * ($edge - $start) / $period}] $edge
    }
    return $result
}

proc amalock::unwrap {angles} {
    set result [list [lindex $angles 0]]
    set offset 0.0
    set previous [lindex $angles 0]
    foreach angle [lrange $angles 1 end] {
        set step [expr {$angle - $previous}]
        if {$step > 180.0} {
            set offset [expr {$offset - 360.0}]
        } elseif {$step < -180.0} {
            set offset [expr {$offset + 360.0}]
        }
        lappend result [expr {$angle + $offset}]
        set previous $angle
    }
    return $result
}

# Drift over the last 32 cycles

proc amalock::drift {waves vdd crossings} {
    variable outputs
    set window [last_cycles $crossings 32]
    set starts [lrange $window 0 end-1]
    set cycles [llength $starts]
    set period [expr {([lindex $window end] - [lindex $window 0]) / double($cycles)}]

    set worst 0.0
    foreach name $outputs {
        set edges [rising_edges $waves $name $vdd]
        set first [first_at_or_after $edges [lindex $starts 0]]
        if {$first eq ""} {
            fail "$name has no rising edge after the input crossing at [lindex $starts 0] s"
        }

        # Count from half a period before the first edge, so that both ends of the count fall midway
        # between a locked output's edges. Ends on input crossings, or on the edge itself, miscount an
        # output near 0/360 degrees by one.
        set low [expr {$first - 0.5 * $period}]
        set high [expr {$low + $cycles * $period}]
        set count 0
        foreach edge $edges {
            if {$edge >= $low && $edge < $high} {
                incr count
            }
        }

        # Take the span of the unwrapped per-cycle phase
        if {$count < $cycles} {
            set span 360.0
        } else {
            set phases [lmap {phase edge} [cycle_phases $name $starts $period $edges] {set phase}]
            set unwrapped [unwrap $phases]
            set span [expr {[tcl::mathfunc::max {*}$unwrapped] - [tcl::mathfunc::min {*}$unwrapped]}]
        }

        # Read an extra edge as a slip too, because the per-cycle phases skip it
        if {$count > $cycles} {
            set span [expr {max($span, 360.0)}]
        }
        set worst [expr {max($worst, $span)}]
    }
    return $worst
}

# Duty over an output's own periods

proc amalock::duty {waves name vdd} {
    set times [dict get $waves time]
    set level [expr {$vdd / 2.0}]
    set rises [crossings $times [dict get $waves $name] $level rise]
    set falls [crossings $times [dict get $waves $name] $level fall]
    if {[llength $rises] < 17} {
        fail "$name has [llength $rises] rising edges, its duty needs 17"
    }

    set fractions {}
    foreach rise [lrange $rises end-16 end-1] next [lrange $rises end-15 end] {
        set fall [first_at_or_after $falls $rise]
        lappend fractions [expr {($fall - $rise) / ($next - $rise)}]
    }
    return [expr {100.0 * [mean $fractions]}]
}

proc amalock::enable_time {waves vdd {which first}} {
    set rises [crossings [dict get $waves time] [dict get $waves en] [expr {$vdd / 2.0}] rise]
    if {[llength $rises] == 0} {
        fail "en never rises through VDD/2"
    }
    if {$which eq "last"} {
        return [lindex $rises end]
    }
    return [lindex $rises 0]
}

# Modes

proc amalock::phase_figures {waves path vdd options} {
    variable outputs
    variable injections
    require $waves $path [list ckp ckn {*}$outputs {*}$injections idd plate fire]
    set times [dict get $waves time]
    set crossings [input_crossings $waves]

    # Average each output over the last 16 cycles
    set window [last_cycles $crossings 16]
    set starts [lrange $window 0 end-1]
    set period [expr {([lindex $window end] - [lindex $window 0]) / 16.0}]
    set phases {}
    foreach name $outputs {
        set edges [rising_edges $waves $name $vdd]
        set cycle [lmap {phase edge} [cycle_phases $name $starts $period $edges] {set phase}]
        lappend phases [circular_mean $cycle "phase of $name"]
    }

    # Fit the 45-degree grid
    set offset [circular_mean [lmap phase $phases k {0 1 2 3 4 5 6 7} {expr {$phase - 45.0 * $k}}] "grid offset"]
    set deviations [lmap phase $phases k {0 1 2 3 4 5 6 7} {wrap180 [expr {$phase - 45.0 * $k - $offset}]}]
    set error [tcl::mathfunc::max {*}[lmap deviation $deviations {expr {abs($deviation)}}]]
    set even [mean [lmap {a b} $deviations {set a}]]
    set odd [mean [lmap {a b} $deviations {set b}]]

    set figures {}
    foreach phase $phases k {0 1 2 3 4 5 6 7} {
        lappend figures phase${k}_deg [phase_value $phase]
    }
    lappend figures error_deg $error split_deg [expr {$even - $odd}]
    lappend figures drift_deg [drift $waves $vdd $crossings]
    foreach name $outputs {
        lappend figures duty_pct [duty $waves $name $vdd]
    }
    foreach name $injections {
        lappend figures inj_duty_pct [duty $waves $name $vdd]
    }

    # Average supply and find plate extremes over the same 16 cycles
    set start [lindex $window 0]
    set stop [lindex $window end]
    lappend figures idd_ma [expr {1e3 * [window_mean $times [dict get $waves idd] $start $stop]}]
    lassign [window_extremes $times [dict get $waves plate] $start $stop] low high
    lappend figures plate_max_v $high plate_min_v $low
    lappend figures breaker_fires [breaker_fires $waves $vdd]
    return $figures
}

# Count the latch breaker's firings over the whole run

proc amalock::breaker_fires {waves vdd} {
    return [llength [crossings [dict get $waves time] [dict get $waves fire] [expr {$vdd / 2.0}] rise]]
}

proc amalock::lock_figures {waves path vdd options} {
    variable outputs
    require $waves $path [list ckp ckn {*}$outputs fire]
    return [list drift_deg [drift $waves $vdd [input_crossings $waves]] breaker_fires [breaker_fires $waves $vdd]]
}

proc amalock::wakeup_figures {waves path vdd options} {
    variable outputs
    require $waves $path [list ckp ckn {*}$outputs en]

    # Time a pulse bench from its last EN rise
    set which [expr {[dict get $options mode] eq "pulse" ? "last" : "first"}]
    set enable [enable_time $waves $vdd $which]

    # Take every whole input cycle after EN
    set window [lmap crossing [input_crossings $waves] {
        if {$crossing < $enable} continue
        set crossing
    }]
    set count [expr {[llength $window] - 1}]
    if {$count < 16} {
        fail "only [expr {max($count, 0)}] whole input cycles after EN, wakeup needs 16"
    }
    set starts [lrange $window 0 end-1]
    set period [expr {([lindex $window end] - [lindex $window 0]) / double($count)}]

    set latest $enable
    foreach name $outputs {
        set edges [rising_edges $waves $name $vdd]
        set first [first_at_or_after $edges $enable]
        if {$first eq ""} {
            fail "$name has no rising edge after EN"
        }

        # Pair cycles with edges, dropping cycles past the last edge, and need 8 distinct final edges
        set usable [lmap start $starts {
            if {[first_at_or_after $edges $start] eq ""} break
            set start
        }]
        set pairs [cycle_phases $name $usable $period $edges]
        set tail [lrange $pairs end-15 end]
        if {[llength $pairs] < 16 || [llength [lsort -unique -real [lmap {phase edge} $tail {set edge}]]] < 8} {
            fail "$name has fewer than 8 distinct rising edges over its last 8 input cycles"
        }
        set final [circular_mean [lmap {phase edge} $tail {set phase}] "final phase of $name"]

        # Find the last edge off its final phase
        set settled $first
        foreach {phase edge} $pairs {
            if {abs([wrap180 [expr {$phase - $final}]]) > 5.0} {
                set settled [expr {max($settled, $edge)}]
            }
        }
        set latest [expr {max($latest, $settled)}]
    }
    return [list wake_ns [expr {1e9 * ($latest - $enable)}]]
}

proc amalock::pulse_figures {waves path vdd options} {
    return [wakeup_figures $waves $path $vdd $options]
}

proc amalock::ready_figures {waves path vdd options} {
    require $waves $path {ready}
    set wake [lindex [wakeup_figures $waves $path $vdd $options] 1]
    set enable [enable_time $waves $vdd]

    # Time READY's first rise after EN
    set rises [crossings [dict get $waves time] [dict get $waves ready] [expr {$vdd / 2.0}] rise]
    set ready [first_at_or_after $rises $enable]
    if {$ready eq ""} {
        fail "ready never rises through VDD/2 after EN"
    }
    set ready_ns [expr {1e9 * ($ready - $enable)}]
    return [list ready_ns $ready_ns wake_ns $wake margin_ns [expr {$ready_ns - $wake}]]
}

proc amalock::powerdown_figures {waves path vdd options} {
    require $waves $path {idd}
    set times [dict get $waves time]
    set stop [lindex $times end]
    set start [expr {0.5 * ([lindex $times 0] + $stop)}]
    return [list idd_ua [expr {1e6 * [window_mean $times [dict get $waves idd] $start $stop]}]]
}

proc amalock::startup_figures {waves path vdd options} {
    variable drivers
    set needed [list ph0 {*}$drivers]
    if {![dict exists $options release]} {
        lappend needed en
    }
    require $waves $path $needed
    set times [dict get $waves time]
    if {[dict exists $options release]} {
        set enable [dict get $options release]
    } else {
        set enable [enable_time $waves $vdd]
    }

    set start [full_swing_edges $times [dict get $waves ph0] $vdd $enable]
    set ring_start [expr {1e9 * ($start - $enable + [dict get $options add])}]
    set settle [settle_time $waves $drivers $enable]

    # Measure the free-running frequency over the last 8 edges
    set edges [lmap edge [crossings $times [dict get $waves ph0] [expr {$vdd / 2.0}] rise] {
        if {$edge < $enable} continue
        set edge
    }]
    if {[llength $edges] < 8} {
        fail "ph0 has [llength $edges] rising edges after EN, its frequency needs 8"
    }
    set frequency [expr {7.0 / ([lindex $edges end] - [lindex $edges end-7])}]

    return [list ring_start_ns $ring_start settle_ns [expr {1e9 * ($settle - $enable)}] \
        free_ghz [expr {1e-9 * $frequency}]]
}

proc amalock::settle_figures {waves path vdd options} {
    variable drivers
    set needed $drivers
    if {![dict exists $options release]} {
        lappend needed en
    }
    require $waves $path $needed
    if {[dict exists $options release]} {
        set enable [dict get $options release]
    } else {
        set enable [enable_time $waves $vdd]
    }
    set settle [settle_time $waves $drivers $enable]
    return [list settle_ns [expr {1e9 * ($settle - $enable)}]]
}

# Start-up helpers

proc amalock::full_swing_edges {times values vdd enable} {
    set level [expr {$vdd / 2.0}]
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    set counted {}
    set low_seen 0
    set pending {}
    set previous_time {}
    foreach time $times value $values {
        if {$time < $enable} {
            set previous_time $time
            set previous_value $value
            continue
        }

        # Arm on a rising crossing after a low, count it once the output swings high
        if {$previous_time ne "" && $previous_value < $level && $value >= $level} {
            set crossing [expr {$previous_time + ($level - $previous_value)
                / ($value - $previous_value) * ($time - $previous_time)}]
            if {$low_seen && $crossing >= $enable} {
                set pending $crossing
            }
        } elseif {$previous_time ne "" && $previous_value >= $level && $value < $level} {
            set pending {}
        }
        if {$value < $low} {
            set low_seen 1
        }
        if {$pending ne "" && $value > $high} {
            lappend counted $pending
            set pending {}
            set low_seen 0
            if {[llength $counted] == 3} {
                return [lindex $counted end]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    fail "ph0 has [llength $counted] full-swing rising edges after EN, ring start needs 3"
}

proc amalock::settle_time {waves names enable} {
    set times [dict get $waves time]
    set stop [lindex $times end]
    set tail_start [expr {$stop - 1e-9}]
    if {$tail_start <= $enable} {
        fail "the record ends less than 1 ns after EN"
    }

    set latest -Inf
    foreach name $names {
        set values [dict get $waves $name]
        set final [window_mean $times $values $tail_start $stop]

        # Find the last sample outside the 10 mV band
        set index [expr {[llength $values] - 1}]
        while {$index >= 0 && abs([lindex $values $index] - $final) <= 0.01} {
            incr index -1
        }
        if {$index < 0} {
            continue
        }
        if {[lindex $times $index] >= $tail_start} {
            fail "$name is still more than 10 mV from its final value in the last 1 ns"
        }

        # Interpolate the band edge
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        set target [expr {$v0 > $final ? $final + 0.01 : $final - 0.01}]
        set leave [expr {$t0 + ($target - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        set latest [expr {max($latest, $leave)}]
    }

    # Report the first sample after EN when nothing moves after it
    if {$latest <= $enable} {
        set index [lsearch -sorted -real -bisect $times $enable]
        set latest [lindex $times $index+1]
    }
    return $latest
}

proc amalock::phase_value {phase} {
    return [wrap360 [expr {round($phase * 1000.0) / 1000.0}]]
}

# Command line

proc amalock::parse_arguments {arguments} {
    variable modes
    global env

    set mode [lindex $arguments 0]
    if {$mode ni $modes} {
        fail "usage: amalock_measure.tcl [join $modes |] ?--file F? ?--vdd V? ?--release T? ?--add T?"
    }
    set options [dict create mode $mode add 0.0]
    foreach {flag value} [lrange $arguments 1 end] {
        if {$flag ni {--file --vdd --release --add}} {
            fail "unknown option $flag"
        }
        if {$value eq ""} {
            fail "option $flag needs a value"
        }
        dict set options [string range $flag 2 end] $value
    }

    # Fall back on the bench environment
    if {![dict exists $options file]} {
        if {![info exists env(SIGNOFF_DIR)]} {
            fail "no --file given and SIGNOFF_DIR is not set"
        }
        dict set options file [file join $env(SIGNOFF_DIR) $mode.txt]
    }
    if {![dict exists $options vdd]} {
        if {![info exists env(SIGNOFF_VDD)]} {
            fail "no --vdd given and SIGNOFF_VDD is not set"
        }
        dict set options vdd $env(SIGNOFF_VDD)
    }

    # Check the numbers
    foreach key {vdd release add} {
        if {[dict exists $options $key]} {
            set value [dict get $options $key]
            if {![string is double -strict $value] || ![finite $value]} {
                fail "--$key '$value' is not a number"
            }
        }
    }
    if {[dict get $options vdd] <= 0} {
        fail "--vdd must be positive"
    }
    return $options
}

proc amalock::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value
        && abs($value) < 1e300}]
}

proc amalock::measure {options} {
    set mode [dict get $options mode]
    set path [dict get $options file]
    set waves [read_waves $path]
    puts "amalock_measure: $mode from $path, [llength [dict get $waves time]] samples"
    set figures [${mode}_figures $waves $path [dict get $options vdd] $options]

    # Refuse to print any figure if one is not finite
    foreach {name value} $figures {
        if {![finite $value]} {
            fail "$name came out as $value"
        }
    }
    return $figures
}

proc amalock::main {arguments} {
    if {[catch {
        set figures [measure [parse_arguments $arguments]]
    } message]} {
        puts stderr "amalock_measure: $message"
        return 1
    }
    foreach {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [amalock::main $argv]
}
