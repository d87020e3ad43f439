# Capacitance match of the extracted core

namespace eval corecaps {
    variable groups {
        node_cap_spread_pct {R0 R1 R2 R3 R4 R5 R6 R7}
        inj_cap_spread_pct {INJ0 INJ2 INJ4 INJ6}
    }
    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18 "" 1.0}
}

proc corecaps::fail {message} {
    return -code error -errorcode CORECAPS $message
}

# Convert a SPICE value with an optional scale suffix to farads
proc corecaps::farads {text} {
    variable scales
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumak]?)f?$} $text -> mantissa suffix]} {
        fail "bad capacitor value '$text'"
    }
    if {$suffix eq "meg"} {
        return [expr {$mantissa * 1e6}]
    }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}

# Sum every capacitor on each net of a flat netlist
proc corecaps::net_totals {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Join continuation lines before parsing
    regsub -all {\n\+} $text " " text
    set totals [dict create]
    set count 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4 || ![string match -nocase {c*} [lindex $fields 0]]} {
            continue
        }
        lassign $fields name first second value
        if {[string match -nocase {*=*} $value]} {
            fail "capacitor $name has no plain value"
        }
        set farads [farads $value]
        if {$farads < 0.0} {
            fail "capacitor $name is negative"
        }
        set first [string toupper $first]
        set second [string toupper $second]
        if {$first eq $second} {
            continue
        }
        foreach net [list $first $second] {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $farads}]
        }
        incr count
    }
    if {$count == 0} {
        fail "no capacitors in $path"
    }
    return $totals
}

# Largest deviation from the group mean, in percent
proc corecaps::spread {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean <= 0.0} {
        fail "group mean is not positive"
    }
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value - $mean) / $mean * 100.0)}]
    }
    return $worst
}

proc corecaps::report {path} {
    variable groups
    set totals [net_totals $path]
    set figures {}
    dict for {figure nets} $groups {
        set values {}
        foreach net $nets {
            if {![dict exists $totals $net]} {
                fail "net $net has no capacitance in $path"
            }
            set value [dict get $totals $net]
            puts [format "  %-5s %8.3f fF" $net [expr {$value * 1e15}]]
            lappend values $value
        }
        lappend figures $figure [spread $values]
    }
    foreach {figure value} $figures {
        puts [format "%s = %.4f" $figure $value]
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : ""}]}]
    if {[catch {corecaps::report $path} message]} {
        puts stderr "core_caps: $message"
        exit 1
    }
}
