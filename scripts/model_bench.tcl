# Amalock model bench

source [file join [file dirname [file normalize [info script]]] amalock_measure.tcl]

namespace eval modelbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable pi [expr {acos(-1.0)}]

    # Band step C_unit / C_fixed per corner, from f(0)/f(7) of the ring-alone band sweep
    variable band_step_ratio {tt 0.0794 ss_cold 0.1054 ff_hot 0.0611}

    # Cross inverters are a sixth of the main ones in amalock_ring
    variable cross_ratio 0.1667

    variable fin 1.0e9
    variable input_amplitude 0.4
    # Injection step of the core run, after the injection bias has settled at that
    # corner (about 19 ns after EN at tt and 30 ns at ss_cold); the run lasts 30 ns more
    variable step_time {tt 25e-9 ss_cold 36e-9 ff_hot 25e-9}
    variable lock_run 30e-9

    # Start of the filter waveforms in that run. At tt the ring runs within 1% of the
    # input and the injection gates alone lock it, so the inputs start with the step.
    # At ss_cold they start at once, so that the drivers have settled by the step and
    # the ring, 8% slow, locks within the run.
    variable input_start {tt 25e-9 ss_cold 0 ff_hot 25e-9}
    variable free_stop 15e-9
}

proc modelbench::say {message} {
    puts "model: $message"
    flush stdout
}

proc modelbench::fail {message} {
    return -code error -errorcode MODELBENCH $message
}

proc modelbench::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc modelbench::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Figures printed as "name = number"

proc modelbench::figures {text} {
    variable number
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp "^\\s*(\[A-Za-z_\]\\w*)\\s*=\\s*($number)\\s*\$" $line -> name value]} {
            dict set result [string tolower $name] $value
        }
    }
    return $result
}

proc modelbench::need {values names what} {
    set missing [lmap name $names {
        if {[dict exists $values $name]} continue
        set name
    }]
    if {[llength $missing] > 0} {
        fail "$what printed no [join $missing {, }]"
    }
    foreach name $names {
        set value [dict get $values $name]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            fail "$what printed $name = $value"
        }
    }
}

# Angles in degrees

proc modelbench::wrap180 {angle} {
    return [expr {$angle - 360.0 * floor(($angle + 180.0) / 360.0)}]
}

proc modelbench::circular_mean {angles} {
    variable pi
    set sine 0.0
    set cosine 0.0
    foreach angle $angles {
        set sine [expr {$sine + sin($angle * $pi / 180.0)}]
        set cosine [expr {$cosine + cos($angle * $pi / 180.0)}]
    }
    if {[llength $angles] == 0 || hypot($sine, $cosine) < 1e-6 * [llength $angles]} {
        fail "the circular mean of {$angles} is undefined"
    }
    return [expr {atan2($sine, $cosine) * 180.0 / $pi}]
}

# Fit the 45-degree grid: offset by the circular mean of (phase k - 45k), then
# each output's deviation from it, the largest one and the even/odd split
proc modelbench::grid_fit {phases} {
    if {[llength $phases] != 8} {
        fail "a grid fit needs 8 phases, got [llength $phases]"
    }
    foreach phase $phases {
        if {![string is double -strict $phase] || $phase != $phase || abs($phase) > 1e6} {
            fail "phase '$phase' is not a number"
        }
    }
    set offset [circular_mean [lmap phase $phases k {0 1 2 3 4 5 6 7} {expr {$phase - 45.0 * $k}}]]
    set deviations [lmap phase $phases k {0 1 2 3 4 5 6 7} {wrap180 [expr {$phase - 45.0 * $k - $offset}]}]
    set error [tcl::mathfunc::max {*}[lmap deviation $deviations {expr {abs($deviation)}}]]
    set even 0.0
    set odd 0.0
    foreach {a b} $deviations {
        set even [expr {$even + $a / 4.0}]
        set odd [expr {$odd + $b / 4.0}]
    }
    return [dict create offset $offset deviations $deviations error $error split [expr {$even - $odd}]]
}

# Largest difference of any output's deviation between two sets of phases
proc modelbench::agreement {model_phases transistor_phases} {
    set model [dict get [grid_fit $model_phases] deviations]
    set transistor [dict get [grid_fit $transistor_phases] deviations]
    set worst 0.0
    foreach a $model b $transistor {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

proc modelbench::phases_of {values what} {
    set names [lmap k {0 1 2 3 4 5 6 7} {set k phase${k}_deg}]
    need $values $names $what
    return [lmap name $names {dict get $values $name}]
}

# Waveform files from wrdata with wr_vecnames and wr_singlescale

proc modelbench::read_columns {path} {
    variable number
    set lines [split [string trimright [read_text $path]] \n]
    set names [lmap name [regexp -all -inline {\S+} [lindex $lines 0]] {
        set name [string tolower $name]
        regexp {^v\((.*)\)$} $name -> name
        set name
    }]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        fail "$path has no header line starting with time"
    }
    set columns [lmap name $names {list}]
    set row_number 1
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        incr row_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            fail "$path line $row_number: [llength $fields] fields, header has [llength $names]"
        }
        foreach field $fields {
            if {![regexp "^$number\$" $field]} {
                fail "$path line $row_number: '$field' is not a number"
            }
        }
        if {[lindex $fields 0] < $previous} {
            fail "$path line $row_number: time goes backwards"
        }
        set previous [lindex $fields 0]
        set index 0
        foreach field $fields {
            lset columns $index end+1 $field
            incr index
        }
    }
    if {$row_number < 3} {
        fail "$path has fewer than 2 data rows"
    }
    set waves [dict create]
    foreach name $names column $columns {
        dict set waves $name $column
    }
    return $waves
}

proc modelbench::column {waves name path} {
    if {![dict exists $waves $name]} {
        fail "$path has no column $name"
    }
    return [dict get $waves $name]
}

interp alias {} modelbench::crossings {} amalock::crossings

proc modelbench::first_after {edges time} {
    foreach edge $edges {
        if {$edge >= $time} {
            return $edge
        }
    }
    return {}
}

# Per-cycle lag of an output's rising edges behind input crossings at n / fin
proc modelbench::cycle_lags {edges fin first last name} {
    set result {}
    for {set n $first} {$n < $last} {incr n} {
        set start [expr {$n / $fin}]
        set edge [first_after $edges $start]
        if {$edge eq ""} {
            fail "$name has no rising edge after [format %.3f [expr {$start * 1e9}]] ns"
        }
        lappend result [expr {360.0 * ($edge - $start) * $fin}]
    }
    return $result
}

# Duty of a signal over its last cycles
proc modelbench::duty {times values level cycles name} {
    set rises [crossings $times $values $level rise]
    set falls [crossings $times $values $level fall]
    if {[llength $rises] < $cycles + 1} {
        fail "$name has [llength $rises] rising edges, its duty needs [expr {$cycles + 1}]"
    }
    set fractions {}
    foreach rise [lrange $rises end-$cycles end-1] next [lrange $rises end-[expr {$cycles - 1}] end] {
        set fall [first_after $falls $rise]
        if {$fall eq "" || $fall > $next} {
            fail "$name does not fall between its rising edges"
        }
        lappend fractions [expr {($fall - $rise) / ($next - $rise)}]
    }
    return [expr {100.0 * [tcl::mathop::+ {*}$fractions] / [llength $fractions]}]
}

# Lock time constant from the settling of a per-cycle phase error: a straight
# line through log|error| against time, over errors between 0.3 and 40 degrees
# after the last one above 40
proc modelbench::lock_time_constant {times errors} {
    set last_large -1
    foreach time $times error $errors {
        if {abs($error) > 40.0} {
            set last_large $time
        }
    }
    set points {}
    foreach time $times error $errors {
        if {$time > $last_large && abs($error) > 0.3 && abs($error) <= 40.0} {
            lappend points $time [expr {log(abs($error))}]
        }
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 3} {
        fail "the lock transient has $count cycles between 0.3 and 40 degrees, its fit needs 3"
    }
    set sum_t 0.0
    set sum_y 0.0
    foreach {t y} $points {
        set sum_t [expr {$sum_t + $t}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_t [expr {$sum_t / $count}]
    set mean_y [expr {$sum_y / $count}]
    set numerator 0.0
    set denominator 0.0
    foreach {t y} $points {
        set numerator [expr {$numerator + ($t - $mean_t) * ($y - $mean_y)}]
        set denominator [expr {$denominator + ($t - $mean_t) ** 2}]
    }
    set slope [expr {$numerator / $denominator}]
    if {$slope >= 0} {
        fail "the lock transient does not decay (slope $slope per second)"
    }
    return [expr {-1.0 / $slope}]
}

# Decks

# Inline the project's includes and drop the deck's own copies of the cells that
# the bench netlist defines, as signoff does for a deck bench
proc modelbench::inline {lines base {depth 0}} {
    variable root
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
        set path [file normalize [file join $base $path]]
        set text [string trimright [read_text $path]]
        lappend result {*}[inline [split $text \n] [file dirname $path] [expr {$depth + 1}]]
    }
    return $result
}

proc modelbench::subcircuits {text} {
    set names {}
    foreach {match name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

proc modelbench::drop_subcircuits {lines names} {
    set result {}
    set inside {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend inside [string tolower $name]
        }
        set dropped [expr {[llength [lmap name $inside {
            if {$name ni $names} continue
            set name
        }]] > 0}]
        if {!$dropped} {
            lappend result $line
        }
        if {[regexp -nocase {^\s*\.ends\y} $line] && [llength $inside] > 0} {
            set inside [lrange $inside 0 end-1]
        }
    }
    return $result
}

# A deck: title, the corner's header and the bench's cells, the bench's own
# parameters, then the body
proc modelbench::write_deck {path template header netlist cells {parameters {}} {replacements {}}} {
    set lines [split [string trimright [read_text $template]] \n]
    set body [inline [lrange $lines 1 end] [file dirname $template]]
    set body [drop_subcircuits $body $cells]
    set deck [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\""]
    dict for {name value} $parameters {
        lappend deck ".param $name=$value"
    }
    lappend deck [string map $replacements [join $body \n]]
    write_text $path "[join $deck \n]\n"
}

proc modelbench::spice_errors {text} {
    set pattern {^\s*((Error|ERROR|Fatal|FATAL)\y(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|no such command|Unable to open input file|^Undefined parameter|Too (few|many) parameters}
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Start ngspice on a deck in its folder; finish_spice waits and checks the log
proc modelbench::start_spice {deck} {
    set folder [file dirname $deck]
    set here [pwd]
    cd $folder
    set channel [open [list | ngspice -b [file tail $deck] >& run.log] w]
    cd $here
    return [list $channel $folder]
}

proc modelbench::finish_spice {job what} {
    lassign $job channel folder
    set status [catch {close $channel} message]
    set log [file join $folder run.log]
    set text [read_text $log]
    set errors [spice_errors $text]
    if {$status || [llength $errors] > 0} {
        set first [expr {[llength $errors] > 0 ? [lindex $errors 0] : $message}]
        fail "$what failed in ngspice: $first (see $log)"
    }
    return $text
}

proc modelbench::run_spice {deck what} {
    set started [clock milliseconds]
    set text [finish_spice [start_spice $deck] $what]
    say [format "%s done in %.1f s" $what [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $text
}

# Filter in .ac: phases and gains of Q0..Q270 behind CKP - CKN, and each stage's
# pole from its own resistor and capacitor

proc modelbench::filter_devices {netlist_text} {
    set lines [split $netlist_text \n]
    set start [lsearch -regexp $lines {(?i)^\s*\.subckt\s+amalock_ppf\s}]
    if {$start < 0} {
        fail "the bench netlist has no amalock_ppf"
    }
    set devices {}
    foreach line [lrange $lines $start+1 end] {
        if {[regexp -nocase {^\s*\.ends} $line]} break
        if {[regexp -nocase {^\s*x([rc])(\d)\d\s+\S+\s+\S+\s+(?:\S+\s+)?(sky130_fd_pr__\S+)\s+.*\mW=(\S+)\s+L=(\S+)} $line -> kind stage model width length]} {
            lappend devices [list [string tolower $kind] $stage $model $width $length]
        }
    }
    if {[llength $devices] != 24} {
        fail "amalock_ppf has [llength $devices] resistors and capacitors, the filter model reads 24"
    }
    return $devices
}

proc modelbench::filter_control {devices fin} {
    set lines {}
    set index 0
    foreach device $devices {
        lassign $device kind stage model width length
        if {$kind eq "r"} {
            lappend lines "xpole_r$index pole_r$index 0 0 $model W=$width L=$length mult=1 m=1"
            lappend lines "ipole_r$index 0 pole_r$index dc 0 ac 1"
        } else {
            lappend lines "xpole_c$index pole_c$index 0 $model W=$width L=$length MF=1 m=1"
            lappend lines "rpole_c$index pole_c$index 0 1e12"
            lappend lines "ipole_c$index 0 pole_c$index dc 0 ac 1"
        }
        incr index
    }
    lappend lines .control "ac lin 1 $fin $fin"
    foreach name {q0 q90 q180 q270} {
        lappend lines "let gain_$name = mag(v($name) / (v(ckp) - v(ckn)))" "print gain_$name"
        lappend lines "let lag_$name = -180 / pi * cph(v($name) / (v(ckp) - v(ckn)))" "print lag_$name"
    }
    set index 0
    foreach device $devices {
        lassign $device kind
        if {$kind eq "r"} {
            lappend lines "let ohm_$index = real(v(pole_r$index))" "print ohm_$index"
        } else {
            lappend lines "let farad_$index = -1 / (2 * pi * $fin * imag(v(pole_c$index)))" "print farad_$index"
        }
        incr index
    }
    lappend lines .endc .end
    return [join $lines \n]
}

proc modelbench::filter_figures {values devices fin} {
    variable pi
    need $values {gain_q0 gain_q90 gain_q180 gain_q270 lag_q0 lag_q90 lag_q180 lag_q270} "the filter run"
    set result [dict create ppf_ac_hz $fin]
    foreach name {q0 q90 q180 q270} key {0 90 180 270} {
        dict set result ppf_lag${key}_deg [expr {[dict get $values lag_$name] - 360.0 * floor([dict get $values lag_$name] / 360.0)}]
        dict set result ppf_gain$key [dict get $values gain_$name]
    }

    # Pole of each stage from its mean R and C
    set index 0
    foreach device $devices {
        lassign $device kind stage
        set name [expr {$kind eq "r" ? "ohm_$index" : "farad_$index"}]
        need $values [list $name] "the filter run"
        dict lappend parts $kind$stage [dict get $values $name]
        incr index
    }
    foreach stage {1 2 3} {
        foreach kind {r c} {
            if {![dict exists $parts $kind$stage]} {
                fail "amalock_ppf has no $kind in stage $stage"
            }
            set values_$kind [dict get $parts $kind$stage]
            set mean_$kind [expr {[tcl::mathop::+ {*}[set values_$kind]] / [llength [set values_$kind]]}]
        }
        if {$mean_r <= 0 || $mean_c <= 0} {
            fail "stage $stage of the filter has R $mean_r and C $mean_c"
        }
        dict set result ppf_pole${stage}_hz [expr {1.0 / (2.0 * $pi * $mean_r * $mean_c)}]
    }
    return $result
}

# Capacitors of the extracted core on the drivers' nets, for the front-end run:
# the other net of each one is taken to VDD or to ground
proc modelbench::driver_net_caps {netlist_text} {
    set nets {q0 q90 q180 q270 a0 a2 a4 a6 inj0 inj2 inj4 inj6}
    set lines [split $netlist_text \n]
    set start [lsearch -regexp $lines {(?i)^\s*\.subckt\s+amalock_core\s}]
    if {$start < 0} {
        fail "the bench netlist has no amalock_core"
    }
    set result {}
    set index 0
    foreach line [lrange $lines $start+1 end] {
        if {[regexp -nocase {^\s*\.ends} $line]} break
        if {![regexp -nocase {^\s*c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} continue
        set first [string tolower $first]
        set second [string tolower $second]
        if {$first ni $nets && $second ni $nets} continue
        set ends [lmap net [list $first $second] {
            expr {$net in $nets ? $net : $net eq "vdd" ? "vdd" : "0"}
        }]
        if {[lindex $ends 0] eq [lindex $ends 1]} continue
        lappend result "cextracted$index [join $ends { }] $value"
        incr index
    }
    return $result
}

# Front end in transient: each driver's delay from its input's rising crossing
# of its mean to INJ's rising VDD/2 crossing, and INJ's duty, over the last 5
# cycles; and one period of each filter output from the input's last rising
# zero crossing, as a repeating PWL source
proc modelbench::front_figures {path vdd fin} {
    set waves [read_columns $path]
    set times [column $waves time $path]
    set difference [lmap p [column $waves ckp $path] n [column $waves ckn $path] {expr {$p - $n}}]
    set inputs [crossings $times $difference 0.0 rise]
    set stop [lindex $times end]
    set starts [lmap crossing $inputs {
        if {$crossing + 1.0 / $fin > $stop} continue
        set crossing
    }]
    if {[llength $starts] < 6} {
        fail "$path: the input has [llength $starts] whole cycles, 6 are needed"
    }

    # Drivers
    set delays {}
    set duties {}
    foreach name {q180 q270 q0 q90} k {0 2 4 6} {
        set input [column $waves $name $path]
        set level [window_mean $times $input [lindex $starts end-5] [lindex $starts end]]
        set rises [crossings $times $input $level rise]
        set injections [crossings $times [column $waves inj$k $path] [expr {$vdd / 2.0}] rise]
        foreach start [lrange $rises end-5 end-1] {
            set edge [first_after $injections $start]
            if {$edge eq ""} {
                fail "$path: INJ$k does not rise after its input at $start s"
            }
            lappend delays [expr {$edge - $start}]
        }
        lappend duties [duty $times [column $waves inj$k $path] [expr {$vdd / 2.0}] 5 "INJ$k"]
    }
    set delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    if {$delay > 0.9 / $fin} {
        fail "$path: driver delay [format %.1f [expr {$delay * 1e12}]] ps is near a whole period"
    }
    set result [dict create driver_delay_s $delay \
        driver_duty_pct [expr {[tcl::mathop::+ {*}$duties] / [llength $duties]}]]

    # Filter outputs over the last whole input period
    set start [lindex $starts end]
    set period [expr {1.0 / $fin}]
    foreach name {q0 q90 q180 q270} {
        set values [column $waves $name $path]
        set points {}
        set sum 0.0
        for {set i 0} {$i < 100} {incr i} {
            set value [value_at $times $values [expr {$start + $i * $period / 100.0}]]
            set sum [expr {$sum + $value}]
            lappend points [format %.5g [expr {$i * $period / 100.0}]] [format %.6f $value]
        }
        lappend points [format %.5g $period] [lindex $points 1]
        dict set result ${name}_wave "pwl([join $points { }]) r=0"
        dict set result ${name}_mean [expr {$sum / 100.0}]
    }
    return $result
}

proc modelbench::window_mean {times values start stop} {
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $start && $time < $stop} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        fail "no samples between $start and $stop s"
    }
    return [expr {$sum / $count}]
}

proc modelbench::value_at {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        fail "time $time s lies outside the record"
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

# Free-running core: PH0's frequency over the last 8 ns, and the band code
proc modelbench::free_figures {path vdd} {
    set waves [read_columns $path]
    set times [column $waves time $path]
    set stop [lindex $times end]
    set edges [lmap edge [crossings $times [column $waves ph0 $path] [expr {$vdd / 2.0}] rise] {
        if {$edge < $stop - 8e-9} continue
        set edge
    }]
    if {[llength $edges] < 4} {
        fail "$path: PH0 has [llength $edges] rising edges in the last 8 ns, the ring is not running"
    }
    set frequency [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
    set code [lindex [column $waves code $path] end]
    return [dict create free_hz $frequency free_code [expr {round($code)}]]
}

# Injected core: the outputs' phases over the last 8 cycles, the lock transient,
# the start-up delays and the INJ duty
proc modelbench::inject_figures {path vdd fin free_hz step} {
    variable pi
    set waves [read_columns $path]
    set times [column $waves time $path]
    set level [expr {$vdd / 2.0}]
    set stop [lindex $times end]
    set last [expr {int(floor($stop * $fin)) - 1}]

    set enable [lindex [crossings $times [column $waves en $path] $level rise] 0]
    if {$enable eq ""} {
        fail "$path: EN never rises"
    }
    set bias [column $waves nbias_inj_bias $path]
    set bias_final [lindex $bias end]
    set inject [lindex [crossings $times $bias [expr {$bias_final / 2.0}] rise] 0]
    if {$inject eq "" || $bias_final < 0.1} {
        fail "$path: the injection bias never comes on"
    }
    if {$inject >= $step} {
        fail "$path: the injection bias comes on after the step at $step s"
    }

    set edges {}
    foreach k {0 1 2 3 4 5 6 7} {
        lappend edges [crossings $times [column $waves ph$k $path] $level rise]
    }
    set start [first_after [lindex $edges 0] $enable]
    if {$start eq ""} {
        fail "$path: PH0 never rises after EN"
    }

    # Final phases and the core's own grid
    set phases {}
    foreach k {0 1 2 3 4 5 6 7} {
        set lags [cycle_lags [lindex $edges $k] $fin [expr {$last - 8}] $last ph$k]
        if {[tcl::mathfunc::max {*}[lmap lag $lags {expr {abs([wrap180 [expr {$lag - [lindex $lags 0]}]])}}]] > 2.0} {
            fail "$path: ph$k drifts more than 2 degrees over the last 8 cycles, the core is not locked"
        }
        lappend phases [circular_mean $lags]
    }
    set fit [grid_fit $phases]

    # Common phase per cycle from the injection step on, against the final grid
    set first [expr {int(ceil($step * $fin))}]
    set cycle_times {}
    set cycle_errors {}
    for {set n $first} {$n < $last} {incr n} {
        set lags {}
        foreach k {0 1 2 3 4 5 6 7} {
            lappend lags [expr {[lindex [cycle_lags [lindex $edges $k] $fin $n [expr {$n + 1}] ph$k] 0] - 45.0 * $k}]
        }
        lappend cycle_times [expr {$n / $fin}]
        lappend cycle_errors [wrap180 [expr {[circular_mean $lags] - [dict get $fit offset]}]]
    }
    set tau [lock_time_constant $cycle_times $cycle_errors]
    set detuning [expr {$free_hz - $fin}]
    set lock [expr {hypot(1.0 / (2.0 * $pi * $tau), $detuning)}]

    set duties {}
    foreach k {0 2 4 6} {
        lappend duties [duty $times [column $waves xcore.inj$k $path] $level 8 "INJ$k"]
    }
    set odd_lag [expr {45.0 - [dict get $fit split]}]
    set result [dict create]
    foreach k {0 1 2 3 4 5 6 7} deviation [dict get $fit deviations] {
        dict set result core_deviation${k}_deg $deviation
    }
    return [dict merge $result [dict create core_hz $fin core_lag_deg [dict get $fit offset] \
        core_split_deg [dict get $fit split] core_error_deg [dict get $fit error] \
        odd_delay_s [expr {$odd_lag / (360.0 * $fin)}] \
        core_duty_pct [expr {[tcl::mathop::+ {*}$duties] / 4.0}] \
        lock_hz $lock lock_tau_s $tau \
        start_delay_s [expr {$start - $enable}] inj_delay_s [expr {$inject - $enable}]]]
}

# Parameter file of the model: a comment block, then one "name value" a line

proc modelbench::parameter_text {parameters header} {
    set lines [lmap line $header {set line "# $line"}]
    foreach name {fin_hz band_code free_hz free_code band_step_ratio
            ppf_pole1_hz ppf_pole2_hz ppf_pole3_hz ppf_ac_hz
            ppf_lag0_deg ppf_lag90_deg ppf_lag180_deg ppf_lag270_deg
            ppf_gain0 ppf_gain90 ppf_gain180 ppf_gain270
            driver_delay_s driver_duty_pct core_hz core_lag_deg core_duty_pct
            core_deviation0_deg core_deviation1_deg core_deviation2_deg core_deviation3_deg
            core_deviation4_deg core_deviation5_deg core_deviation6_deg core_deviation7_deg
            odd_delay_s lock_hz cross_ratio start_delay_s inj_delay_s} {
        if {![dict exists $parameters $name]} {
            fail "no value for model parameter $name"
        }
        lappend lines [format "%-16s %.9g" $name [dict get $parameters $name]]
    }
    return "[join $lines \n]\n"
}

# Model in Icarus

proc modelbench::run_model {folder parameters_path {arguments {}}} {
    variable root
    set compiled [file join $folder amalock_model.vvp]
    set sources [list [file join $root model amalock_model_tb.sv] [file join $root model amalock_model.sv]]
    if {[catch {exec iverilog -g2012 -o $compiled {*}$sources 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    set command [list vvp -n $compiled {*}$arguments]
    if {$parameters_path ne ""} {
        lappend command +amalock_params=$parameters_path
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "the model failed: $output"
    }
    write_text [file join $folder model.log] $output
    if {[regexp -line {^.*(ERROR|FATAL|Error).*$} $output line]} {
        fail "the model reported: $line"
    }
    return $output
}

# Transistor phase deck and its measurement

proc modelbench::measure_phase {path vdd} {
    variable root
    set script [file join $root scripts amalock_measure.tcl]
    if {[catch {exec tclsh $script phase --file $path --vdd $vdd 2>@1} output]} {
        fail "amalock_measure.tcl phase failed: $output"
    }
    return $output
}

proc modelbench::environment {} {
    global env
    set missing {}
    set result [dict create]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            lappend missing $name
        } else {
            dict set result $name $env($name)
        }
    }
    if {[llength $missing] > 0} {
        fail "not run by signoff: [join $missing {, }] unset"
    }
    return $result
}

proc modelbench::main {} {
    variable root
    variable fin
    variable input_amplitude
    variable free_stop
    variable step_time
    variable lock_run
    variable input_start
    variable band_step_ratio
    variable cross_ratio

    set setting [environment]
    set folder [dict get $setting SIGNOFF_DIR]
    set header [dict get $setting SIGNOFF_HEADER]
    set netlist [dict get $setting SIGNOFF_NETLIST]
    set vdd [dict get $setting SIGNOFF_VDD]
    set corner [dict get $setting SIGNOFF_CORNER]
    set netlist_text [read_text $netlist]
    set cells [subcircuits $netlist_text]
    say "corner $corner, VDD $vdd V, working in $folder"

    # Start the transistor phase deck, the long run, beside the block runs
    file mkdir [file join $folder transistor]
    set phase_deck [file join $folder transistor phase.sp]
    write_deck $phase_deck [file join $root benches phase.sp] $header $netlist $cells {}
    variable transistor [start_spice $phase_deck]
    set transistor_start [clock milliseconds]
    say "transistor phase deck started"

    # Filter and its poles in .ac
    file mkdir [file join $folder filter]
    set devices [filter_devices $netlist_text]
    set filter_deck [file join $folder filter filter.sp]
    set wiring [driver_net_caps $netlist_text]
    set replacements [list {* Extracted wiring of the drivers' nets} "* Extracted wiring of the drivers' nets\n[join $wiring \n]"]
    write_deck $filter_deck [file join $root benches model_ppf.sp] $header $netlist $cells {} $replacements
    set channel [open $filter_deck a]
    puts $channel [filter_control $devices $fin]
    close $channel
    set parameters [filter_figures [figures [run_spice $filter_deck "filter .ac run"]] $devices $fin]
    set q_amplitude [expr {$input_amplitude * ([dict get $parameters ppf_gain0] + [dict get $parameters ppf_gain90]
        + [dict get $parameters ppf_gain180] + [dict get $parameters ppf_gain270]) / 4.0}]
    say [format "filter: lags %.2f %.2f %.2f %.2f deg, %.3f V peak at the drivers, poles %.3f %.3f %.3f GHz" \
        {*}[lmap key {0 90 180 270} {dict get $parameters ppf_lag${key}_deg}] $q_amplitude \
        {*}[lmap stage {1 2 3} {expr {[dict get $parameters ppf_pole${stage}_hz] * 1e-9}}]]

    # Front end with the four drivers into their injection gates
    file mkdir [file join $folder front]
    set front_deck [file join $folder front front.sp]
    write_deck $front_deck [file join $root benches model_front.sp] $header $netlist $cells [dict create fin $fin] $replacements
    say "front end: [llength $wiring] capacitors of the extracted core on the drivers' nets"
    run_spice $front_deck "front-end run"
    set front [front_figures [file join $folder front front.txt] $vdd $fin]
    dict set parameters driver_delay_s [dict get $front driver_delay_s]
    say [format "drivers: delay %.1f ps, INJ duty %.2f%% into the gate load at 40 ns" \
        [expr {[dict get $parameters driver_delay_s] * 1e12}] [dict get $front driver_duty_pct]]

    # Core free-running with its inputs at their mean, then with the filter's
    # waveforms and the injection stepping on
    if {![dict exists $step_time $corner]} {
        fail "no injection step time for corner $corner"
    }
    set step [dict get $step_time $corner]
    foreach {run inject stop} [list free 0 $free_stop inject 1 [expr {$step + $lock_run}]] {
        set replacements [list {{stop}} $stop]
        foreach name {q0 q90 q180 q270} {
            set source [expr {$inject ? [dict get $front ${name}_wave] : "dc [dict get $front ${name}_mean]"}]
            lappend replacements "{${name}_wave}" $source "{${name}_mean}" [dict get $front ${name}_mean]
        }
        file mkdir [file join $folder $run]
        set deck [file join $folder $run core.sp]
        write_deck $deck [file join $root benches model_core.sp] $header $netlist $cells \
            [dict create fin $fin inject $inject step_time $step input_start [dict get $input_start $corner]] $replacements
        run_spice $deck "core $run run"
    }
    set parameters [dict merge $parameters [free_figures [file join $folder free core.txt] $vdd]]
    set parameters [dict merge $parameters [inject_figures [file join $folder inject core.txt] $vdd $fin \
        [dict get $parameters free_hz] $step]]

    # The drivers' duty counts on their real load, so it is taken from the core run
    dict set parameters driver_duty_pct [dict get $parameters core_duty_pct]
    say [format "core: code %d, free-running %.4f GHz, lock range %.1f MHz (tau %.2f ns), odd stage %.2f ps, split %.2f deg" \
        [dict get $parameters free_code] [expr {[dict get $parameters free_hz] * 1e-9}] \
        [expr {[dict get $parameters lock_hz] * 1e-6}] [expr {[dict get $parameters lock_tau_s] * 1e9}] \
        [expr {[dict get $parameters odd_delay_s] * 1e12}] [dict get $parameters core_split_deg]]

    # Parameter file and the model
    if {![dict exists $band_step_ratio $corner]} {
        fail "no band step ratio for corner $corner"
    }
    dict set parameters fin_hz $fin
    dict set parameters band_code [dict get $parameters free_code]
    dict set parameters band_step_ratio [dict get $band_step_ratio $corner]
    dict set parameters cross_ratio $cross_ratio
    set parameters_path [file join $folder amalock_model.params]
    write_text $parameters_path [parameter_text $parameters [list \
        "Amalock model parameters, written by scripts/model_bench.tcl at corner $corner" \
        "from the block runs in $folder"]]
    set model_output [run_model $folder $parameters_path]
    set model_values [figures $model_output]
    set model_phases [phases_of $model_values "the model"]
    say "model: [join [lmap phase $model_phases {format %.2f $phase}] { }] deg"

    # Transistors: wait for the phase deck and measure it as the phase bench does
    finish_spice $transistor "transistor phase deck"
    say [format "transistor phase deck done in %.1f s" [expr {([clock milliseconds] - $transistor_start) / 1000.0}]]
    set measured [figures [measure_phase [file join $folder transistor phase.txt] $vdd]]
    set transistor_phases [phases_of $measured "amalock_measure.tcl phase"]
    need $measured {error_deg} "amalock_measure.tcl phase"
    say "transistors: [join [lmap phase $transistor_phases {format %.2f $phase}] { }] deg"

    # Compare deviations from each one's own grid
    set model_fit [grid_fit $model_phases]
    set transistor_fit [grid_fit $transistor_phases]
    foreach k {0 1 2 3 4 5 6 7} a [dict get $model_fit deviations] b [dict get $transistor_fit deviations] {
        say [format "ph%d deviation: model %+.3f, transistors %+.3f deg" $k $a $b]
    }
    puts [format "model_error_deg = %.4f" [dict get $model_fit error]]
    puts [format "model_split_deg = %.4f" [dict get $model_fit split]]
    puts [format "transistor_error_deg = %.4f" [dict get $transistor_fit error]]
    puts [format "transistor_split_deg = %.4f" [dict get $transistor_fit split]]
    puts [format "agreement_deg = %.4f" [agreement $model_phases $transistor_phases]]
}

# Stop the transistor deck when the bench fails early
proc modelbench::stop_transistor {} {
    variable transistor
    if {[info exists transistor]} {
        foreach process [pid [lindex $transistor 0]] {
            catch {exec kill $process}
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {modelbench::main} message]} {
        puts stderr "model: FAILED: $message"
        modelbench::stop_transistor
        exit 1
    }
    exit 0
}
