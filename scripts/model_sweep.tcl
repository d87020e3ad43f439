# Amalock model sweeps

source [file join [file dirname [file normalize [info script]]] model_bench.tcl]

namespace eval sweep {
    variable root $modelbench::root
    variable build [file join $root build model_sweep]
    variable jobs 2
    variable frequencies {0.85e9 0.875e9 0.9e9 0.925e9 0.95e9 0.975e9 1.0e9 1.025e9 1.05e9 1.075e9 1.1e9 1.125e9 1.15e9}
    variable codes {0 1 2 3 4 5 6 7}
    variable offsets 16
}

proc sweep::say {message} {
    puts "sweep: $message"
    flush stdout
}

# Run model cases, a few at once: each case is {key arguments}
proc sweep::run_cases {compiled cases} {
    variable jobs
    set results [dict create]
    set running {}
    set queue $cases
    while {[llength $queue] > 0 || [llength $running] > 0} {
        while {[llength $running] < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue case]
            lassign $case key arguments
            set channel [open [list | vvp -n $compiled {*}$arguments 2>@1] r]
            lappend running [list $channel $key]
        }

        # Wait for the oldest run
        set running [lassign $running job]
        lassign $job channel key
        set output [read $channel]
        if {[catch {close $channel} message]} {
            dict set results $key [dict create failed "the model stopped: [string trim $message]"]
            continue
        }
        set values [modelbench::figures $output]
        if {[regexp -line {^.*ERROR.*$} $output line]} {
            dict set values failed [string trim $line]
        }
        dict set results $key $values
    }
    return $results
}

proc sweep::cell {values name format} {
    if {[dict exists $values failed]} {
        return "fails"
    }
    if {![dict exists $values locked] || [dict get $values locked] != 1} {
        return "no lock"
    }
    if {![dict exists $values $name]} {
        return "none"
    }
    return [format $format [dict get $values $name]]
}

proc sweep::main {arguments} {
    variable root
    variable build
    variable frequencies
    variable codes
    variable offsets

    # Parameter files by corner; without any, the model's own defaults stand for tt
    set corners [dict create]
    if {[llength $arguments] == 0} {
        dict set corners tt {}
    }
    foreach argument $arguments {
        if {![regexp {^(\w+)=(.+)$} $argument -> corner path]} {
            modelbench::fail "usage: model_sweep.tcl ?CORNER=PARAMETER_FILE ...?"
        }
        if {![file readable $path]} {
            modelbench::fail "cannot read $path"
        }
        dict set corners $corner [file normalize $path]
    }

    file mkdir $build
    set compiled [file join $build amalock_model.vvp]
    set sources [list [file join $root model amalock_model_tb.sv] [file join $root model amalock_model.sv]]
    if {[catch {exec iverilog -g2012 -o $compiled {*}$sources 2>@1} message]} {
        modelbench::fail "iverilog failed: $message"
    }

    set csv [open [file join $build sweep_[join [dict keys $corners] _].csv] w]
    puts $csv "corner,sweep,code,fin_ghz,en_ns,error_deg,split_deg,wake_ns,locked,failure"
    dict for {corner path} $corners {
        set base [expr {$path eq "" ? {} : [list +amalock_params=$path]}]

        # Phase error against the input frequency at every code
        set cases {}
        foreach code $codes {
            foreach frequency $frequencies {
                lappend cases [list [list $code $frequency] [list {*}$base +band_code=$code +fin_hz=$frequency +stop_ns=200]]
            }
        }
        say "$corner: [llength $cases] runs of phase error against frequency"
        set results [run_cases $compiled $cases]
        puts "\n$corner: phase error (deg) against input frequency (GHz) and band code"
        puts [format "%-6s %s" code [join [lmap frequency $frequencies {format %8.3f [expr {$frequency * 1e-9}]}] ""]]
        foreach code $codes {
            set row [lmap frequency $frequencies {format %8s [cell [dict get $results [list $code $frequency]] error_deg %.2f]}]
            puts [format "%-6s %s" $code [join $row ""]]
        }
        dict for {key values} $results {
            lassign $key code frequency
            puts $csv [join [list $corner frequency $code [expr {$frequency * 1e-9}] 5.0 \
                [cell $values error_deg %.4f] [cell $values split_deg %.4f] [cell $values wake_ns %.3f] \
                [expr {[dict exists $values locked] ? [dict get $values locked] : ""}] \
                [expr {[dict exists $values failed] ? [dict get $values failed] : ""}]] ,]
        }

        # Lock time against the EN phase within one input period
        set cases {}
        for {set k 0} {$k < $offsets} {incr k} {
            set en [expr {5000.0 + 1000.0 * $k / $offsets}]
            lappend cases [list $en [list {*}$base +en_ps=$en +stop_ns=200]]
        }
        say "$corner: [llength $cases] runs of lock time against EN phase"
        set results [run_cases $compiled $cases]
        puts "\n$corner: wake-up (ns) against EN time (ns) at the corner's code and 1.0 GHz"
        dict for {en values} $results {
            puts [format "  EN %.4f ns: %s" [expr {$en / 1000.0}] [cell $values wake_ns %.2f]]
            puts $csv [join [list $corner en {} 1.0 [expr {$en / 1000.0}] [cell $values error_deg %.4f] \
                [cell $values split_deg %.4f] [cell $values wake_ns %.3f] \
                [expr {[dict exists $values locked] ? [dict get $values locked] : ""}] \
                [expr {[dict exists $values failed] ? [dict get $values failed] : ""}]] ,]
        }
    }
    close $csv
    say "table in [file join $build sweep_[join [dict keys $corners] _].csv]"
}

if {[catch {sweep::main $argv} message]} {
    puts stderr "sweep: FAILED: $message"
    exit 1
}
