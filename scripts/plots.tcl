# Amalock datasheet plots

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build plots]
    variable doc [file join $root doc]
    variable config build/plots/amalock.toml
    variable jobs 2

    # Transistor runs, each one bench at one corner
    variable runs {
        phase_tt      {bench phase  corner tt      at {}}
        wakeup_tt     {bench wakeup corner tt      at {en_offset=0.0}}
        phase_ss_cold {bench phase  corner ss_cold at {}}
        phase_ff_hot  {bench phase  corner ff_hot  at {}}
        ready_tt      {bench ready  corner tt      at {} cases {sys_phase_5e-10 sys_phase_9.5e-09} cores 2}
    }
    variable corners {tt ss_cold ff_hot}

    # Runs behind each set of plots
    variable sets {
        transistor {phase_tt wakeup_tt phase_ss_cold phase_ff_hot}
        ready      {ready_tt}
    }

    # Figures that each bench must print
    variable figures {
        phase  {phase0_deg phase1_deg phase2_deg phase3_deg phase4_deg phase5_deg phase6_deg phase7_deg error_deg split_deg}
        wakeup {wake_ns}
        ready  {ready_ns wake_ns margin_ns}
    }

    # Model sweep on the built-in tt parameters
    variable model_codes {0 1 2 3 4 5 6 7}
    variable model_frequencies {0.850 0.875 0.900 0.925 0.950 0.975 1.000 1.025 1.050 1.075 1.100 1.125 1.150}

    variable queue {}
    variable outputs
    variable running 0
    variable failures {}
    variable done 0
    variable commit {}
}

source [file join $plots::root scripts amalock_measure.tcl]

proc plots::say {message} {
    puts "plots: $message"
    flush stdout
}

proc plots::fail {message} {
    return -code error -errorcode PLOTS $message
}

proc plots::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc plots::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run identity

proc plots::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short=7 HEAD} hash]} {
        fail "cannot name the commit: $hash"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        fail "cannot read the work tree's state: $changes"
    }
    if {[string trim $changes] ne ""} {
        return "$hash with local changes"
    }
    return $hash
}

# Scratch configuration

proc plots::write_config {} {
    variable root
    variable config

    # Drop the row phase_error_conditions, which would add four runs at other supplies and
    # temperatures to every phase run. signoff reads the scratch copy's paths from the root.
    set text [read_text [file join $root signoff amalock.toml]]
    set blocks {}
    set block {}
    foreach line [split $text \n] {
        if {[string match {\[*} $line] && $block ne ""} {
            lappend blocks $block
            set block {}
        }
        append block $line \n
    }
    lappend blocks $block
    set kept [lmap block $blocks {
        if {[regexp -line {^name = "phase_error_conditions"$} $block]} continue
        set block
    }]
    if {[llength $kept] == [llength $blocks]} {
        say "signoff/amalock.toml has no row phase_error_conditions, copied whole"
    }
    write_text [file join $root $config] [string trimright [join $kept ""] \n]\n
}

# Simulation queue

proc plots::start_next {} {
    variable queue
    variable running
    variable jobs
    variable build
    variable config
    variable root
    while {[llength $queue] > 0} {
        set name [lindex $queue 0]
        set setting [dict get $plots::runs $name]
        set cores [expr {[dict exists $setting cores] ? [dict get $setting cores] : 1}]
        if {$running > 0 && $running + $cores > $jobs} {
            break
        }
        set queue [lrange $queue 1 end]
        set folder [file join $build $name]
        file delete -force $folder

        set command [list signoff sim $config [dict get $setting bench] --corner [dict get $setting corner] \
            --samples 0 -j $cores --out build/plots/$name]
        foreach at [dict get $setting at] {
            lappend command --at $at
        }
        set here [pwd]
        cd $root
        set failed [catch {open [list | {*}$command 2>@1] r} channel]
        cd $here
        if {$failed} {
            lappend plots::failures "$name: signoff did not start: $channel"
            continue
        }
        fconfigure $channel -blocking 0
        set plots::outputs($name) ""
        fileevent $channel readable [list plots::run_done $channel $name $cores [clock milliseconds]]
        incr running $cores
        say "start $name: $command"
    }
    if {$running == 0 && [llength $queue] == 0} {
        set plots::done 1
    }
}

proc plots::run_done {channel name cores started} {
    variable running
    variable build
    variable outputs
    append outputs($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    set output $outputs($name)
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    incr running -$cores
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    write_text [file join $build $name.log] $output

    # A missed row exits 1 and still leaves good runs, so judge the run by its own lines
    if {[catch {check_run $name $output $status} message]} {
        lappend plots::failures "$name: $message"
        say "failed $name after [format %.0f $seconds] s: $message"
    } else {
        say "done $name in [format %.0f $seconds] s"
    }
    start_next
}

proc plots::check_run {name output status} {
    variable build
    variable figures
    set setting [dict get $plots::runs $name]
    set bench [dict get $setting bench]
    if {$status != 0 && $status != 1} {
        fail "signoff sim exited with status $status, see [file join $build $name.log]"
    }
    set matches [regexp -all -inline -line "^$bench [dict get $setting corner]\[^:\]*: (.*)\$" $output]
    if {[llength $matches] == 0} {
        fail "signoff sim printed no summary for $bench, see [file join $build $name.log]"
    }

    # A run over several cases prints one summary for each
    set expected [expr {[dict exists $setting cases] ? [llength [dict get $setting cases]] : 1}]
    if {[llength $matches] / 2 != $expected} {
        fail "signoff sim printed [expr {[llength $matches] / 2}] summaries for $bench, expected $expected"
    }
    foreach {line summary} $matches {
        foreach figure [dict get $figures $bench] {
            if {![regexp "(^|\[ ,\])$figure=\[-+0-9.\]" $summary]} {
                fail "the run gave no $figure: $summary"
            }
        }
    }
    if {$status == 1} {
        foreach line [regexp -all -inline -line {^row .*, missed.*$} $output] {
            say "$name: $line"
        }
    }
    write_text [file join $build $name commit.txt] $plots::commit\n
}

proc plots::simulate {names} {
    variable queue
    set queue $names
    start_next
    if {!$plots::done} {
        vwait plots::done
    }
}

# Run results

proc plots::run_folder {name {case {}}} {
    variable build
    set setting [dict get $plots::runs $name]
    set pattern [dict get $setting corner]*
    if {$case ne ""} {
        set pattern [dict get $setting corner]_$case
    }
    set found [glob -nocomplain -types d [file join $build $name spec [dict get $setting bench] $pattern]]
    if {[llength $found] != 1} {
        fail "$name: expected one run folder $pattern under [file join $build $name spec], found [llength $found]"
    }
    return [lindex $found 0]
}

proc plots::printed {name {case {}}} {
    variable figures
    set bench [dict get $plots::runs $name bench]
    set folder [run_folder $name $case]
    set values {}
    foreach {all figure value} [regexp -all -inline -line {^(\w+) = (\S+)$} [read_text [file join $folder post.log]]] {
        dict set values $figure $value
    }
    foreach figure [dict get $figures $bench] {
        if {![dict exists $values $figure] || ![string is double -strict [dict get $values $figure]]} {
            fail "$name: [file join $folder post.log] has no number for $figure"
        }
    }
    return $values
}

# Name the netlist the same way for every run, and refuse a core that is not extracted
proc plots::source_of {name {case {}}} {
    set path [file join [run_folder $name $case] cells.spice]
    if {![regexp -line {^\* amalock_core, extracted by Magic$} [read_text $path]]} {
        fail "$name: the core in $path is not the extraction"
    }
    return "extracted core"
}

proc plots::identity {name} {
    variable build
    set path [file join $build $name commit.txt]
    return [string trim [read_text $path]]
}

# Gnuplot

proc plots::gnuplot {name script} {
    variable build
    variable doc
    set path [file join $build $name.gp]
    set png [file join $doc $name.png]
    write_text $path "set terminal pngcairo noenhanced size 640,400 font 'sans,9'\nset output '$png'\n$script"
    if {[catch {exec gnuplot $path 2>@1} message]} {
        fail "gnuplot failed on $path: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
    say "wrote doc/$name.png ([expr {[file size $png] / 1024}] kB)"
}

proc plots::footnote {text} {
    return "set label 99 \"$text\" at screen 0.01, screen 0.025 font ',8' textcolor rgb '#404040'\n"
}

# Eight phases at tt

proc plots::phases_plot {} {
    variable build
    set name phase_tt
    set path [file join [run_folder $name] phase.txt]
    set waves [amalock::read_waves $path]
    amalock::require $waves $path {ckp ckn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7}
    set times [dict get $waves time]
    set stop [lindex $times end]
    set start [expr {$stop - 3e-9}]
    set vdd 1.8

    # Scale the input difference to one lane
    set swing 0.0
    foreach time $times p [dict get $waves ckp] n [dict get $waves ckn] {
        if {$time >= $start} {
            set swing [expr {max($swing, abs($p - $n))}]
        }
    }
    if {$swing == 0.0} {
        fail "$path: the input is flat over the last 3 ns"
    }

    # Stack the lanes, input on top and PH0 below it
    set ckp [dict get $waves ckp]
    set ckn [dict get $waves ckn]
    set lines {}
    for {set i [expr {max([lsearch -sorted -real -bisect $times $start], 0)}]} {$i < [llength $times]} {incr i} {
        set difference [expr {[lindex $ckp $i] - [lindex $ckn $i]}]
        set line [format "%.5f %.4f" [expr {1e9 * [lindex $times $i]}] [expr {12.5 + 0.5 * $difference / $swing}]]
        foreach output $amalock::outputs lane {7 6 5 4 3 2 1 0} {
            append line [format " %.4f" [expr {1.5 * $lane + [lindex [dict get $waves $output] $i] / $vdd}]]
        }
        lappend lines $line
    }
    set data [file join $build phases.dat]
    write_text $data [join $lines \n]\n

    set labels {"CKP-CKN" 12.5}
    foreach lane {0 1 2 3 4 5 6 7} {
        lappend labels "PH$lane" [expr {1.5 * (7 - $lane) + 0.5}]
    }
    set tics [join [lmap {label value} $labels {format {"%s" %g} $label $value}] ", "]
    set plot [lmap column {3 4 5 6 7 8 9 10} {
        format {'%s' using 1:%d with lines lw 1.5 lc rgb '#1f4e9a' notitle} $data $column
    }]
    set script "set title 'Amalock outputs at tt, last 3 ns of the phase bench (45 degrees = 125 ps)'\n"
    append script "set xlabel 'Time (ns)'\nset ytics ($tics)\nset yrange \[-0.3:13.4\]\n"
    append script "set xrange \[[format %.3f [expr {1e9 * $start}]]:[format %.3f [expr {1e9 * $stop}]]\]\n"
    append script "set xtics 0.5\nset mxtics 4\nset grid xtics mxtics lt 1 lc rgb '#b0b0b0', lt 1 lc rgb '#d8d8d8'\nset bmargin 5\n"
    append script [footnote "phase bench, tt (1.8 V, 27 C), commit [identity $name], [source_of $name], scripts/plots.tcl"]
    append script "plot '$data' using 1:2 with lines lw 1.5 lc rgb '#a03030' notitle, [join $plot {, }]\n"
    gnuplot amalock_phases_tt $script
}

# Phase of every output against its final value

proc plots::deviations {waves path vdd} {
    set enable [amalock::enable_time $waves $vdd]

    # Pair each input cycle after EN with an output edge, as the wake-up measurement does
    set window [lmap crossing [amalock::input_crossings $waves] {
        if {$crossing < $enable} continue
        set crossing
    }]
    set count [expr {[llength $window] - 1}]
    if {$count < 16} {
        fail "$path: only $count whole input cycles after EN"
    }
    set starts [lrange $window 0 end-1]
    set period [expr {([lindex $window end] - [lindex $window 0]) / double($count)}]

    set latest $enable
    set traces {}
    foreach output $amalock::outputs {
        set edges [amalock::rising_edges $waves $output $vdd]
        set usable [lmap start $starts {
            if {[amalock::first_at_or_after $edges $start] eq ""} break
            set start
        }]
        set pairs [amalock::cycle_phases $output $usable $period $edges]
        set final [amalock::circular_mean [lmap {phase edge} [lrange $pairs end-15 end] {set phase}] "final phase of $output"]
        set trace {}
        set settled [amalock::first_at_or_after $edges $enable]
        foreach {phase edge} $pairs {
            set deviation [expr {abs([amalock::wrap180 [expr {$phase - $final}]])}]
            if {$deviation > 5.0} {
                set settled [expr {max($settled, $edge)}]
            }
            lappend trace $edge $deviation
        }
        set latest [expr {max($latest, $settled)}]
        lappend traces $trace
    }
    return [dict create enable $enable wake_ns [expr {1e9 * ($latest - $enable)}] traces $traces]
}

# Wake-up at tt

proc plots::wakeup_plot {} {
    variable build
    set name wakeup_tt
    set path [file join [run_folder $name] wakeup.txt]
    set wake [dict get [printed $name] wake_ns]
    set vdd 1.8
    set waves [amalock::read_waves $path]
    amalock::require $waves $path [list ckp ckn en {*}$amalock::outputs]
    set result [deviations $waves $path $vdd]
    set enable [dict get $result enable]

    # Refuse to plot a wake-up that disagrees with the bench's own figure
    set computed [dict get $result wake_ns]
    if {abs($computed - $wake) > 0.01} {
        fail "$name: wake-up from the waveform is [format %.3f $computed] ns, the bench printed $wake ns"
    }
    set blocks [lmap trace [dict get $result traces] {
        join [lmap {edge deviation} $trace {
            format "%.4f %.4g" [expr {1e9 * ($edge - $enable)}] [expr {max($deviation, 0.01)}]
        }] \n
    }]
    set data [file join $build wakeup.dat]
    write_text $data [join $blocks \n\n\n]\n

    set colours {#1f4e9a #a03030 #2e7d32 #e08000 #6a3d9a #008b8b #b8860b #505050}
    set plot [lmap k {0 1 2 3 4 5 6 7} {
        format {'%s' index %d using 1:2 with linespoints pt 7 ps 0.4 lw 1 lc rgb '%s' title 'PH%d'} \
            $data $k [lindex $colours $k] $k
    }]
    set script "set title 'Amalock wake-up from EN at tt: phase of each output against its final value'\n"
    append script "set xlabel 'Time after EN (ns)'\nset ylabel 'Phase off final (degrees)'\n"
    append script "set logscale y\nset yrange \[0.01:360\]\nset xrange \[0:50\]\nset ytics ('0.01' 0.01, '0.1' 0.1, '1' 1, '5' 5, '45' 45, '180' 180)\n"
    append script "set grid lc rgb '#d0d0d0'\nset key outside right top\nset bmargin 5\n"
    append script "set object 1 rect from graph 0, first 0.01 to graph 1, first 5 fc rgb '#e8f0e0' fs solid noborder behind\n"
    append script "set arrow 1 from [format %.3f $wake], graph 0 to [format %.3f $wake], graph 1 nohead lw 1.5 dt 2 lc rgb '#000000'\n"
    append script "set label 1 'wake_ns = [format %.1f $wake] ns' at [format %.3f [expr {$wake + 0.5}]], 100 font ',9'\n"
    append script "set label 2 '5-degree band' at 1, 3 font ',9'\n"
    append script [footnote "wakeup bench, tt (1.8 V, 27 C), en_offset 0, commit [identity $name], [source_of $name], scripts/plots.tcl"]
    append script "plot [join $plot {, }]\n"
    gnuplot amalock_wakeup_tt $script
}

# Deviation from the fitted grid at the three corners

proc plots::error_plot {} {
    variable build
    variable corners
    set columns {}
    set legends {}
    set identities {}
    foreach corner $corners {
        set name phase_$corner
        set values [printed $name]
        set phases [lmap k {0 1 2 3 4 5 6 7} {dict get $values phase${k}_deg}]
        set offset [amalock::circular_mean [lmap phase $phases k {0 1 2 3 4 5 6 7} {expr {$phase - 45.0 * $k}}] "grid offset at $corner"]
        set deviations [lmap phase $phases k {0 1 2 3 4 5 6 7} {amalock::wrap180 [expr {$phase - 45.0 * $k - $offset}]}]

        # Printed phases are rounded to 0.001 degrees, so the largest deviation must match error_deg
        set largest [tcl::mathfunc::max {*}[lmap deviation $deviations {expr {abs($deviation)}}]]
        set error [dict get $values error_deg]
        if {abs($largest - $error) > 0.01} {
            fail "$name: largest deviation [format %.3f $largest] deg, the bench printed error_deg $error"
        }
        lappend columns $deviations
        lappend legends [format "%s: error %.2f, split %+.2f" $corner $error [dict get $values split_deg]]
        lappend identities [identity $name]
        source_of $name
    }
    set lines {}
    foreach k {0 1 2 3 4 5 6 7} {
        set line "PH$k"
        foreach column $columns {
            append line [format " %.4f" [lindex $column $k]]
        }
        lappend lines $line
    }
    set data [file join $build phase_error.dat]
    write_text $data [join $lines \n]\n

    set colours {#1f4e9a #2e7d32 #a03030}
    set plot [lmap column {2 3 4} legend $legends colour $colours {
        format {'%s' using %d:xtic(1) title '%s' lc rgb '%s'} $data $column $legend $colour
    }]
    set script "set title 'Amalock deviation of each output from the fitted 45-degree grid, 1.0 GHz'\n"
    append script "set ylabel 'Deviation (degrees)'\nset yrange \[-4:6\]\nset ytics -4, 1, 4\n"
    append script "set style data histograms\nset style histogram clustered gap 1\nset style fill solid 0.8 noborder\n"
    append script "set grid ytics lc rgb '#d0d0d0'\nset key top left vertical Left reverse font ',8' samplen 1.5\nset bmargin 5\n"
    append script "set arrow 1 from graph 0, first 3 to graph 1, first 3 nohead dt 2 lc rgb '#000000'\n"
    append script "set arrow 2 from graph 0, first -3 to graph 1, first -3 nohead dt 2 lc rgb '#000000'\n"
    append script "set label 1 'limit' at graph 0.93, first 3.25 font ',8'\n"
    append script "set label 2 'limit' at graph 0.93, first -3.25 font ',8'\n"
    append script "set xzeroaxis lt -1\n"
    set commits [lsort -unique $identities]
    append script [footnote "phase bench at tt, ss_cold and ff_hot, commit [join $commits {, }], [source_of phase_tt], scripts/plots.tcl"]
    append script "plot [join $plot {, }]\n"
    gnuplot amalock_phase_error $script
}

# READY against wake-up at tt

proc plots::ready_plot {} {
    variable build
    set name ready_tt
    set case sys_phase_9.5e-09
    set path [file join [run_folder $name $case] ready.txt]
    set values [printed $name $case]
    set vdd 1.8
    set waves [amalock::read_waves $path]
    amalock::require $waves $path [list ckp ckn en ready {*}$amalock::outputs]
    set result [deviations $waves $path $vdd]
    set enable [dict get $result enable]
    set times [dict get $waves time]

    # Time READY as the bench does
    set rises [amalock::crossings $times [dict get $waves ready] [expr {$vdd / 2.0}] rise]
    set rise [amalock::first_at_or_after $rises $enable]
    if {$rise eq ""} {
        fail "$path: READY never rises after EN"
    }

    # Refuse to plot figures that disagree with the bench's own
    set computed [dict create wake_ns [dict get $result wake_ns] ready_ns [expr {1e9 * ($rise - $enable)}]]
    dict set computed margin_ns [expr {[dict get $computed ready_ns] - [dict get $computed wake_ns]}]
    dict for {figure value} $computed {
        if {abs($value - [dict get $values $figure]) > 0.01} {
            fail "$name: $figure from the waveform is [format %.3f $value] ns, the bench printed [dict get $values $figure] ns"
        }
    }
    set wake [dict get $values wake_ns]
    set ready [dict get $values ready_ns]

    # Take the largest deviation in each input cycle, at the cycle's latest output edge
    set cycles [tcl::mathfunc::min {*}[lmap trace [dict get $result traces] {expr {[llength $trace] / 2}}]]
    set lines {}
    for {set k 0} {$k < $cycles} {incr k} {
        set edge -Inf
        set largest 0.0
        foreach trace [dict get $result traces] {
            set edge [expr {max($edge, [lindex $trace [expr {2 * $k}]])}]
            set largest [expr {max($largest, [lindex $trace [expr {2 * $k + 1}]])}]
        }
        lappend lines [format "%.4f %.4g" [expr {1e9 * ($edge - $enable)}] [expr {max($largest, 0.01)}]]
    }
    set deviation_data [file join $build ready_deviation.dat]
    write_text $deviation_data [join $lines \n]\n

    # Stack EN above READY, each scaled to one lane
    set lines {}
    foreach time $times level [dict get $waves en] output [dict get $waves ready] {
        lappend lines [format "%.5f %.4f %.4f" [expr {1e9 * ($time - $enable)}] [expr {1.5 + $level / $vdd}] [expr {$output / $vdd}]]
    }
    set logic_data [file join $build ready_logic.dat]
    write_text $logic_data [join $lines \n]\n

    set stop [format %.3f [expr {1e9 * ([lindex $times end] - $enable)}]]
    set markers ""
    foreach {number at} [list 1 $wake 2 $ready] {
        append markers "set arrow $number from [format %.3f $at], graph 0 to [format %.3f $at], graph 1 nohead lw 1.5 dt 2 lc rgb '#000000'\n"
    }
    set script "set multiplot\nset lmargin at screen 0.11\nset rmargin at screen 0.96\nset xrange \[-2:$stop\]\n"
    append script "set grid xtics lc rgb '#d0d0d0'\n$markers"
    append script "set title 'Amalock READY against wake-up at tt, system clock edge 9.5 ns after EN'\n"
    append script "set tmargin at screen 0.91\nset bmargin at screen 0.71\nset format x ''\n"
    append script "set yrange \[-0.3:2.8\]\nset ytics ('READY' 0.5, 'EN' 2.0)\n"
    append script "plot '$logic_data' using 1:2 with lines lw 1.5 lc rgb '#a03030' notitle, "
    append script "'$logic_data' using 1:3 with lines lw 1.5 lc rgb '#1f4e9a' notitle\n"
    append script "unset title\nset tmargin at screen 0.69\nset bmargin at screen 0.17\nset format x '%g'\n"
    append script "set xlabel 'Time after EN (ns)'\nset ylabel 'Largest phase off final (degrees)'\n"
    append script "set logscale y\nset yrange \[0.01:360\]\nset ytics ('0.01' 0.01, '0.1' 0.1, '1' 1, '5' 5, '45' 45, '180' 180)\n"
    append script "set grid ytics lc rgb '#d0d0d0'\n"
    append script "set object 1 rect from graph 0, first 0.01 to graph 1, first 5 fc rgb '#e8f0e0' fs solid noborder behind\n"
    append script "set label 1 'wake_ns = [format %.1f $wake] ns' at [format %.3f [expr {$wake + 0.7}]], 100 font ',9'\n"
    append script "set label 2 'ready_ns = [format %.1f $ready] ns' at [format %.3f [expr {$ready - 0.7}]], 100 right font ',9'\n"
    append script "set label 3 '5-degree band' at -1, 3 font ',9'\n"
    append script [footnote "ready bench, tt (1.8 V, 27 C), sys_phase 9.5 ns, commit [identity $name], [source_of $name $case], scripts/plots.tcl"]
    append script "plot '$deviation_data' using 1:2 with linespoints pt 7 ps 0.4 lw 1 lc rgb '#1f4e9a' notitle\n"
    append script "unset multiplot\n"
    gnuplot amalock_ready_tt $script
}

# Model sweep

proc plots::model_sweep {} {
    variable root
    variable build
    set folder [file join $build model_tt]
    file delete -force $folder
    file mkdir $folder

    # Run the sweep without parameter files, so that the model takes its built-in tt values
    set command [list tclsh [file join $root scripts model_sweep.tcl]]
    say "start model_tt: $command"
    set started [clock milliseconds]
    set channel [open [list | {*}$command 2>@1] r]
    set output ""
    while {[gets $channel line] >= 0} {
        append output $line \n
        if {[string match "sweep: *" $line]} {
            say "model_tt: [string range $line 7 end]"
        }
    }
    set failed [catch {close $channel} message]
    write_text [file join $build model_tt.log] $output
    if {$failed} {
        fail "model_tt: the sweep failed, see [file join $build model_tt.log]: $message"
    }

    # Keep the table with the commit that made it, because the sweep rewrites its own
    set table [file join $root build model_sweep sweep_tt.csv]
    if {![file isfile $table]} {
        fail "model_tt: the sweep wrote no $table"
    }
    file copy $table [file join $folder sweep_tt.csv]
    write_text [file join $folder sweep.log] $output
    write_text [file join $folder commit.txt] $plots::commit\n
    say "done model_tt in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

# Phase error of the model against the input frequency

proc plots::model_plot {} {
    variable build
    variable model_codes
    variable model_frequencies
    set folder [file join $build model_tt]
    set path [file join $folder sweep_tt.csv]
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "corner,sweep,code,fin_ghz,en_ns,error_deg,split_deg,wake_ns,locked,failure"} {
        fail "$path: unexpected header [lindex $lines 0]"
    }

    # Read the frequency rows, each either a phase error or no lock
    set errors [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] corner sweep code frequency en error split wake locked failure
        if {$sweep ne "frequency"} continue
        if {$corner ne "tt"} {
            fail "$path: row of corner $corner in the tt sweep"
        }
        set key [list $code [format %.3f $frequency]]
        if {$error eq "no lock" && $locked eq "0"} {
            dict set errors $key "no lock"
        } elseif {[string is double -strict $error] && $locked eq "1"} {
            dict set errors $key $error
        } else {
            fail "$path: code $code at $frequency GHz gave no phase error ('$error', locked '$locked', $failure)"
        }
    }
    set locked 0
    foreach code $model_codes {
        foreach frequency $model_frequencies {
            if {![dict exists $errors [list $code $frequency]]} {
                fail "$path: no row for code $code at $frequency GHz"
            }
            if {[dict get $errors [list $code $frequency]] ne "no lock"} {
                incr locked
            }
        }
    }
    if {$locked == 0} {
        fail "$path: the model locks at no code and frequency"
    }

    # Refuse to plot a table that disagrees with the one the sweep printed
    set log [read_text [file join $folder sweep.log]]
    if {![regexp {phase error \(deg\) against input frequency[^\n]*\ncode +([^\n]*)\n((?:[0-7] [^\n]*\n){8})} $log -> header rows]} {
        fail "[file join $folder sweep.log] holds no table of phase error"
    }
    if {[lmap frequency $header {format %.3f $frequency}] ne $model_frequencies} {
        fail "[file join $folder sweep.log]: table columns $header"
    }
    foreach row [split [string trimright $rows] \n] {
        set cells [regexp -all -inline {no lock|\S+} [string range $row 1 end]]
        set code [string index $row 0]
        foreach frequency $model_frequencies cell $cells {
            set error [dict get $errors [list $code $frequency]]
            if {$error eq "no lock" ? $cell ne "no lock" : ![string is double -strict $cell] || abs($cell - $error) > 0.0051} {
                fail "model_tt: code $code at $frequency GHz is '$error' in sweep_tt.csv and '$cell' in the sweep's output"
            }
        }
    }

    # One block per code, with a no-lock row for each code above the curves
    set blocks {}
    foreach code $model_codes {
        set block {}
        foreach frequency $model_frequencies {
            set error [dict get $errors [list $code $frequency]]
            if {$error eq "no lock"} {
                lappend block [format "%s NaN %.2f" $frequency [expr {4.5 + 0.2 * $code}]]
            } else {
                lappend block [format "%s %.4f NaN" $frequency $error]
            }
        }
        lappend blocks [join $block \n]
    }
    set data [file join $build model_error.dat]
    write_text $data [join $blocks \n\n\n]\n

    set colours {#1f4e9a #a03030 #2e7d32 #e08000 #6a3d9a #008b8b #b8860b #505050}
    set plot {}
    foreach code $model_codes colour $colours {
        lappend plot [format {'%s' index %d using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb '%s' title 'code %d'} \
            $data $code $colour $code]
        lappend plot [format {'%s' index %d using 1:3 with points pt 2 ps 0.7 lw 1.5 lc rgb '%s' notitle} $data $code $colour]
    }
    set script "set title 'Amalock model at tt: phase error against input frequency at each band code'\n"
    append script "set xlabel 'Input frequency (GHz)'\nset ylabel 'Phase error (degrees)'\n"
    append script "set xrange \[0.84:1.16\]\nset xtics 0.85, 0.05, 1.15\nset mxtics 2\nset format x '%.2f'\n"
    append script "set yrange \[0:6.1\]\nset ytics 0, 1, 4\n"
    append script "set y2range \[0:6.1\]\nset y2tics ('0' 4.5, '1' 4.7, '2' 4.9, '3' 5.1, '4' 5.3, '5' 5.5, '6' 5.7, '7' 5.9) font ',7' scale 0\n"
    append script "set grid xtics ytics lc rgb '#d0d0d0'\nset key outside right top font ',8' samplen 2\nset bmargin 5\n"
    append script "set object 1 rect from graph 0, first 4.3 to graph 1, graph 1 fc rgb '#f0f0f0' fs solid noborder behind\n"
    append script "set label 1 'no lock' at graph -0.015, first 5.2 right\n"
    append script "set label 3 'code' at graph 1.005, graph 1.04 left font ',7'\n"
    append script "set arrow 1 from graph 0, first 3 to graph 1, first 3 nohead lw 1.5 dt 2 lc rgb '#000000'\n"
    append script "set label 2 'limit' at 1.12, 3.2 font ',8'\n"
    append script [footnote "model, built-in tt parameters, make model-sweep, commit [string trim [read_text [file join $folder commit.txt]]], scripts/plots.tcl"]
    append script "plot [join $plot {, }]\n"
    gnuplot amalock_model_error $script
}

# Command line

proc plots::main {arguments} {
    variable sets
    variable build
    set usage "usage: tclsh scripts/plots.tcl ?model|ready? ?-replot?"
    set replot [expr {[lindex $arguments end] eq "-replot"}]
    if {$replot} {
        set arguments [lrange $arguments 0 end-1]
    }
    if {[llength $arguments] > 1} {
        fail $usage
    }
    set mode [expr {[llength $arguments] == 1 ? [lindex $arguments 0] : "transistor"}]
    if {$mode ni {transistor model ready}} {
        fail $usage
    }
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    file mkdir $build

    # Simulate unless only the pictures are redrawn
    if {!$replot} {
        set plots::commit [commit]
        if {$mode eq "model"} {
            if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
                fail "Icarus Verilog (iverilog and vvp) is not on PATH"
            }
            model_sweep
        } else {
            if {[auto_execok signoff] eq ""} {
                fail "signoff is not on PATH"
            }
            set names [dict get $sets $mode]
            write_config
            simulate $names
            if {[llength $plots::failures] > 0} {
                fail "[llength $plots::failures] of [llength $names] runs failed:\n  [join $plots::failures "\n  "]"
            }
        }
    }

    switch $mode {
        transistor {
            phases_plot
            wakeup_plot
            error_plot
        }
        model {
            model_plot
        }
        ready {
            ready_plot
        }
    }
    say "all plots written"
}

if {[catch {plots::main $argv} message]} {
    puts stderr "plots: $message"
    exit 1
}
