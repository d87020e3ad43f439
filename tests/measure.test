# Tests of the waveform measurements

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure -verbose bpe {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts amalock_measure.tcl]
set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] amalock_measure_[pid]]
file mkdir $scratch
set pi [expr {acos(-1.0)}]
expr {srand(7)}

proc progress {text} {
    puts "  $text"
    flush stdout
}

# Waveform generators

# Step like a simulator, unevenly, and keep every given breakpoint exactly.
proc time_grid {stop {breakpoints {}}} {
    set times {}
    set time 0.0
    while {$time < $stop} {
        lappend times $time
        set time [expr {$time + (6.0 + 6.0 * rand()) * 1e-12}]
    }
    lappend times $stop
    foreach point $breakpoints {
        if {$point > 0.0 && $point < $stop} {
            lappend times $point
        }
    }
    return [lsort -real -unique $times]
}

proc pwl_values {times corners} {
    set corner_times [lmap {time value} $corners {set time}]
    set corner_values [lmap {time value} $corners {set value}]
    set last [expr {[llength $corner_times] - 1}]
    set index 0
    set result {}
    foreach time $times {
        while {$index < $last && [lindex $corner_times $index+1] <= $time} {
            incr index
        }
        set t0 [lindex $corner_times $index]
        set v0 [lindex $corner_values $index]
        if {$time <= $t0 || $index == $last} {
            lappend result $v0
        } else {
            set t1 [lindex $corner_times $index+1]
            set v1 [lindex $corner_values $index+1]
            lappend result [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Build a square wave from its rising crossings of VDD/2, each period high for its duty.
proc square_values {times rises duty vdd edge stop} {
    set corners [list 0.0 0.0]
    set count [llength $rises]
    for {set j 0} {$j < $count} {incr j} {
        set rise [lindex $rises $j]
        if {$j + 1 < $count} {
            set period [expr {[lindex $rises $j+1] - $rise}]
        } else {
            set period [expr {$rise - [lindex $rises $j-1]}]
        }
        set fall [expr {$rise + $duty * $period}]
        lappend corners [expr {$rise - $edge / 2}] 0.0 [expr {$rise + $edge / 2}] $vdd
        if {$fall + $edge / 2 < $stop} {
            lappend corners [expr {$fall - $edge / 2}] $vdd [expr {$fall + $edge / 2}] 0.0
        }
    }
    return [pwl_values $times $corners]
}

# Place an edge in every input cycle at the phase that the command prefix gives for cycle n.
proc locked_rises {first period stop edge phase_of} {
    set rises {}
    for {set n -2} {1} {incr n} {
        set rise [expr {$first + ($n + [{*}$phase_of $n] / 360.0) * $period}]
        if {$rise > $stop - $edge} {
            return $rises
        }
        if {$rise > $edge} {
            lappend rises $rise
        }
    }
}

proc free_rises {start period stop edge} {
    set rises {}
    for {set rise $start} {$rise <= $stop - $edge} {set rise [expr {$rise + $period}]} {
        lappend rises $rise
    }
    return $rises
}

proc constant_phase {value n} {
    return $value
}

proc ramp_phase {base rate n} {
    return [expr {$base + $rate * $n}]
}

proc jitter_phase {value step n} {
    return [expr {$n % 2 ? $value - $step : $value + $step}]
}

proc pattern_phase {value offsets n} {
    return [expr {$value + [lindex $offsets [expr {$n % [llength $offsets]}]]}]
}

proc grid_phases {offset errors} {
    set result {}
    foreach k {0 1 2 3 4 5 6 7} error $errors {
        lappend result [list constant_phase [expr {$offset + 45.0 * $k + $error}]]
    }
    return $result
}

proc write_waves {path names columns} {
    set channel [open $path w]
    puts $channel " [join [lmap name $names {format %-14s $name}] { }]"
    set format [string repeat { %14.7e} [llength $names]]
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        puts $channel [format $format {*}[lmap column $columns {lindex $column $i}]]
    }
    close $channel
}

# Write a clock bench with the input, eight outputs, supply current, plate and optionally EN.
proc clock_bench {name args} {
    global pi scratch
    set options [dict merge {
        period 1e-9 first 0.3e-9 stop 40e-9 vdd 1.8 edge 30e-12
        phases {} rises {} duty {0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5}
        idd_base 3.2e-3 spike 10e-3 enable {} flat {} inj_duty {0.5 0.5 0.5 0.5} fires {} ready {}
        names {time v(ckp) v(ckn) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) idd v(plate)
            v(inj0) v(inj2) v(inj4) v(inj6) v(fire)}
    } $args]
    dict with options {}
    progress "writing $name"

    # Add current spikes 0.3 cycles after each input crossing, sampled densely as a simulator would
    set spikes {}
    set extra {}
    for {set center [expr {$first + 0.3 * $period}]} {$center < $stop - $period} {set center [expr {$center + $period}]} {
        lappend spikes [expr {$center - 20e-12}] 0.0 $center $spike [expr {$center + 20e-12}] 0.0
        for {set step -20} {$step <= 20} {incr step 2} {
            lappend extra [expr {$center + $step * 1e-12}]
        }
    }
    if {[llength $spikes] == 0} {
        set spikes {0.0 0.0}
    }
    set times [time_grid $stop $extra]

    set ckp {}
    set ckn {}
    set plate {}
    foreach time $times {
        set angle [expr {2.0 * $pi * ($time - $first) / $period}]
        lappend ckp [expr {1.5 + 0.2 * sin($angle)}]
        lappend ckn [expr {1.5 - 0.2 * sin($angle)}]
        lappend plate [expr {0.9 + 0.45 * sin($angle + 1.0)}]
    }

    # Keep a plate excursion and a current step outside the measured window
    set bump [pwl_values $times {4.9e-9 0.0 5.0e-9 1.7 5.1e-9 0.0 9.9e-9 0.0 10.0e-9 -0.9 10.1e-9 0.0}]
    set plate [lmap value $plate extra_value $bump {expr {$value + $extra_value}}]
    set idd [lmap time $times value [pwl_values $times $spikes] {
        expr {$idd_base + 1e-3 * sin(2.0 * $pi * ($time - $first) / $period) + $value
            + ($time < 8e-9 ? 5e-3 : 0.0)}
    }]

    set columns [list $times $ckp $ckn]
    foreach k {0 1 2 3 4 5 6 7} {
        if {$k in $flat} {
            lappend columns [lrepeat [llength $times] 0.0]
            continue
        }
        if {[llength $rises] > 0} {
            set output_rises [lindex $rises $k]
        } else {
            set output_rises [locked_rises $first $period $stop $edge [lindex $phases $k]]
        }
        lappend columns [square_values $times $output_rises [lindex $duty $k] $vdd $edge $stop]
    }
    lappend columns $idd $plate

    # Drive each injection net in antiphase with its even output
    foreach k {0 2 4 6} fraction $inj_duty {
        set inj_rises [locked_rises $first $period $stop $edge [list constant_phase [expr {45.0 * $k + 180.0}]]]
        lappend columns [square_values $times $inj_rises $fraction $vdd $edge $stop]
    }

    # Pulse the breaker output for 0.5 ns at each given time
    set corners {0.0 0.0}
    foreach time $fires {
        lappend corners [expr {$time - 25e-12}] 0.0 [expr {$time + 25e-12}] $vdd \
            [expr {$time + 0.475e-9}] $vdd [expr {$time + 0.525e-9}] 0.0
    }
    lappend columns [pwl_values $times $corners]

    # Hold EN low between each pair of edges after the first
    if {$enable ne ""} {
        lappend names v(en)
        set corners [list [expr {[lindex $enable 0] - 25e-12}] 0.0 [expr {[lindex $enable 0] + 25e-12}] $vdd]
        foreach {low high} [lrange $enable 1 end] {
            lappend corners [expr {$low - 25e-12}] $vdd [expr {$low + 25e-12}] 0.0 \
                [expr {$high - 25e-12}] 0.0 [expr {$high + 25e-12}] $vdd
        }
        lappend columns [pwl_values $times $corners]
    }

    # Toggle READY at each given time, starting low
    if {$ready ne ""} {
        lappend names v(ready)
        set corners {0.0 0.0}
        set level 0.0
        foreach time $ready {
            set next [expr {$vdd - $level}]
            lappend corners [expr {$time - 25e-12}] $level [expr {$time + 25e-12}] $next
            set level $next
        }
        lappend columns [pwl_values $times $corners]
    }

    set path [file join $scratch $name.txt]
    write_waves $path $names $columns
    return $path
}

# Running the script

proc run_measure {arguments {environment {}}} {
    global script scratch env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    array set env $environment
    set out [file join $scratch stdout.txt]
    set err [file join $scratch stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] $script {*}$arguments > $out 2> $err} message details]} {
        set code [lindex [dict get $details -errorcode] 2]
        if {[lindex [dict get $details -errorcode] 0] ne "CHILDSTATUS"} {
            set code "error: $message"
        }
    }
    array unset env SIGNOFF_*
    array set env $saved

    set result [dict create code $code stdout [read_file $out] stderr [read_file $err] figures {}]
    foreach line [split [dict get $result stdout] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict lappend result figures $name $value
        }
    }
    return $result
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {result name} {
    set values [figures $result $name]
    if {[llength $values] != 1} {
        return "$name printed [llength $values] times (exit [dict get $result code], [string trim [dict get $result stderr]])"
    }
    return [lindex $values 0]
}

proc figures {result name} {
    set values {}
    foreach {key value} [dict get $result figures] {
        if {$key eq $name} {
            lappend values $value
        }
    }
    return $values
}

# Report the expected value when within tolerance, and the actual value otherwise.
proc near {actual expected tolerance} {
    if {[string is double -strict $actual] && abs($actual - $expected) <= $tolerance} {
        return $expected
    }
    return "$actual (wanted $expected within $tolerance)"
}

proc near_angle {actual expected tolerance} {
    if {[string is double -strict $actual]
            && abs(fmod($actual - $expected + 540.0, 360.0) - 180.0) <= $tolerance} {
        return $expected
    }
    return "$actual (wanted $expected within $tolerance degrees)"
}

# Describe a failed run, or "failed cleanly" when it exits 1 with one message and no figure.
proc failure {result pattern} {
    set problems {}
    if {[dict get $result code] ne "1"} {
        lappend problems "exit [dict get $result code]"
    }
    set message [string trim [dict get $result stderr]]
    if {[llength [split $message \n]] != 1 || ![string match "amalock_measure: *" $message]} {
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

# Phase bench

set phase_early [clock_bench phase_early phases [grid_phases 30.0 {0 0 0 -2 0 0 0 0}]]
set early [run_measure [list phase --file $phase_early --vdd 1.8]]

test phase-1.1 {phases of a known grid with output 3 early by 2 degrees} -body {
    lmap k {0 1 2 3 4 5 6 7} expected {30 75 120 163 210 255 300 345} {
        near [figure $early phase${k}_deg] $expected 0.01
    }
} -result {30 75 120 163 210 255 300 345}

test phase-1.2 {error of output 3 is 1.75 degrees after the grid fit} -body {
    near [figure $early error_deg] 1.75 0.01
} -result 1.75

test phase-1.3 {split is even minus odd} -body {
    near [figure $early split_deg] 0.5 0.01
} -result 0.5

test phase-1.4 {every figure is printed, duty once per output and per driver} -body {
    lmap name {phase0_deg phase7_deg error_deg split_deg drift_deg duty_pct inj_duty_pct idd_ma plate_max_v plate_min_v breaker_fires} {
        llength [figures $early $name]
    }
} -result {1 1 1 1 1 8 4 1 1 1 1}

test phase-1.5 {a breaker that never fires counts zero} -body {
    figure $early breaker_fires
} -result 0

set worst_first [clock_bench worst_first phases [grid_phases 30.0 {0 2.5 0 0 0 0 -1 0}]]
set worst_last [clock_bench worst_last phases [grid_phases 30.0 {0 1 0 0 0 0 -2.5 0}]]

test phase-2.1 {largest error on output 1} -body {
    near [figure [run_measure [list phase --file $worst_first --vdd 1.8]] error_deg] 2.3125 0.01
} -result 2.3125

test phase-2.2 {largest error on output 6} -body {
    near [figure [run_measure [list phase --file $worst_last --vdd 1.8]] error_deg] 2.3125 0.01
} -result 2.3125

set even_late [clock_bench even_late phases [grid_phases 100.0 {1 0 1 0 1 0 1 0}]]

test phase-3.1 {even outputs late by 1 degree give a split of +1 and an error of 0.5} -body {
    set result [run_measure [list phase --file $even_late --vdd 1.8]]
    list [near [figure $result split_deg] 1.0 0.01] [near [figure $result error_deg] 0.5 0.01]
} -result {1.0 0.5}

# Slow edges make the duty and the phase depend on the VDD/2 threshold
set duty_split [clock_bench duty_split edge 200e-12 phases [grid_phases 30.0 {0 0 0 0 0 0 0 0}] \
    duty {0.4 0.4 0.4 0.4 0.6 0.6 0.6 0.6}]
set duty_result [run_measure [list phase --file $duty_split --vdd 1.8]]

test phase-4.1 {duty of 40 and 60 percent, in output order} -body {
    lmap value [figures $duty_result duty_pct] expected {40 40 40 40 60 60 60 60} {
        near $value $expected 0.02
    }
} -result {40 40 40 40 60 60 60 60}

test phase-4.2 {phase is taken on rising edges whatever the duty} -body {
    list [near [figure $duty_result phase0_deg] 30 0.01] [near [figure $duty_result phase7_deg] 345 0.01] \
        [near [figure $duty_result error_deg] 0 0.01]
} -result {30 345 0}

set duty_ends [clock_bench duty_ends phases [grid_phases 30.0 {0 0 0 0 0 0 0 0}] \
    duty {0.6 0.5 0.5 0.5 0.5 0.5 0.5 0.4}]

test phase-4.3 {duty of 60 percent first and 40 percent last} -body {
    set values [figures [run_measure [list phase --file $duty_ends --vdd 1.8]] duty_pct]
    list [near [lindex $values 0] 60 0.02] [near [lindex $values 7] 40 0.02]
} -result {60 40}

set inj_first [clock_bench inj_first phases [grid_phases 30.0 {0 0 0 0 0 0 0 0}] inj_duty {0.46 0.5 0.5 0.53}]
set inj_last [clock_bench inj_last phases [grid_phases 30.0 {0 0 0 0 0 0 0 0}] inj_duty {0.53 0.5 0.5 0.46}]

test phase-4.4 {injection duty of 46 and 53 percent, in driver order} -body {
    lmap value [figures [run_measure [list phase --file $inj_first --vdd 1.8]] inj_duty_pct] expected {46 50 50 53} {
        near $value $expected 0.02
    }
} -result {46 50 50 53}

test phase-4.5 {injection duty of 53 percent first and 46 percent last} -body {
    lmap value [figures [run_measure [list phase --file $inj_last --vdd 1.8]] inj_duty_pct] expected {53 50 50 46} {
        near $value $expected 0.02
    }
} -result {53 50 50 46}

test phase-4.7 {three breaker pulses count three, one of them before EN} -body {
    set path [clock_bench fired phases [grid_phases 30.0 {0 0 0 0 0 0 0 0}] fires {3e-9 12.2e-9 30.5e-9}]
    figure [run_measure [list phase --file $path --vdd 1.8]] breaker_fires
} -result 3

test phase-4.8 {a phase bench without the breaker output fails} -body {
    set path [clock_bench fire_missing phases [grid_phases 30.0 {0 0 0 0 0 0 0 0}] \
        names {time v(ckp) v(ckn) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) idd v(plate)
            v(inj0) v(inj2) v(inj4) v(inj6) v(drv0)}]
    failure [run_measure [list phase --file $path --vdd 1.8]] "*fire*"
} -result {failed cleanly}

test phase-4.6 {a phase bench without the injection nets fails} -body {
    set path [clock_bench inj_missing phases [grid_phases 30.0 {0 0 0 0 0 0 0 0}] \
        names {time v(ckp) v(ckn) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) idd v(plate)
            v(inj0) v(inj2) v(inj4) v(drv3) v(fire)}]
    failure [run_measure [list phase --file $path --vdd 1.8]] "*inj6*"
} -result {failed cleanly}

test phase-5.1 {supply current is a time average: 3.2 mA plus 10 mA spikes of 20 ps half width} -body {
    near [figure $early idd_ma] 3.4 0.005
} -result 3.4

test phase-5.2 {plate extremes over the last 16 cycles only} -body {
    list [near [figure $early plate_max_v] 1.35 0.002] [near [figure $early plate_min_v] 0.45 0.002]
} -result {1.35 0.45}

set locked_phase [clock_bench locked_phase phases [grid_phases 10.0 {0 0 0 0 0 0 0 0}]]

test phase-5.3 {locked outputs give no drift} -body {
    expr {[figure [run_measure [list phase --file $locked_phase --vdd 1.8]] drift_deg] < 0.01}
} -result 1

# Phase wrap
set jitter_phases [lreplace [grid_phases 0.0 {0 0 0 0 0 0 0 0}] 0 0 {jitter_phase 0.0 0.3}]
set wrap_jitter [clock_bench wrap_jitter phases $jitter_phases]
set wrap_result [run_measure [list phase --file $wrap_jitter --vdd 1.8]]

test phase-6.1 {output 0 alternating 0.3 degrees either side of 0 reads 0.3, not 180.3} -body {
    near_angle [figure $wrap_result phase0_deg] 0.3 0.01
} -result 0.3

test phase-6.2 {the same output shows no drift after unwrapping} -body {
    expr {[figure $wrap_result drift_deg] < 0.01}
} -result 1

set falling_phases [lreplace [grid_phases 0.0 {0 0 0 0 0 0 0 0}] 0 0 {ramp_phase 1.90625 -0.0625}]
set wrap_falling [clock_bench wrap_falling phases $falling_phases]

# The phase falls through 0 mid-window, and once it is negative an edge counts for the next cycle
test phase-6.3 {output 0 falling through 0 degrees reads near 0 and drifts 2 degrees} -body {
    set result [run_measure [list phase --file $wrap_falling --vdd 1.8]]
    list [near_angle [figure $result phase0_deg] 0.0 0.05] [near [figure $result drift_deg] 2.0 0.01]
} -result {0.0 2.0}

# The edge just past 0 serves both its own cycle and the one before, so the span misses one step
test phase-6.4 {output 0 rising through 0 degrees reads near 0 and drifts 1.875 degrees, not a slip} -body {
    set rising_phases [lreplace [grid_phases 0.0 {0 0 0 0 0 0 0 0}] 0 0 {ramp_phase -1.90625 0.0625}]
    set path [clock_bench wrap_rising phases $rising_phases]
    set result [run_measure [list phase --file $path --vdd 1.8]]
    list [near_angle [figure $result phase0_deg] 0.0 0.05] [near [figure $result drift_deg] 1.875 0.01]
} -result {0.0 1.875}

set near_full [clock_bench near_full phases [grid_phases 359.9 {0 0 0 0 0 0 0 0}] \
    names {time CKP ckn PH0 v(ph1) V(PH2) ph3 ph4 ph5 ph6 ph7 IDD plate INJ0 v(inj2) V(INJ4) inj6 FIRE}]

test phase-6.5 {a grid sitting just under 360 degrees, with mixed column names} -body {
    set result [run_measure [list phase --file $near_full --vdd 1.8]]
    list [near [figure $result phase0_deg] 359.9 0.01] [near [figure $result phase1_deg] 44.9 0.01] \
        [near [figure $result error_deg] 0.0 0.01]
} -result {359.9 44.9 0.0}

# Three record lengths move the window start across the jitter pattern, one of them from a negative
# phase in the first cycle to a positive one just past the last
test phase-6.6 {output 0 jittering 0.01 degrees either side of 0 drifts 0.02 wherever the window starts} -body {
    set phases [lreplace [grid_phases 0.0 {0 0 0 0 0 0 0 0}] 0 0 {pattern_phase 0.0 {0.01 -0.01 -0.01}}]
    lmap stop {40e-9 41e-9 42e-9} {
        set path [clock_bench wrap_jitter_[expr {round($stop * 1e9)}] stop $stop phases $phases]
        set result [run_measure [list phase --file $path --vdd 1.8]]
        list [near_angle [figure $result phase0_deg] 0.0 0.01] [near [figure $result drift_deg] 0.02 0.005]
    }
} -result {{0.0 0.02} {0.0 0.02} {0.0 0.02}}

test phase-6.7 {output 0 locked at 359.99 degrees shows no drift} -body {
    set path [clock_bench wrap_under phases [grid_phases 359.99 {0 0 0 0 0 0 0 0}]]
    set result [run_measure [list phase --file $path --vdd 1.8]]
    list [near [figure $result phase0_deg] 359.99 0.001] [near [figure $result drift_deg] 0.0 0.005]
} -result {359.99 0.0}

test phase-7.1 {phases at 0.92 GHz use the measured input period} -body {
    set path [clock_bench phase_slow period [expr {1.0 / 0.92e9}] phases [grid_phases 30.0 {0 0 0 0 0 0 0 0}]]
    set result [run_measure [list phase --file $path --vdd 1.8]]
    list [near [figure $result phase1_deg] 75 0.01] [near [figure $result phase7_deg] 345 0.01]
} -result {75 345}

# Lock bench

proc lock_bench {name frequency args} {
    clock_bench $name period [expr {1.0 / $frequency}] {*}$args
}

test lock-1.1 {locked at 1.08 GHz} -body {
    set path [lock_bench lock_high 1.08e9 phases [grid_phases 20.0 {0 0 0 0 0 0 0 0}]]
    expr {[figure [run_measure [list lock --file $path --vdd 1.8]] drift_deg] < 0.01}
} -result 1

test lock-1.3 {the lock bench counts breaker firings} -body {
    set path [lock_bench lock_fired 0.92e9 phases [grid_phases 20.0 {0 0 0 0 0 0 0 0}] fires {8e-9 20e-9}]
    figure [run_measure [list lock --file $path --vdd 1.8]] breaker_fires
} -result 2

test lock-1.2 {locked at 0.92 GHz} -body {
    set path [lock_bench lock_low 0.92e9 phases [grid_phases 20.0 {0 0 0 0 0 0 0 0}]]
    expr {[figure [run_measure [list lock --file $path --vdd 1.8]] drift_deg] < 0.01}
} -result 1

# Outputs at 1.035 GHz against 1.08 GHz slip one cycle in 24
proc slipping_rises {input_period ratio} {
    set period [expr {$input_period * $ratio}]
    lmap k {0 1 2 3 4 5 6 7} {
        free_rises [expr {0.3e-9 + (20.0 + 45.0 * $k) / 360.0 * $period}] $period 40e-9 30e-12
    }
}

test lock-2.1 {one slip in 24 cycles counts as 360 degrees} -body {
    set path [lock_bench slip_slow 1.08e9 rises [slipping_rises [expr {1.0 / 1.08e9}] [expr {24.0 / 23.0}]]]
    figure [run_measure [list lock --file $path --vdd 1.8]] drift_deg
} -result 360

test lock-2.2 {an output running one cycle in 24 fast drifts by unwrapping} -body {
    set path [lock_bench slip_fast 1.08e9 rises [slipping_rises [expr {1.0 / 1.08e9}] [expr {24.0 / 25.0}]]]
    set drift [figure [run_measure [list lock --file $path --vdd 1.8]] drift_deg]
    expr {$drift > 400.0 ? "over 400" : $drift}
} -result {over 400}

# Output 0 slips against a locked grid on the others, its edge placed theta degrees after the first
# crossing of the drift window (the last 33 crossings of the record)
proc slipping_output {name ratio theta} {
    set period [expr {1.0 / 1.08e9}]
    set first 0.3e-9
    set stop 40e-9
    set last [expr {int(floor(($stop - $first) / $period))}]
    set anchor [expr {$first + ($last - 32 + $theta / 360.0) * $period}]
    set output_period [expr {$period * $ratio}]
    set start [expr {$anchor - floor(($anchor - 0.1e-9) / $output_period) * $output_period}]
    set rises [list [free_rises $start $output_period $stop 30e-12]]
    foreach phase_of [lrange [grid_phases 20.0 {0 0 0 0 0 0 0 0}] 1 end] {
        lappend rises [locked_rises $first $period $stop 30e-12 $phase_of]
    }
    return [lock_bench $name 1.08e9 rises $rises]
}

test lock-2.3 {output 0 one cycle in 24 slow reads 360 at any phase at the window start} -body {
    lmap theta {-0.01 0.0 0.01 90.0 180.0 270.0} {
        set path [slipping_output slip_slow_[expr {round($theta * 100)}] [expr {24.0 / 23.0}] $theta]
        figure [run_measure [list lock --file $path --vdd 1.8]] drift_deg
    }
} -result {360 360 360 360 360 360}

test lock-2.4 {output 0 one cycle in 24 fast reads over 400 at any phase at the window start} -body {
    lmap theta {-0.01 0.0 0.01 90.0 180.0 270.0} {
        set path [slipping_output slip_fast_[expr {round($theta * 100)}] [expr {24.0 / 25.0}] $theta]
        set drift [figure [run_measure [list lock --file $path --vdd 1.8]] drift_deg]
        expr {$drift > 400.0 ? "over 400" : $drift}
    }
} -result {{over 400} {over 400} {over 400} {over 400} {over 400} {over 400}}

# The per-cycle phases skip the extra edge, so only the edge count sees it
test lock-2.5 {an extra rising edge on a locked output reads as a slip} -body {
    set period [expr {1.0 / 1.08e9}]
    set rises {}
    foreach phase_of [grid_phases 20.0 {0 0 0 0 0 0 0 0}] {
        lappend rises [locked_rises 0.3e-9 $period 40e-9 30e-12 $phase_of]
    }
    set output_rises [lindex $rises 0]
    set extra [expr {[lindex $output_rises 30] + 0.25 * $period}]
    lset rises 0 [lsort -real [list {*}$output_rises $extra]]
    set path [lock_bench extra_edge 1.08e9 rises $rises]
    figure [run_measure [list lock --file $path --vdd 1.8]] drift_deg
} -result 360

test lock-3.1 {drift on the first output larger than on the last} -body {
    set phases [grid_phases 20.0 {0 0 0 0 0 0 0 0}]
    lset phases 0 {ramp_phase 20.0 0.1}
    lset phases 7 {ramp_phase 335.0 0.05}
    set path [lock_bench drift_first 1.08e9 phases $phases]
    near [figure [run_measure [list lock --file $path --vdd 1.8]] drift_deg] 3.1 0.01
} -result 3.1

test lock-3.2 {drift on the last output larger than on the first} -body {
    set phases [grid_phases 20.0 {0 0 0 0 0 0 0 0}]
    lset phases 0 {ramp_phase 20.0 0.05}
    lset phases 7 {ramp_phase 335.0 0.1}
    set path [lock_bench drift_last 1.08e9 phases $phases]
    near [figure [run_measure [list lock --file $path --vdd 1.8]] drift_deg] 3.1 0.01
} -result 3.1

# Wake-up bench

# Each output settles exponentially to 20 + 45k degrees from EN, early or late so that it stays
# inside one cycle.
proc settling_phase {final amplitude tau enable first period n} {
    set start [expr {$first + $n * $period}]
    return [expr {$final + $amplitude * exp(-($start - $enable) / $tau)}]
}

proc wakeup_case {name amplitudes args} {
    set enable 5.37e-9
    set first 0.3e-9
    set period 1e-9
    set tau 3e-9
    set rises {}
    set expected $enable
    foreach k {0 1 2 3 4 5 6 7} amplitude $amplitudes {
        set final [expr {20.0 + 45.0 * $k}]
        set signed [expr {$k < 4 ? $amplitude : -$amplitude}]
        set phase_of [list settling_phase $final $signed $tau $enable $first $period]
        set output_rises [lmap rise [locked_rises $first $period 60e-9 30e-12 $phase_of] {
            if {$rise < $enable} continue
            set rise
        }]
        lappend rises $output_rises

        # Find the last edge more than 5 degrees off, or else the first edge
        set last [lindex $output_rises 0]
        foreach rise $output_rises {
            set n [expr {int(floor(($rise - $first) / $period))}]
            if {abs([{*}$phase_of $n] - $final) > 5.0} {
                set last $rise
            }
        }
        set expected [expr {max($expected, $last)}]
    }
    set path [clock_bench $name stop 60e-9 enable $enable rises $rises {*}$args]
    return [list $path [expr {1e9 * ($expected - $enable)}]]
}

lassign [wakeup_case wake_second {20 20 120 20 20 60 20 20}] wake_second wake_second_expected
lassign [wakeup_case wake_fifth {20 20 60 20 20 120 20 20}] wake_fifth wake_fifth_expected

test wakeup-1.1 {slowest output is ph2, settling 120 degrees with tau 3 ns} -body {
    near [figure [run_measure [list wakeup --file $wake_second --vdd 1.8]] wake_ns] $wake_second_expected 0.001
} -result $wake_second_expected

test wakeup-1.2 {slowest output is ph5, settling 120 degrees early} -body {
    near [figure [run_measure [list wakeup --file $wake_fifth --vdd 1.8]] wake_ns] $wake_fifth_expected 0.001
} -result $wake_fifth_expected

test wakeup-1.3 {wake time is within one cycle of tau ln(120/5)} -body {
    set wake [figure [run_measure [list wakeup --file $wake_second --vdd 1.8]] wake_ns]
    set bound [expr {3.0 * log(120.0 / 5.0)}]
    expr {$wake > $bound - 1.0 && $wake < $bound + 1.0 ? "within" : "$wake against $bound"}
} -result within

# The latest first edge after EN is ph0's, in the cycle starting at 6.3 ns
test wakeup-1.4 {outputs that never deviate give their first edges} -body {
    set path [lindex [wakeup_case wake_none {0 0 0 0 0 0 0 0}] 0]
    near [figure [run_measure [list wakeup --file $path --vdd 1.8]] wake_ns] [expr {6.3 + 20.0 / 360.0 - 5.37}] 0.001
} -result [expr {6.3 + 20.0 / 360.0 - 5.37}]

test wakeup-2.1 {fewer than 16 cycles after EN fails} -body {
    set path [clock_bench wake_late stop 20e-9 enable 9.5e-9 phases [grid_phases 20.0 {0 0 0 0 0 0 0 0}]]
    failure [run_measure [list wakeup --file $path --vdd 1.8]] "*cycles after EN*"
} -result {failed cleanly}

test wakeup-2.2 {an output that never oscillates fails} -body {
    set path [clock_bench wake_flat stop 60e-9 enable 5.37e-9 flat 4 phases [grid_phases 20.0 {0 0 0 0 0 0 0 0}]]
    failure [run_measure [list wakeup --file $path --vdd 1.8]] "*ph4*"
} -result {failed cleanly}

test wakeup-2.3 {EN that never rises fails} -body {
    failure [run_measure [list wakeup --file $locked_phase --vdd 1.8]] "*no column en*"
} -result {failed cleanly}

# Ready bench

# EN crosses VDD/2 at 5.37 ns in every wake-up case
lassign [wakeup_case ready_late {20 20 120 20 20 60 20 20} ready {50.37e-9}] ready_late ready_late_wake
lassign [wakeup_case ready_early {20 20 120 20 20 60 20 20} ready [list [expr {5.37e-9 + $ready_late_wake * 1e-9 - 2e-9}]]] ready_early ready_early_wake
lassign [wakeup_case ready_glitch {20 20 120 20 20 60 20 20} ready {2e-9 3e-9 48.37e-9 55e-9 57e-9}] ready_glitch

test ready-1.1 {READY 45 ns after EN, after the wake-up} -body {
    set result [run_measure [list ready --file $ready_late --vdd 1.8]]
    list [near [figure $result ready_ns] 45.0 0.001] [near [figure $result wake_ns] $ready_late_wake 0.001] \
        [near [figure $result margin_ns] [expr {45.0 - $ready_late_wake}] 0.001]
} -result [list 45.0 $ready_late_wake [expr {45.0 - $ready_late_wake}]]

test ready-1.2 {READY 2 ns before the wake-up gives a margin of -2 ns} -body {
    near [figure [run_measure [list ready --file $ready_early --vdd 1.8]] margin_ns] -2.0 0.001
} -result -2.0

test ready-1.3 {a READY pulse before EN and a second rise after the first are not counted} -body {
    near [figure [run_measure [list ready --file $ready_glitch --vdd 1.8]] ready_ns] 43.0 0.001
} -result 43.0

test ready-1.4 {file and supply taken from the bench environment} -body {
    file copy -force $ready_late [file join $scratch ready.txt]
    near [figure [run_measure {ready} [list SIGNOFF_DIR $scratch SIGNOFF_VDD 1.8]] ready_ns] 45.0 0.001
} -result 45.0

test ready-2.1 {a wake-up record without READY fails} -body {
    failure [run_measure [list ready --file $wake_second --vdd 1.8]] "*no column ready*"
} -result {failed cleanly}

test ready-2.2 {READY that never rises after EN fails} -body {
    set path [lindex [wakeup_case ready_never {20 20 20 20 20 20 20 20} ready {2e-9}] 0]
    failure [run_measure [list ready --file $path --vdd 1.8]] "*ready never rises*"
} -result {failed cleanly}

test ready-2.3 {outputs that never settle fail as in the wake-up bench} -body {
    set path [clock_bench ready_flat stop 60e-9 enable 5.37e-9 flat 4 phases [grid_phases 20.0 {0 0 0 0 0 0 0 0}] ready {50e-9}]
    failure [run_measure [list ready --file $path --vdd 1.8]] "*ph4*"
} -result {failed cleanly}

test ready-2.4 {a garbled record fails} -body {
    failure [run_measure [list ready --file [file join $cases garbled.txt] --vdd 1.8]] "*line 4*not a number*"
} -result {failed cleanly}

# Pulse bench

# A first wake from power-down, then EN low from 30 to 33 ns; the outputs settle again after 33 ns.
proc pulse_phase {final amplitude tau enable first period n} {
    if {$first + $n * $period < $enable} {
        return $final
    }
    return [settling_phase $final $amplitude $tau $enable $first $period $n]
}

proc pulse_case {name amplitudes} {
    set enable 33.0e-9
    set first 0.3e-9
    set period 1e-9
    set tau 2e-9
    set rises {}
    set expected $enable
    foreach k {0 1 2 3 4 5 6 7} amplitude $amplitudes {
        set final [expr {20.0 + 45.0 * $k}]
        set phase_of [list pulse_phase $final $amplitude $tau $enable $first $period]
        set output_rises [lmap rise [locked_rises $first $period 75e-9 30e-12 $phase_of] {
            if {$rise > 30e-9 && $rise < $enable} continue
            set rise
        }]
        lappend rises $output_rises

        # Find the last edge after the pulse more than 5 degrees off
        foreach rise $output_rises {
            set n [expr {int(floor(($rise - $first) / $period))}]
            if {$rise > $enable && abs([{*}$phase_of $n] - $final) > 5.0} {
                set expected [expr {max($expected, $rise)}]
            }
        }
    }
    set path [clock_bench $name stop 75e-9 enable [list 5e-9 30e-9 $enable] rises $rises]
    return [list $path [expr {1e9 * ($expected - $enable)}]]
}

lassign [pulse_case pulse_third {10 10 90 10 10 40 10 10}] pulse_third pulse_third_expected
lassign [pulse_case pulse_sixth {10 10 40 10 10 10 90 10}] pulse_sixth pulse_sixth_expected

test pulse-1.1 {wake after the pulse is timed from the last EN rise, slowest output ph2} -body {
    if {$pulse_third_expected < 5.0} {
        return "expected wake of $pulse_third_expected ns is too short to tell"
    }
    near [figure [run_measure [list pulse --file $pulse_third --vdd 1.8]] wake_ns] $pulse_third_expected 0.001
} -result $pulse_third_expected

test pulse-1.2 {slowest output ph6} -body {
    near [figure [run_measure [list pulse --file $pulse_sixth --vdd 1.8]] wake_ns] $pulse_sixth_expected 0.001
} -result $pulse_sixth_expected

test pulse-1.3 {the wakeup mode on the same file times from the first EN rise} -body {
    set wake [figure [run_measure [list wakeup --file $pulse_third --vdd 1.8]] wake_ns]
    expr {$wake > $pulse_third_expected + 20.0 ? "from the first rise" : "$wake"}
} -result {from the first rise}

test pulse-2.1 {too few cycles after the last EN rise fails} -body {
    set path [clock_bench pulse_late stop 60e-9 enable {5e-9 40e-9 50e-9} phases [grid_phases 20.0 {0 0 0 0 0 0 0 0}]]
    failure [run_measure [list pulse --file $path --vdd 1.8]] "*cycles after EN*"
} -result {failed cleanly}

# Power-down bench

set powerdown_path [file join $scratch powerdown.txt]
progress "writing powerdown"
set times [time_grid 20e-9]
write_waves $powerdown_path {time v(ckp) idd} [list $times [lrepeat [llength $times] 1.5] [lmap time $times {
    expr {1.5e-6 + 0.4e-6 * sin(2.0 * $pi * $time / 1e-9) + 5e-3 * exp(-$time / 0.5e-9)}
}]]

test powerdown-1.1 {power-down current over the last half, in uA} -body {
    near [figure [run_measure [list powerdown --file $powerdown_path --vdd 1.98]] idd_ua] 1.5 0.002
} -result 1.5

test powerdown-1.2 {file and supply taken from the bench environment} -body {
    set result [run_measure {powerdown} [list SIGNOFF_DIR $scratch SIGNOFF_VDD 1.98]]
    near [figure $result idd_ua] 1.5 0.002
} -result 1.5

# Start-up bench

# Swings of ph0 after EN at 2 ns: partial, full, high without a low, partial after a low, then full
set ring_corners {0.0 0.0 2.1e-9 0.0 2.5e-9 1.2 2.9e-9 0.7 3.3e-9 1.7 3.7e-9 0.5 4.1e-9 1.75
    4.5e-9 0.05 4.9e-9 1.2 5.3e-9 0.1 5.7e-9 1.78 6.1e-9 0.02 6.5e-9 1.79 6.9e-9 0.0}
for {set time 7.3e-9} {$time < 19.9e-9} {set time [expr {$time + 0.8e-9}]} {
    lappend ring_corners $time 1.8 [expr {$time + 0.4e-9}] 0.0
}
set ring_start_expected [expr {6.1 + 0.4 * 0.88 / 1.77 - 2.0}]

proc driver_values {times enable final step tau} {
    lmap time $times {
        expr {$time < $enable ? $final + $step : $final + $step * exp(-($time - $enable) / $tau)}
    }
}

proc startup_bench {name steps {with_enable 1}} {
    global ring_corners
    progress "writing $name"
    set enable 2.0e-9
    set corners [list {*}$ring_corners 1.95e-9 0 2.05e-9 0]
    set times [time_grid 20e-9 [lmap {time value} $corners {set time}]]
    set names {time v(ph0)}
    set columns [list $times [pwl_values $times $ring_corners]]
    foreach k {0 1 2 3} final {0.85 0.9 0.95 0.8} step $steps {
        lappend names v(drv$k)
        lappend columns [driver_values $times $enable $final $step 1e-9]
    }
    if {$with_enable} {
        lappend names v(en)
        lappend columns [pwl_values $times {1.95e-9 0.0 2.05e-9 1.8}]
    }
    set path [file join $::scratch $name.txt]
    write_waves $path $names $columns
    return [list $path $times]
}

lassign [startup_bench start_first {-0.6 0.05 -0.02 0.5}] start_first
lassign [startup_bench start_last {0.5 0.05 -0.02 -0.6}] start_last
set start_result [run_measure [list startup --file $start_first --vdd 1.8]]

test startup-1.1 {ring start is the third full-swing rising edge after EN} -body {
    near [figure $start_result ring_start_ns] $ring_start_expected 0.0005
} -result $ring_start_expected

test startup-1.2 {--add delays the ring start} -body {
    set result [run_measure [list startup --file $start_first --vdd 1.8 --add 0.5e-9]]
    near [figure $result ring_start_ns] [expr {$ring_start_expected + 0.5}] 0.0005
} -result [expr {$ring_start_expected + 0.5}]

test startup-1.3 {--release replaces EN, which may then be missing} -body {
    set path [lindex [startup_bench start_released {-0.6 0.05 -0.02 0.5} 0] 0]
    set result [run_measure [list startup --file $path --vdd 1.8 --release 1.6e-9]]
    near [figure $result ring_start_ns] [expr {$ring_start_expected + 0.4}] 0.0005
} -result [expr {$ring_start_expected + 0.4}]

test startup-2.1 {settling of drv0, the largest step, falling from below} -body {
    near [figure $start_result settle_ns] [expr {log(60.0)}] 0.002
} -result [expr {log(60.0)}]

test startup-2.2 {settling of drv3, the largest step} -body {
    near [figure [run_measure [list startup --file $start_last --vdd 1.8]] settle_ns] [expr {log(60.0)}] 0.002
} -result [expr {log(60.0)}]

test startup-2.3 {drivers that never move report the first sample after EN} -body {
    lassign [startup_bench start_quiet {0 0 0 0}] path times
    set next [lindex $times [lsearch -sorted -real -bisect $times 2.0e-9]+1]
    set settle [figure [run_measure [list startup --file $path --vdd 1.8]] settle_ns]
    set expected [expr {1e9 * ($next - 2.0e-9)}]
    expr {abs($settle - $expected) < 1e-6 ? "first sample after EN" : "$settle against $expected"}
} -result {first sample after EN}

test startup-3.1 {free-running frequency from the last 8 edges} -body {
    near [figure $start_result free_ghz] 1.25 0.0005
} -result 1.25

test startup-4.1 {a ring that never reaches full swing fails} -body {
    set path [file join $scratch start_weak.txt]
    set times [time_grid 20e-9]
    set columns [list $times [lmap time $times {expr {0.9 + 0.6 * sin(2.0 * $pi * $time / 0.8e-9)}}]]
    foreach k {0 1 2 3} {
        lappend columns [lrepeat [llength $times] 0.9]
    }
    lappend columns [pwl_values $times {1.95e-9 0.0 2.05e-9 1.8}]
    write_waves $path {time ph0 drv0 drv1 drv2 drv3 en} $columns
    failure [run_measure [list startup --file $path --vdd 1.8]] "*full-swing*"
} -result {failed cleanly}

test settle-1.1 {driver settling is measured where the ring never starts} -body {
    set settle [figure [run_measure [list settle --file [file join $scratch start_weak.txt] --vdd 1.8]] settle_ns]
    expr {$settle > 0.0 && $settle < 1.0}
} -result 1

test settle-1.2 {settle mode agrees with the startup mode} -body {
    set alone [figure [run_measure [list settle --file $start_first --vdd 1.8]] settle_ns]
    expr {abs($alone - [figure $start_result settle_ns]) < 1e-9}
} -result 1

test settle-1.3 {settle needs the driver columns} -body {
    set path [file join $scratch settle_no_drivers.txt]
    set times [time_grid 5e-9]
    write_waves $path {time en} [list $times [pwl_values $times {1.95e-9 0.0 2.05e-9 1.8}]]
    failure [run_measure [list settle --file $path --vdd 1.8]] "*drv0*"
} -result {failed cleanly}

# Bad inputs

test input-1.1 {missing file} -body {
    failure [run_measure [list phase --file [file join $scratch absent.txt] --vdd 1.8]] "*cannot read*"
} -result {failed cleanly}

test input-1.2 {missing column} -body {
    failure [run_measure [list phase --file [file join $cases missing_column.txt] --vdd 1.8]] "*no column*plate*"
} -result {failed cleanly}

test input-1.3 {garbled number} -body {
    failure [run_measure [list powerdown --file [file join $cases garbled.txt] --vdd 1.8]] "*line 4*not a number*"
} -result {failed cleanly}

test input-1.4 {truncated row} -body {
    failure [run_measure [list powerdown --file [file join $cases truncated.txt] --vdd 1.8]] "*line 6: 3 fields, header has 4*"
} -result {failed cleanly}

test input-1.5 {header only} -body {
    failure [run_measure [list powerdown --file [file join $cases header_only.txt] --vdd 1.8]] "*0 data rows*"
} -result {failed cleanly}

test input-1.6 {NaN} -body {
    failure [run_measure [list powerdown --file [file join $cases nan.txt] --vdd 1.8]] "*NaN*idd*"
} -result {failed cleanly}

test input-1.7 {time running backwards} -body {
    failure [run_measure [list powerdown --file [file join $cases backwards.txt] --vdd 1.8]] "*backwards*"
} -result {failed cleanly}

test input-1.8 {empty file} -body {
    failure [run_measure [list powerdown --file [file join $cases empty.txt] --vdd 1.8]] "*no header*"
} -result {failed cleanly}

test input-2.1 {a flat output in the phase bench} -body {
    set path [clock_bench phase_flat flat 3 phases [grid_phases 30.0 {0 0 0 0 0 0 0 0}]]
    failure [run_measure [list phase --file $path --vdd 1.8]] "*ph3 never rises*"
} -result {failed cleanly}

test input-2.2 {too few input cycles for the drift window} -body {
    set path [clock_bench phase_short stop 25e-9 phases [grid_phases 30.0 {0 0 0 0 0 0 0 0}]]
    failure [run_measure [list lock --file $path --vdd 1.8]] "*32 input cycles need 33*"
} -result {failed cleanly}

test input-3.1 {no supply given} -body {
    failure [run_measure [list powerdown --file $powerdown_path]] "*SIGNOFF_VDD*"
} -result {failed cleanly}

test input-3.2 {no file given} -body {
    failure [run_measure [list powerdown --vdd 1.8]] "*SIGNOFF_DIR*"
} -result {failed cleanly}

test input-3.3 {unknown mode} -body {
    failure [run_measure [list jitter --file $powerdown_path --vdd 1.8]] "*usage*"
} -result {failed cleanly}

test input-3.4 {supply that is not a number} -body {
    failure [run_measure [list powerdown --file $powerdown_path --vdd 1.8V]] "*not a number*"
} -result {failed cleanly}

file delete -force $scratch
cleanupTests
