# Tests of the crossed-corner runner

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure -verbose bpe {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] amalock_crossed_[pid]]
file mkdir $scratch
source [file join $root scripts crossed_corners.tcl]

proc progress {text} {
    puts "  $text"
    flush stdout
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc failure {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong error: $message"
    }
    return "failed cleanly"
}

# Write a kit library with one section and every file that it names
proc fake_kit {folder} {
    set files {
        continuous/parameters_fet_ss.spice continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice continuous/parameters_res_high.spice
        continuous/parameters_cap_high.spice continuous/models_fet.spice
        rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice
        rescap/res_high__cap_high.spice rescap/res_high__cap_high__lin.spice
    }
    foreach name $files {
        write [file join $folder $name] "* $name\n"
    }
    return [write [file join $folder sky130.lib.spice] [join {
        "* kit"
        ".lib ss"
        ".param MC_MM_SWITCH=0"
        "* parameters"
        ".include continuous/parameters_fet_ss.spice"
        ".include continuous/parameters_res_nom.spice"
        ".include continuous/parameters_cap_nom.spice"
        ".include continuous/models_fet.spice"
        ".include rescap/res_typical__cap_typical.spice"
        ".include rescap/res_typical__cap_typical__lin.spice"
        ".endl ss"
        ""
    } \n]]
}

# Band rule

set rule [crossed::band_rule [file join $root spice band_table.spice]]

progress "band codes of the band sweep's conditions from spice/band_table.spice"
test band-1.1 {codes of the locked corners and the typical supply and temperature ends} -body {
    lmap {skew vdd temp} {
        0 1.8 27   -1 1.62 -40   1 1.98 85   0 1.62 27   0 1.98 27   0 1.8 -40   0 1.8 85
        0 1.62 -40   0 1.62 85   0 1.98 -40   0 1.98 85
    } {crossed::band_code $rule $skew $vdd $temp}
} -result {2 0 6 0 4 4 1 2 0 6 3}

progress "band codes clamp at both ends"
test band-1.2 {slow and hot clamps to 0, fast and cold to 7} -body {
    list [crossed::band_code $rule -1 1.62 85] [crossed::band_code $rule 1 1.98 -40]
} -result {0 7}

progress "a band table without the rule"
test band-2.1 {garbled band table} -body {
    set path [write [file join $scratch band_garbled.spice] ".param band_base = {skew ? 1 : 2}\n"]
    failure {crossed::band_rule $path} "*no band_base rule*"
} -result {failed cleanly}

test band-2.2 {band table without its supply term} -body {
    set path [write [file join $scratch band_short.spice] \
        ".param band_base = {skew < -0.5 ? 0.5 : skew > 0.5 ? 4.4 : 1.9}\n.param band_per_kelvin = -0.019\n"]
    failure {crossed::band_rule $path} "*no band_per_volt*"
} -result {failed cleanly}

# Model header

set library [fake_kit [file join $scratch kit]]
set kit [file join $scratch kit]

progress "model header with the condition's own res and cap files"
test header-1.1 {res and cap high replace the nominal files} -body {
    set lines [crossed::model_header $library ss_cold_rclow {process ss rc high vdd 1.62 temp -40}]
    lmap line [lrange $lines 1 end] {string map [list $kit KIT] $line}
} -result {{.param MC_MM_SWITCH=0} {.include KIT/continuous/parameters_fet_ss.spice} {.include KIT/continuous/parameters_res_high.spice} {.include KIT/continuous/parameters_cap_high.spice} {.include KIT/continuous/models_fet.spice} {.include KIT/rescap/res_high__cap_high.spice} {.include KIT/rescap/res_high__cap_high__lin.spice}}

test header-1.2 {nominal res and cap keep the kit's section} -body {
    set lines [crossed::model_header $library tt {process ss rc nom vdd 1.8 temp 27}]
    lmap line [lrange $lines 2 end] {file tail [lindex $line 1]}
} -result {parameters_fet_ss.spice parameters_res_nom.spice parameters_cap_nom.spice models_fet.spice res_typical__cap_typical.spice res_typical__cap_typical__lin.spice}

progress "a section the kit lacks, and a res and cap file it lacks"
test header-2.1 {unknown section} -body {
    failure {crossed::model_header $library x {process ff rc low vdd 1.98 temp 85}} "*no section 'ff'*"
} -result {failed cleanly}

test header-2.2 {missing res and cap files} -body {
    failure {crossed::model_header $library x {process ss rc low vdd 1.98 temp 85}} "*cannot read*parameters_res_low*"
} -result {failed cleanly}

# Deck text

progress "includes inlined against the including file, cell copies dropped"
test deck-1.1 {nested relative include} -body {
    set project [file join $scratch project]
    write [file join $project spice top.spice] ".include core.spice\nxtop a b top_cell\n"
    write [file join $project spice core.spice] "* core\n.subckt core_cell a b\n.ends\n"
    write [file join $project build netlist core.spice] "* stale reference core\n"
    write [file join $project benches deck.sp] [join {
        "Test deck"
        ".include $ROOT/build/netlist/cell.spice"
        ".include build/netlist/cell.spice"
        ".include $ROOT/spice/top.spice"
        "vdd vdd 0 {vdd}"
        ""
    } \n]
    set crossed::root $project
    set text [crossed::deck_text [file join $project benches deck.sp] {{* header}} {{* cells}}]
    set crossed::root $root
    set text
} -result "Test deck\n* header\n* cells\n* core\n.subckt core_cell a b\n.ends\nxtop a b top_cell\nvdd vdd 0 {vdd}\n"

test deck-2.1 {include that is not there} -body {
    set path [write [file join $scratch benches missing.sp] "Missing include\n.include spice/none.spice\n"]
    failure {crossed::deck_text $path {} {}} "*cannot read*none.spice*"
} -result {failed cleanly}

test deck-2.2 {deck without a title line} -body {
    set path [write [file join $scratch benches untitled.sp] ".include spice/none.spice\n"]
    failure {crossed::deck_text $path {} {}} "*title line*"
} -result {failed cleanly}

# Printed figures

set stability_log {
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
v(xforward.a) = 8.3488351819e-01
low_db              =  2.515536e+01
peak_after_db       =  -6.455835e-02 at=  1.188502e+08
unity_ghz = 1.1806290000e-01
phase_margin_deg = 8.7081770000e+01
phase_margin_deg = 1.0893739000e+02
}

progress "figures as ngspice prints them"
test figures-1.1 {print and meas lines, a name printed twice} -body {
    set figures [crossed::printed_figures $stability_log]
    list [dict get $figures phase_margin_deg] [dict get $figures peak_after_db] [dict exists $figures v]
} -result {{8.7081770000e+01 1.0893739000e+02} -6.455835e-02 0}

test figures-1.2 {every required figure present} -body {
    crossed::require [crossed::printed_figures $stability_log] {phase_margin_deg unity_ghz}
} -result {}

progress "missing, garbled and non-finite figures"
test figures-2.1 {missing figure} -body {
    failure {crossed::require [crossed::printed_figures "unity_ghz = 0.1\n"] {phase_margin_deg unity_ghz}} \
        "no figure phase_margin_deg"
} -result {failed cleanly}

test figures-2.2 {garbled value} -body {
    failure {crossed::printed_figures "quad_error_deg = 1.2.3\n"} "*quad_error_deg*'1.2.3'*"
} -result {failed cleanly}

test figures-2.3 {NaN} -body {
    failure {crossed::printed_figures "ppf_min_vpp = nan\n"} "*ppf_min_vpp*'nan'*"
} -result {failed cleanly}

progress "ngspice errors in the log"
test log-1.1 {figure names that hold the word error} -body {
    crossed::check_log "quad_error_deg = 1.5\nerror_deg = 2\nphase_error = 3\n"
} -result {}

test log-2.1 {an ngspice error} -body {
    failure {crossed::check_log "Note: ok\nError: unknown subckt: xdut\n"} "*unknown subckt*"
} -result {failed cleanly}

test log-2.2 {timestep too small} -body {
    failure {crossed::check_log "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n"} "*Timestep too small*"
} -result {failed cleanly}

# Arguments

progress "arguments"
test arguments-1.1 {selection of conditions and benches} -body {
    crossed::parse_arguments {-jobs 2 -conditions tt,sf -benches ring}
} -result {conditions {tt sf} benches ring}

test arguments-2.1 {more than three jobs} -body {
    failure {crossed::parse_arguments {-jobs 4}} "*1 to 3*"
} -result {failed cleanly}

test arguments-2.2 {unknown condition} -body {
    failure {crossed::parse_arguments {-conditions tt,xx}} "*unknown condition 'xx'*"
} -result {failed cleanly}

file delete -force $scratch
cleanupTests
