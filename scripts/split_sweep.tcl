# Amalock even/odd split against the band code

source [file join [file dirname [file normalize [info script]]] band_sweep.tcl]

namespace eval band {
    variable template [file join $root benches phase.sp]
    variable build [file join $root build split]
    variable cells {amalock_bias amalock_inbuf amalock_ppf amalock_injdrv amalock_ring amalock_bandcap amalock_outbuf}
    variable corners {
        tt      {section tt res nom  cap nom  temp 27  vdd 1.8  skew 0}
        ss_cold {section ss res high cap high temp -40 vdd 1.62 skew -1}
        ff_hot  {section ff res low  cap low  temp 85  vdd 1.98 skew 1}
    }
    variable stop_time 80e-9
}

# Add the leaf cells and force the code after the bench's own band table
proc band::write_deck {folder corner code} {
    variable template
    variable root
    variable cells
    variable corners
    set channel [open $template r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end-1] \n]]
    set header [model_header $corner $code]
    lappend header ".param skew=[dict get $corners $corner skew]"
    foreach cell $cells {
        lappend header ".include [file join $root build netlist $cell.spice]"
    }
    set forced [list ".param band_base=$code" ".param band_per_volt=0" ".param band_per_kelvin=0" ".param band_per_volt_kelvin=0" ".end"]
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [list [lindex $lines 0] {*}$header $body {*}$forced] \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"

    # Run in the kit's compatibility mode, as the benches under signoff do
    puts $channel "set ngbehavior=hsa"
    close $channel
}

proc band::measure {folder corner} {
    variable corners
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    if {[regexp -line -nocase {^.*(error|timestep too small|singular matrix).*$} $log line]} {
        error "ngspice reported: [string trim $line]"
    }
    set path [file join $folder phase.txt]
    set figures [amalock::phase_figures [amalock::read_waves $path] $path \
        [dict get $corners $corner vdd] {mode phase}]
    set result [dict create]
    foreach {name value} $figures {
        dict lappend result $name $value
    }
    return [list $result {} ok]
}

proc band::record {corner code figures current status seconds} {
    variable results
    variable finished
    variable codes
    variable corners
    incr finished
    dict set results $corner $code [dict create figures $figures status $status frequency x]
    set total [expr {[llength $codes] * [dict size $corners]}]
    if {$figures ne ""} {
        set text [format "split %+.2f deg, error %.2f deg, drift %.3f deg" [dict get $figures split_deg] \
            [dict get $figures error_deg] [dict get $figures drift_deg]]
    } else {
        dict set results $corner $code frequency {}
        set text $status
    }
    say [format "done %d/%d %s code %d: %s (%.0f s)" $finished $total $corner $code $text $seconds]
}

proc band::write_table {} {
    variable build
    variable results
    variable corners
    variable codes
    set path [file join $build table.csv]
    set channel [open $path w]
    puts $channel "corner,code,split_deg,error_deg,drift_deg,inj_duty_pct,status"
    dict for {corner setting} $corners {
        foreach code $codes {
            set result [dict get $results $corner $code]
            set figures [dict get $result figures]
            if {$figures eq ""} {
                puts $channel "$corner,$code,,,,,\"[string map {\" '} [dict get $result status]]\""
                continue
            }
            set duty [join [lmap value [dict get $figures inj_duty_pct] {format %.2f $value}] " "]
            puts $channel [format "%s,%d,%.3f,%.3f,%.4f,%s,ok" $corner $code [dict get $figures split_deg] \
                [dict get $figures error_deg] [dict get $figures drift_deg] $duty]
        }
    }
    close $channel
    say "wrote $path"
}

proc band::report {} {
    variable results
    variable corners
    variable codes
    puts ""
    puts "Even/odd split and phase error against the band code (deg), full chain, schematic"
    set header [format "%-5s" code]
    foreach corner [dict keys $corners] {
        append header [format "  %16s %7s" "$corner split" error]
    }
    puts $header
    foreach code $codes {
        set row [format "%-5d" $code]
        foreach corner [dict keys $corners] {
            set figures [dict get $results $corner $code figures]
            if {$figures eq ""} {
                append row [format "  %16s %7s" none none]
            } else {
                append row [format "  %16.2f %7.2f" [dict get $figures split_deg] [dict get $figures error_deg]]
            }
        }
        puts $row
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {band::main $argv} status]} {
        puts stderr "split: $status"
        exit 1
    }
    exit $status
}
