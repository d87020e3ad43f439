# Tests of the model bench's measurements and of the model in Icarus

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure -verbose bpe {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts model_bench.tcl]
set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] amalock_model_[pid]]
file mkdir $scratch
set pi [expr {acos(-1.0)}]

proc progress {text} {
    puts "  $text"
    flush stdout
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc grid {offset {errors {0 0 0 0 0 0 0 0}}} {
    return [lmap k {0 1 2 3 4 5 6 7} error $errors {expr {fmod($offset + 45.0 * $k + $error + 720.0, 360.0)}}]
}

# Write a wrdata-like file from a header and rows of numbers
proc write_waves {path names rows} {
    set channel [open $path w]
    puts $channel [join $names " "]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.9e $value}] " "]
    }
    close $channel
}

# Grid fit and agreement

progress "grid fit"

test grid-1.1 {an exact grid has no error, wherever it sits} -body {
    set fit [modelbench::grid_fit [grid 350.0]]
    list [near [dict get $fit error] 0.0 1e-9] [near [modelbench::wrap180 [expr {[dict get $fit offset] - 350.0}]] 0.0 1e-9]
} -result {1 1}

test grid-1.2 {one output 4 degrees late: it keeps 3.5, the others -0.5} -body {
    set fit [modelbench::grid_fit [grid 10.0 {0 0 0 4 0 0 0 0}]]
    set deviations [dict get $fit deviations]
    list [near [lindex $deviations 3] 3.5 0.01] [near [lindex $deviations 0] -0.5 0.01] \
        [near [dict get $fit error] 3.5 0.01]
} -result {1 1 1}

test grid-1.3 {even outputs +1, odd -1: split +2, its sign follows the outputs} -body {
    set plus [dict get [modelbench::grid_fit [grid 100.0 {1 -1 1 -1 1 -1 1 -1}]] split]
    set minus [dict get [modelbench::grid_fit [grid 100.0 {-1 1 -1 1 -1 1 -1 1}]] split]
    list [near $plus 2.0 1e-6] [near $minus -2.0 1e-6]
} -result {1 1}

test grid-1.4 {phases across 0/360 fit like any others} -body {
    set fit [modelbench::grid_fit [grid 340.0 {0 0 0 0 0 0 2 0}]]
    near [dict get $fit error] 1.75 0.01
} -result 1

test grid-2.1 {agreement picks the largest difference, in both orders} -body {
    set model [grid 30.0 {1.0 -1.0 1.0 -1.0 1.0 -1.0 1.0 -1.0}]
    set transistors [grid 200.0 {1.0 -1.0 1.0 -1.8 1.0 -1.0 2.2 -1.0}]
    set one [modelbench::agreement $model $transistors]
    set other [modelbench::agreement $transistors $model]
    list [near $one $other 1e-9] [expr {$one > 1.0 && $one < 1.4}]
} -result {1 1}

test grid-2.2 {a split twice as large reads as a difference of half of it} -body {
    set model [grid 0.0 {1 -1 1 -1 1 -1 1 -1}]
    set transistors [grid 0.0 {2 -2 2 -2 2 -2 2 -2}]
    near [modelbench::agreement $model $transistors] 1.0 1e-6
} -result 1

test grid-3.1 {seven phases fail} -body {
    modelbench::grid_fit {0 45 90 135 180 225 270}
} -returnCodes error -match glob -result {a grid fit needs 8 phases*}

test grid-3.2 {a phase that is not a number fails} -body {
    modelbench::grid_fit {0 45 90 135 abc 225 270 315}
} -returnCodes error -match glob -result {phase 'abc' is not a number}

test grid-3.3 {a missing phase figure fails} -body {
    modelbench::phases_of [modelbench::figures "phase0_deg = 1\nphase1_deg = 46\nerror_deg = 2"] "test"
} -returnCodes error -match glob -result {test printed no phase2_deg*}

test grid-3.4 {a garbled phase figure fails} -body {
    set text [join [lmap k {0 1 2 3 4 5 6 7} {set k "phase${k}_deg = [expr {45 * $k}]"}] \n]
    modelbench::phases_of [modelbench::figures [string map {"phase5_deg = 225" "phase5_deg = nan"} $text]] "test"
} -returnCodes error -match glob -result {test printed no phase5_deg}

# Waveform files

progress "waveform files"

test waves-1.1 {a garbled row fails} -body {
    modelbench::read_columns [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*is not a number*}

test waves-1.2 {an empty file fails} -body {
    modelbench::read_columns [file join $cases empty.txt]
} -returnCodes error -match glob -result {*no header line*}

test waves-1.3 {a header alone fails} -body {
    modelbench::read_columns [file join $cases header_only.txt]
} -returnCodes error -match glob -result {*fewer than 2 data rows}

test waves-1.4 {time running backwards fails} -body {
    modelbench::read_columns [file join $cases backwards.txt]
} -returnCodes error -match glob -result {*time goes backwards}

test waves-1.5 {a missing file fails} -body {
    modelbench::read_columns [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {cannot read*}

test waves-1.6 {a missing column fails} -body {
    set waves [modelbench::read_columns [file join $cases missing_column.txt]]
    modelbench::column $waves xcore.inj0 missing_column.txt
} -returnCodes error -match glob -result {*has no column xcore.inj0}

# Crossings, duty and lags

progress "crossings, duty, lags"

# Square wave of period 1 ns, high for the given fraction, delayed by start
proc square {times fraction start vdd} {
    lmap time $times {
        set position [expr {fmod($time - $start + 10e-9, 1e-9) / 1e-9}]
        expr {$position < $fraction ? $vdd : 0.0}
    }
}

set times {}
for {set i 0} {$i <= 20000} {incr i} {
    lappend times [expr {$i * 1e-12}]
}

test edges-1.1 {a 30% wave reads 30%, a 70% one 70%} -body {
    set low [modelbench::duty $times [square $times 0.3 0.1e-9 1.8] 0.9 8 test]
    set high [modelbench::duty $times [square $times 0.7 0.1e-9 1.8] 0.9 8 test]
    list [near $low 30.0 0.2] [near $high 70.0 0.2]
} -result {1 1}

test edges-1.2 {lags of edges 125 ps after each crossing read 45 degrees} -body {
    set edges [modelbench::crossings $times [square $times 0.5 0.125e-9 1.8] 0.9 rise]
    set lags [modelbench::cycle_lags $edges 1e9 5 10 test]
    list [llength $lags] [near [lindex $lags 0] 45.0 0.5] [near [lindex $lags end] 45.0 0.5]
} -result {5 1 1}

test edges-1.3 {a wave that never rises fails its duty} -body {
    modelbench::duty $times [lmap time $times {expr {0.0}}] 0.9 8 flat
} -returnCodes error -match glob -result {flat has 0 rising edges*}

# Lock time constant

progress "lock time constant"

test lock-1.1 {an exponential of 1 ns reads 1 ns, one of 2 ns reads 2 ns} -body {
    set result {}
    foreach tau {1e-9 2e-9} {
        set cycle_times {}
        set errors {}
        for {set n 0} {$n < 30} {incr n} {
            lappend cycle_times [expr {$n * 1e-9}]
            lappend errors [expr {-60.0 * exp(-$n * 1e-9 / $tau)}]
        }
        lappend result [near [modelbench::lock_time_constant $cycle_times $errors] $tau [expr {0.01 * $tau}]]
    }
    set result
} -result {1 1}

test lock-1.2 {a growing error fails} -body {
    modelbench::lock_time_constant {0 1e-9 2e-9 3e-9 4e-9} {1 2 4 8 16}
} -returnCodes error -match glob -result {*does not decay*}

test lock-1.3 {two usable cycles fail} -body {
    modelbench::lock_time_constant {0 1e-9 2e-9 3e-9} {90 60 10 0.1}
} -returnCodes error -match glob -result {*its fit needs 3}

# Front end and free-running core

progress "front end and free-running core"

test front-1.1 {drivers 200 ps behind their inputs with 52% duty} -body {
    set rows {}
    foreach time $times {
        set phase [expr {2.0 * $pi * 1e9 * $time}]
        set row [list $time [expr {1.5 + 0.2 * sin($phase)}] [expr {1.5 - 0.2 * sin($phase)}]]
        foreach shift {0 90 180 270} {
            lappend row [expr {1.5 + 0.1 * sin($phase - $shift * $pi / 180.0)}]
        }
        foreach source {180 270 0 90} {
            set start [expr {$source / 360.0 * 1e-9 + 200e-12}]
            set position [expr {fmod($time - $start + 10e-9, 1e-9) / 1e-9}]
            lappend row [expr {$position < 0.52 ? 1.8 : 0.0}]
        }
        lappend rows $row
    }
    set path [file join $scratch front.txt]
    write_waves $path {time v(ckp) v(ckn) v(q0) v(q90) v(q180) v(q270) v(inj0) v(inj2) v(inj4) v(inj6)} $rows
    set front [modelbench::front_figures $path 1.8 1e9]
    list [near [dict get $front driver_delay_s] 200e-12 2e-12] [near [dict get $front driver_duty_pct] 52.0 0.3] \
        [string match "pwl(0 *) r=0" [dict get $front q0_wave]] [near [dict get $front q90_mean] 1.5 0.01]
} -result {1 1 1 1}

test free-1.1 {a 1.1 GHz PH0 reads 1.1 GHz, with its code} -body {
    set rows {}
    foreach time $times {
        set position [expr {fmod($time * 1.1e9, 1.0)}]
        lappend rows [list $time 1.8 0.0 2.0 [expr {$position < 0.5 ? 1.8 : 0.0}]]
    }
    set path [file join $scratch free.txt]
    write_waves $path {time v(en) v(nbias_inj_bias) code v(ph0)} $rows
    set free [modelbench::free_figures $path 1.8]
    list [near [dict get $free free_hz] 1.1e9 1e6] [dict get $free free_code]
} -result {1 2}

test free-1.2 {a ring that does not run fails} -body {
    set path [file join $scratch dead.txt]
    write_waves $path {time v(en) v(nbias_inj_bias) code v(ph0)} [lmap time $times {list $time 1.8 0.0 2.0 0.0}]
    modelbench::free_figures $path 1.8
} -returnCodes error -match glob -result {*the ring is not running}

# Clock with 30 ps edges, rising through VDD/2 at whole cycles, so that sampling
# does not quantise its edges
proc clock_wave {cycle} {
    set slope [expr {10.0 * sin(2.0 * acos(-1.0) * $cycle)}]
    return [expr {0.9 * (1.0 + max(-1.0, min(1.0, $slope)))}]
}

test inject-1.1 {a core with a 2-degree split and a 2 ns lock reads both} -body {
    set rows {}
    set deviations {1 -1 1 -1 1 -1 1 -1}
    for {set i 0} {$i <= 25000} {incr i} {
        set time [expr {$i * 2e-12}]
        set error [expr {$time < 25e-9 ? 50.0 : 50.0 * exp(-($time - 25e-9) / 2e-9)}]
        set row [list $time [expr {$time > 1e-9 ? 1.8 : 0.0}] [expr {$time > 10e-9 ? 1.2 : 0.0}] 2.0]
        foreach k {0 1 2 3 4 5 6 7} deviation $deviations {
            set cycle [expr {$time * 1e9 - (100.0 + 45.0 * $k + $deviation + $error) / 360.0}]
            lappend row [clock_wave $cycle]
        }
        foreach k {0 2 4 6} {
            lappend row [expr {fmod($time * 1e9, 1.0) < 0.5 ? 1.8 : 0.0}]
        }
        lappend rows $row
    }
    set path [file join $scratch core.txt]
    write_waves $path {time v(en) v(nbias_inj_bias) code v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
        v(xcore.inj0) v(xcore.inj2) v(xcore.inj4) v(xcore.inj6)} $rows
    set core [modelbench::inject_figures $path 1.8 1e9 0.99e9 25e-9]
    list [near [dict get $core core_split_deg] 2.0 0.05] [near [dict get $core odd_delay_s] [expr {43.0 / 360e9}] 0.2e-12] \
        [near [dict get $core lock_tau_s] 2e-9 0.1e-9] [near [dict get $core core_deviation3_deg] -1.0 0.05] \
        [near [dict get $core inj_delay_s] 9e-9 0.01e-9] [near [dict get $core core_duty_pct] 50.0 0.2]
} -result {1 1 1 1 1 1}

test inject-1.2 {a core that still drifts fails} -body {
    set rows {}
    for {set i 0} {$i <= 25000} {incr i} {
        set time [expr {$i * 2e-12}]
        set row [list $time [expr {$time > 1e-9 ? 1.8 : 0.0}] [expr {$time > 10e-9 ? 1.2 : 0.0}] 2.0]
        foreach k {0 1 2 3 4 5 6 7} {
            set cycle [expr {$time * 0.99e9 - 45.0 * $k / 360.0}]
            lappend row [expr {$cycle - floor($cycle) < 0.5 ? 1.8 : 0.0}]
        }
        lappend row 0 0 0 0
        lappend rows $row
    }
    set path [file join $scratch drifting.txt]
    write_waves $path {time v(en) v(nbias_inj_bias) code v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
        v(xcore.inj0) v(xcore.inj2) v(xcore.inj4) v(xcore.inj6)} $rows
    modelbench::inject_figures $path 1.8 1e9 0.99e9 25e-9
} -returnCodes error -match glob -result {*the core is not locked}

# Filter poles and the parameter file

progress "filter poles and parameter file"

test filter-1.1 {4 kohm and 57 fF give a 0.698 GHz pole} -body {
    set devices {}
    set values [dict create]
    foreach name {q0 q90 q180 q270} lag {10 100 190 280} {
        dict set values gain_$name 0.25
        dict set values lag_$name $lag
    }
    set index 0
    foreach stage {1 2 3} capacitance {57e-15 40e-15 27e-15} {
        foreach copy {0 1 2 3} {
            lappend devices [list r $stage model 1 1] [list c $stage model 1 1]
            dict set values ohm_$index 4000.0
            dict set values farad_[expr {$index + 1}] $capacitance
            incr index 2
        }
    }
    set filter [modelbench::filter_figures $values $devices 1e9]
    list [near [dict get $filter ppf_pole1_hz] 0.698e9 1e6] [near [dict get $filter ppf_pole3_hz] 1.474e9 2e6] \
        [near [dict get $filter ppf_lag90_deg] 100.0 1e-9]
} -result {1 1 1}

test filter-1.2 {a netlist without the filter fails} -body {
    modelbench::filter_devices ".subckt amalock_ring a b\n.ends"
} -returnCodes error -match glob -result {*has no amalock_ppf}

test params-1.1 {a missing parameter fails} -body {
    modelbench::parameter_text [dict create fin_hz 1e9] {}
} -returnCodes error -match glob -result {no value for model parameter band_code}

# Deck text

progress "deck text"

test deck-1.1 {the deck's own copies of the bench's cells are dropped} -body {
    set lines [list ".subckt amalock_core a b" "x1 a b amalock_ring" ".ends" ".subckt amalock a" "x2 a amalock_core" ".ends amalock" "v1 a 0 1"]
    modelbench::drop_subcircuits $lines {amalock_core amalock_ring}
} -result {{.subckt amalock a} {x2 a amalock_core} {.ends amalock} {v1 a 0 1}}

test deck-1.2 {ngspice errors are found} -body {
    llength [modelbench::spice_errors "Note: fine\nError: unknown subckt: x1\nerror_deg = 2\ndoAnalyses: TRAN:  Timestep too small"]
} -result 2

# Model in Icarus

progress "model in Icarus"

set model_folder [file join $scratch model]
file mkdir $model_folder

test model-1.1 {the model compiles, runs on its defaults and prints its figures} -body {
    set output [modelbench::run_model $model_folder {} {+stop_ns=80}]
    set values [modelbench::figures $output]
    set phases [modelbench::phases_of $values "the model"]
    modelbench::need $values {error_deg split_deg wake_ns locked} "the model"
    list [llength $phases] [expr {[dict get $values error_deg] < 10.0}] [dict get $values locked]
} -result {8 1 1}

test model-1.2 {an unknown parameter stops the model} -body {
    set path [file join $scratch bad.params]
    modelbench::write_text $path "# test\nfin_hz 1e9\nring_gain 3\n"
    modelbench::run_model $model_folder $path
} -returnCodes error -match glob -result {*unknown parameter 'ring_gain'*}

test model-1.3 {a garbled line stops the model} -body {
    set path [file join $scratch garbled.params]
    modelbench::write_text $path "fin_hz one\n"
    modelbench::run_model $model_folder $path
} -returnCodes error -match glob -result {*is not 'name value'*}

test model-1.4 {a missing parameter file stops the model} -body {
    modelbench::run_model $model_folder [file join $scratch none.params]
} -returnCodes error -match glob -result {*cannot read*}

test model-1.5 {detuned beyond the lock range, the model says so and never locks} -body {
    set path [file join $scratch detuned.params]
    modelbench::write_text $path "fin_hz 1.5e9\n"
    set output [modelbench::run_model $model_folder $path {+stop_ns=60}]
    list [string match "*will not lock*" $output] [dict get [modelbench::figures $output] locked]
} -result {1 0}

file delete -force $scratch
cleanupTests
