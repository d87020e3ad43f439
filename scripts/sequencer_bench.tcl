# READY sequencer benches in Icarus Verilog

set root [file dirname [file dirname [file normalize [info script]]]]
set model [file join $root model amalock_model.sv]
set sequencer [file join $root rtl amalock_ready.sv]
set benches [file join $root rtl tb]

proc fail {message} {
    puts stderr "sequencer_bench: $message"
    exit 1
}

proc progress {text} {
    puts "sequencer_bench: $text"
    flush stdout
}

# Read options
foreach {flag value} $argv {
    switch -- $flag {
        --model { set model [file normalize $value] }
        --dir { set work $value }
        default { fail "unknown option $flag (--model FILE, --dir DIR)" }
    }
}
if {![info exists work]} {
    if {[info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join $root build sequencer]
    }
}
file mkdir $work

# Run one tool, echo its log and fail on a non-zero exit
proc run {what args} {
    progress $what
    set failed [catch {exec {*}$args 2>@1} output details]
    foreach line [split $output \n] {
        if {$line ne "" && ![regexp {^\S+ = \S+$} $line]} {
            puts "  $line"
        }
    }
    if {$failed} {
        fail "$what failed: [lindex [dict get $details -errorcode] end]"
    }
    return $output
}

# Pick exactly one figure out of a bench's output
proc figure {output name} {
    set values [regexp -all -inline -line "^$name = (\\d+)\$" $output]
    if {[llength $values] != 2} {
        fail "expected one '$name = N' line, found [expr {[llength $values] / 2}]"
    }
    return [lindex $values 1]
}

foreach path [list $sequencer $model [file join $benches sequencer_tb.sv] [file join $benches reset_tb.sv]] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# Bench around the model
set image [file join $work sequencer_tb.vvp]
file delete $image
run "compiling sequencer_tb" iverilog -g2012 -Wall -Wno-timescale -s sequencer_tb -o $image \
    $sequencer $model [file join $benches sequencer_tb.sv]
set output [run "running sequencer_tb" vvp -n $image]
set failures [figure $output failures]

# Reset test
set image [file join $work reset_tb.vvp]
file delete $image
run "compiling reset_tb" iverilog -g2012 -Wall -Wno-timescale -s reset_tb -o $image \
    $sequencer [file join $benches reset_tb.sv]
set output [run "running reset_tb" vvp -n $image]
set unknown [figure $output unknown_outputs]

puts "failures = $failures"
puts "unknown_outputs = $unknown"
