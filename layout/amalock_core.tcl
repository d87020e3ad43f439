# Amalock core layout

# Node devices, one column per line from the pair's inner end, p row then n row: name, kit
# device, total W, L, fingers, source net, gate net. Every drain is the stage's node.
set cluster {
    MXP pfet_01v8_lvt 1.8  0.35 1 PX  X     MXN nfet_01v8 0.68 0.15 1 NX  X
    MP  pfet_01v8_lvt 10.8 0.35 2 PM  IN    MN  nfet_01v8 4.05 0.15 1 NM  IN
    MIP pfet_01v8_lvt 5.4  0.35 2 PI  GI    MIN nfet_01v8 2    0.15 1 NI  GI
    MRP pfet_01v8     0.42 0.15 1 VDD GRP   MRN nfet_01v8 6    0.15 1 VSS GRN
    -   -             0    0    0 -   -     MSN nfet_01v8 0.42 0.15 1 VSS NODE
}

# Starving devices from the bank outwards: name, kit device, W, L, fingers, drain net, gate net
set starve_p {
    MIPS pfet_01v8 36 0.25 3 PI PBIAS_INJ
    MPS  pfet_01v8 72 0.25 6 PM PBIAS_RING
    MXPS pfet_01v8 4  0.25 1 PX PBIAS_RING
}
set starve_n {
    MINS nfet_01v8 9  0.25 1 NI NBIAS_INJ
    MNS  nfet_01v8 18 0.25 2 NM NBIAS_RING
    MXNS nfet_01v8 1  0.25 1 NX NBIAS_RING
}

# Band bank units, each a switch and a unit cap with the bit on the switch's gate
set band_units {B2 B2 B2 B2 B1 B1 B0}

# Metal1 covers only the middle 30% of a wide node drain, which takes about 1.4 fF off each
# node. The diffusion keeps its full row of contacts under local interconnect.
set drain_cover 30

# Latch breaker tiers, one pfet-over-nfet column per line with the shared gate net last.
# Each device: name, kit device, W, L, far net, near net.
set breaker_a {
    {MBNP1 pfet_01v8 0.84 0.15 VDD NOR_MID} {MBNN1 nfet_01v8 0.42 0.15 VSS LATCH_B} SENSE_EVEN
    {MBNP2 pfet_01v8 0.84 0.15 LATCH_B NOR_MID} {MBNN2 nfet_01v8 0.42 0.15 VSS LATCH_B} SENSE_ODD
    {MBSP pfet_01v8 0.84 0.15 VDD FIRE} {MBSN nfet_01v8 0.42 0.5 VSS FIRE} LATCH_B
}
set breaker_b {
    {MBFP pfet_01v8 0.84 0.15 VDD FIRE_B} {MBFN nfet_01v8 0.42 0.15 VSS FIRE_B} FIRE
    {MBRP1 pfet_01v8 2 0.15 VDD RST} {MBRN1 nfet_01v8 1 0.15 NAND_MID RST} EN
    {MBRP2 pfet_01v8 2 0.15 VDD RST} {MBRN2 nfet_01v8 1 0.15 VSS NAND_MID} FIRE_B
}
set tracks_a {LATCH_B FIRE SENSE_EVEN NOR_MID}
set tracks_b {FIRE_B NAND_MID RST EN}

# Injection driver halves: name, kit device, W, L, fingers, even-column net, odd-column net,
# gate net. A resistor gives segment length and count, a cap its side and top and bottom plates.
set driver_a {
    R2   res            8.94 4    0   INJ  D    -
    M19  nfet_01v8      0.42 0.15 1   INJ  VSS  EN_LATE_B
    M17  nfet_01v8_lvt  2    0.15 1   INJ  NF4  D
    M18  nfet_01v8      3    0.15 1   VSS  NF4  EN_LATE
    M16  pfet_01v8_lvt  6    0.35 1   INJ  PH4  D
    M15  pfet_01v8      9    0.15 1   VDD  PH4  EN_LATE_B
    C2   cap            7    0    0   D    Y    -
    M14  nfet_01v8      1.5  0.15 1   VSS  NF3  EN
    M11  pfet_01v8      4.5  0.15 1   VDD  PH3  EN_B
    M13  nfet_01v8_lvt  0.75 0.15 1   Y    NF3  X
    M12  pfet_01v8_lvt  2.25 0.35 1   Y    PH3  X
}
set driver_b {
    M7   nfet_01v8_lvt  0.75 0.15 1   X    NF2  B
    M8   pfet_01v8_lvt  2.25 0.35 1   X    PH2  B
    M10  nfet_01v8      1.5  0.15 1   VSS  NF2  EN
    M9   pfet_01v8      4.5  0.15 1   VDD  PH2  EN_B
    M4   nfet_01v8      3    0.15 1   VSS  NF1  EN
    M3   pfet_01v8      9    0.15 1   VDD  PH1  EN_B
    M5   nfet_01v8_lvt  2    0.15 1   A    B    EN_LATE_B
    M6   pfet_01v8_lvt  2    0.35 1   A    B    EN_LATE
    M1   nfet_01v8_lvt  1.5  0.15 1   B    NF1  A
    M2   pfet_01v8_lvt  4.5  0.35 1   B    PH1  A
    R1   res            16.335 8  0   B    A    -
    C1   cap            7    0    0   A    Q    -
}

# Driver tracks, shared where spans are apart
set driver_tracks_a {D 0 Y 0 INJ 1 X 1 NF4 2 NF3 2 PH4 3 PH3 3 VDD 4 EN 5 EN_B 6 EN_LATE 7 EN_LATE_B 8 VSS 9}
set driver_tracks_b {B 0 Q 0 X 1 A 1 NF2 2 NF1 2 PH2 3 PH1 3 VDD 4 EN 5 EN_B 6 EN_LATE 7 EN_LATE_B 8 VSS 9}
set driver_feeds {VDD EN EN_B EN_LATE EN_LATE_B VSS}

# Sense pull-up and clamp
set pullup_devices {
    MBEP pfet_01v8 0.42 6    1 SENSE VDD EN_B
    MBEC nfet_01v8 0.42 0.15 1 VSS SENSE EN_B
}
set pullup_tracks {SENSE 0 EN_B 1 VDD 2 VSS 3}

# Stage heights and gaps
set y_vss 2.6
set channel 0.5
set box_gap 0.4
set track_pitch 0.4
set unit_pitch 3.59

# Pair midline heights
set y_link 0.9
set y_en -2.0
set shared_lines {B0 0.9 B1 0.45 B2 0 NBIAS_RING -0.45 NBIAS_INJ -0.9}

# Row tracks and straps
set pitch 0.75
set track0 -0.45
set row_y 1.6
set strap_even 1.1
set strap_odd 0.55

proc i {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [i [expr {min($x0, $x1)}]] [i [expr {min($y0, $y1)}]] [i [expr {max($x0, $x1)}]] [i [expr {max($y0, $y1)}]]
    paint $layer
}

# Straight wire on one axis
proc wire {layer width x0 y0 x1 y1} {
    set half [expr {$width / 2.0}]
    if {$x0 == $x1} {
        rect $layer [expr {$x0 - $half}] $y0 [expr {$x0 + $half}] $y1
    } else {
        rect $layer $x0 [expr {$y0 - $half}] $x1 [expr {$y0 + $half}]
    }
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [i [expr {$x - $half}]] [i [expr {$y - $half}]] [i [expr {$x + $half}]] [i [expr {$y + $half}]]
    sky130::via${level}_draw
}

# Via stack with a metal3 pad for minimum area
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
    if {$from < 3 && $to > 3} {
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    }
}

proc put {cell orient x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $cell $orient child 0 0 parent [i $x] [i $y]
}

proc bbox_of {types} {
    select top cell
    box values -200000 -200000 200000 200000
    select clear
    select area $types
    set result [select bbox]
    select clear
    return [lmap value $result {expr {$value / 200.0}}]
}

# Draw a kit device once and record its geometry. With a partial cover the generator's source
# columns, which are our drains, keep metal1 only in the middle, so the drain vias go there.
proc device_cell {type w l nf {cover 100}} {
    global geometry
    set name [format "%s_w%s_l%s_nf%d" $type [string map {. p} $w] [string map {. p} $l] $nf]
    if {$cover < 100} {
        append name _m$cover
    }
    if {[info exists geometry($name)]} {
        return $name
    }
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf $nf viagl 100 min_allc 0.2 topc 1 botc 0 viasrc $cover]]
    save $name
    lassign [bbox_of ndiffc,pdiffc] dx0 dy0 dx1 dy1
    lassign [bbox_of polycont] gx0 gy0 gx1 gy1
    lassign [bbox_of psubdiffcont,nsubdiffcont] rx0 ry0 rx1 ry1
    set step [expr {($dx1 - $dx0 - 0.17) / $nf}]
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$dx0 + 0.085 + $k * $step}]
    }
    set geometry($name) [dict create columns $columns diff [list $dy0 $dy1] bottom [expr {$dy0 - 0.06}] \
        drain [expr {$cover < 100 ? ($dy1 - $dy0) / 2.0 + 0.06 : 0.25}] \
        gate [list [expr {$gx0 - 0.06}] [expr {$gy0 - 0.03}] [expr {$gx1 + 0.06}] [expr {$gy1 + 0.03}]] \
        ring [list [expr {$rx0 + 0.085}] [expr {$ry0 - 0.03}] [expr {$ry1 + 0.03}]] box [bbox_of *]]
    return $name
}

proc node_device {type w l f} {
    global drain_cover
    set finger [expr {$w / double($f)}]
    return [device_cell $type $finger $l $f [expr {$finger >= 1.5 ? $drain_cover : 100}]]
}

# Draw a kit cap or resistor once
proc kit_cell {device values} {
    global geometry
    set name [string map {. p} [join [concat $device [dict values $values]] _]]
    if {![info exists geometry($name)]} {
        load $name -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__${device}_draw [dict merge [sky130::sky130_fd_pr__${device}_defaults] $values]
        save $name
        set geometry($name) [dict create ends [bbox_of xpolycontact] box [bbox_of *]]
    }
    return $name
}

proc cap_cell {side {contacts 100}} {
    return [kit_cell cap_mim_m3_1 [list w $side l $side bconnect 0 ccov $contacts]]
}

proc res_cell {length segments} {
    return [kit_cell res_high_po_0p35 [list w 0.35 l $length nx $segments snake 1]]
}

# Place a device turned so that its fingers run along x, gate contact east. Orientation 90 puts
# the first column on top, 90v at the bottom.
proc place {cell orient x_east edge y_edge} {
    global geometry
    set shape $geometry($cell)
    set sign [expr {$orient eq "90" ? -1 : 1}]
    lassign [dict get $shape box] bx0 by0 bx1 by1
    lassign [dict get $shape diff] dy0 dy1
    lassign [dict get $shape gate] gx0 gy0 gx1 gy1
    set ox [expr {$x_east - $by1}]
    set low [expr {min($sign * $bx0, $sign * $bx1)}]
    set high [expr {max($sign * $bx0, $sign * $bx1)}]
    set oy [expr {$edge eq "bottom" ? $y_edge - $low : $y_edge - $high}]
    put $cell $orient $ox $oy
    set gate_y [lmap x [list $gx0 $gx1] {expr {$oy + $sign * $x}}]
    return [dict create drain [dict get $shape drain] west [expr {$ox + $dy0 - 0.06}] east [expr {$ox + $dy1 + 0.06}] \
        stripes [lmap x [dict get $shape columns] {expr {$oy + $sign * $x}}] \
        gate [list [expr {$ox + $gy0}] [tcl::mathfunc::min {*}$gate_y] [expr {$ox + $gy1}] [tcl::mathfunc::max {*}$gate_y]] \
        gx [expr {$ox + ($gy0 + $gy1) / 2.0}] gy [expr {$oy + $sign * ($gx0 + $gx1) / 2.0}] \
        ring [expr {$oy + $sign * [lindex [dict get $shape ring] 0]}] \
        box [list [expr {$ox + $by0}] [expr {$oy + $low}] $x_east [expr {$oy + $high}]]]
}

# Place a device upright
proc place_upright {cell x y_top} {
    global geometry
    set shape $geometry($cell)
    lassign [dict get $shape box] bx0 by0 bx1 by1
    lassign [dict get $shape gate] gx0 gy0 gx1 gy1
    set oy [expr {$y_top - $by1}]
    put $cell 0 $x $oy
    return [dict create columns [lmap c [dict get $shape columns] {expr {$x + $c}}] \
        bottom [expr {$oy + [dict get $shape bottom]}] ring [expr {$x + [lindex [dict get $shape ring] 0]}] \
        gate [list [expr {$x + $gx0}] [expr {$oy + $gy0}] [expr {$x + $gx1}] [expr {$oy + $gy1}]] \
        box [list [expr {$x + $bx0}] [expr {$oy + $by0}] [expr {$x + $bx1}] [expr {$oy + $by1}]]]
}

# Join even stripes by a west bar, put a via on each odd stripe
proc terminals {pin {offset 0.25}} {
    set x_bar [expr {[dict get $pin west] - 0.255}]
    foreach y [dict get $pin stripes] k [lsearch -all [dict get $pin stripes] *] {
        if {$k % 2 == 0} {
            wire metal1 0.23 [expr {$x_bar - 0.115}] $y [dict get $pin west] $y
            lappend even $y
        } else {
            set x_drain [expr {[dict get $pin west] + $offset}]
            via 1 $x_drain $y
            lappend odd [list $x_drain $y]
        }
    }
    wire metal1 0.23 $x_bar [expr {[tcl::mathfunc::min {*}$even] - 0.115}] $x_bar [expr {[tcl::mathfunc::max {*}$even] + 0.115}]
    rect metal1 {*}[dict get $pin gate]
    return [dict create source [list $x_bar [lindex $even 0]] drains $odd]
}

# Gate via point clear of the stripes
proc gate_x {pin half} {
    return [expr {max([dict get $pin gx], [dict get $pin east] + 0.14 + $half)}]
}

# Tie a gate to the ring
proc tie {pin} {
    set x [gate_x $pin 0.115]
    wire metal1 0.23 $x [dict get $pin gy] $x [dict get $pin ring]
}

# Tallest turned device box
proc row_height {args} {
    global geometry
    set height 0
    foreach table $args {
        foreach {n type w l f s g} $table {
            if {$n ne "-"} {
                lassign [dict get $geometry([device_cell $type [expr {$w / double($f)}] $l $f]) box] bx0 by0 bx1 by1
                set height [expr {max($height, $bx1 - $bx0)}]
            }
        }
    }
    return $height
}

# Stage above the pair's midline, inner end at x = 0. The upper stage of a pair lifts its reset
# nfet's gate for RST, the lower one its reset pfet's gate for EN.
proc draw_stage {name injected upper} {
    global cluster starve_p starve_n band_units geometry y_vss channel box_gap track_pitch unit_pitch

    # Draw every device cell before the stage is loaded, because drawing one changes the edit
    # cell. Unit caps keep a quarter of their top-plate vias, which takes a little off the node.
    set sense [device_cell nfet_01v8 0.42 0.15 1]
    set switch [device_cell nfet_01v8 1 0.15 1]
    set cap [cap_cell 2.05 25]
    set n_table {}
    foreach {np tp wp lp fp sp gp nn tn wn ln fn sn gn} $cluster {
        lappend n_table $nn $tn $wn $ln $fn $sn $gn
        foreach n [list $np $nn] type [list $tp $tn] w [list $wp $wn] l [list $lp $ln] f [list $fp $fn] {
            if {$n ni {- MSN}} {
                node_device $type $w $l $f
            }
        }
    }
    lassign [dict get $geometry($sense) box] bx0 by0 bx1 by1
    set n_near [expr {$y_vss + 0.3 + max([row_height $n_table], $by1 - $by0)}]
    set p_near [expr {$n_near + $channel}]
    set y_strap [expr {$n_near + $channel / 2.0}]
    set n_near_s [expr {$y_vss + 0.3 + [row_height $starve_n]}]
    set p_near_s [expr {$n_near_s + $channel}]
    set p_top_s [expr {$p_near_s + [row_height $starve_p]}]
    load $name -silent

    # Place node device columns
    set x_limit -0.25
    foreach {np tp wp lp fp sp gp nn tn wn ln fn sn gn} $cluster {
        set cells {}
        if {$np ne "-"} {
            lappend cells $np [node_device $tp $wp $lp $fp]
        }
        lappend cells $nn [expr {$nn eq "MSN" ? $sense : [node_device $tn $wn $ln $fn]}]
        set offset 0
        foreach {n cell} $cells {
            lassign [dict get $geometry($cell) box] bx0 by0 bx1 by1
            lassign [dict get $geometry($cell) gate] gx0 gy0 gx1 gy1
            set offset [expr {max($offset, $n eq "MSN" ? $bx1 - ($gx0 + $gx1) / 2.0 : $by1 - ($gy0 + $gy1) / 2.0)}]
        }
        set x_gate [expr {$x_limit - $offset}]
        set west $x_limit
        foreach {n cell} $cells {
            lassign [dict get $geometry($cell) box] bx0 by0 bx1 by1
            lassign [dict get $geometry($cell) gate] gx0 gy0 gx1 gy1
            set x_east [expr {$x_gate + $by1 - ($gy0 + $gy1) / 2.0}]
            if {$n eq "MSN"} {
                set pin [place_upright $cell [expr {$x_gate - ($gx0 + $gx1) / 2.0}] $n_near]
            } elseif {$n eq $nn} {
                set pin [place $cell 90v $x_east top $n_near]
            } else {
                set pin [place $cell 90 $x_east bottom $p_near]
            }
            dict set pins $n $pin
            set west [expr {min($west, [lindex [dict get $pin box] 0])}]
        }
        set x_limit [expr {$west - $box_gap}]
    }
    set x_cluster_end [expr {$x_limit + $box_gap}]

    # Set well and track heights
    set p_top 0
    foreach n {MP MXP MIP MRP} {
        set p_top [expr {max($p_top, [lindex [dict get $pins $n box] 3])}]
    }
    rect nwell $x_cluster_end $p_near -0.25 $p_top
    set y_vdd [expr {$p_top + 0.2}]
    foreach p_net {PI PM PX} n_net {NI NM NX} k {0 1 2} {
        dict set tracks $p_net [expr {$y_vdd + 0.45 + $k * 0.65}]
        dict set tracks $n_net [expr {$y_vss - ($k + 1) * $track_pitch}]
    }

    # Connect drains, sources and rings. The pfets' source tracks are on metal4 because they
    # pass over the starving pfets, whose drains gather on metal3.
    foreach {np tp wp lp fp sp gp nn tn wn ln fn sn gn} $cluster {
        foreach n [list $np $nn] source [list $sp $sn] rail [list $y_vdd $y_vss] {
            if {$n in {- MSN}} {
                continue
            }
            set pin [dict get $pins $n]
            set ring [dict get $pin ring]
            set terms [terminals $pin [dict get $pin drain]]
            foreach drain [dict get $terms drains] {
                lassign $drain x y
                wire metal2 0.26 $x $y $x $y_strap
                lappend ends $x
            }
            lassign [dict get $terms source] xs ys
            if {$source in {VDD VSS}} {
                wire metal1 0.23 $xs $ys $xs $ring
            } else {
                via 1 $xs $ys
                wire metal2 0.26 $xs $ys $xs [dict get $tracks $source]
                if {$source in {PI PM PX}} {
                    stack 2 4 $xs [dict get $tracks $source]
                }
                dict set spans $source $xs
            }
            lassign [dict get $pin box] bx0 by0 bx1 by1
            rect metal1 [expr {$bx0 + 0.3}] $ring [expr {$bx1 - 0.3}] $rail
        }
    }

    # Connect the sense device
    set pin [dict get $pins MSN]
    lassign [dict get $pin gate] gx0 gy0 gx1 gy1
    lassign [dict get $pin columns] c0 c1
    lassign [dict get $pin box] bx0 by0 bx1 by1
    set ring [dict get $pin ring]
    set bottom [dict get $pin bottom]
    set x_sense [expr {($gx0 + $gx1) / 2.0}]
    set y_gate [expr {($gy0 + $gy1) / 2.0}]
    rect metal1 $gx0 $gy0 $gx1 $gy1
    via 1 $x_sense $y_gate
    wire metal2 0.26 $x_sense $y_gate $x_sense $y_strap
    lappend ends $x_sense
    wire metal1 0.23 $ring $bottom $c0 $bottom
    rect metal1 [expr {$ring - 0.115}] $y_vss [expr {$ring + 0.115}] $by1
    via 1 $c1 [expr {$bottom + 0.17}]
    wire metal2 0.26 $c1 [expr {$bottom + 0.17}] $c1 [expr {$by0 - 0.2}]
    via 2 $c1 [expr {$by0 - 0.2}]
    dict set stage sense [list $c1 [expr {$by0 - 0.2}]]

    # Join shared gates
    set y_inj [expr {[dict get $tracks PX] + 0.7}]
    foreach {np tp wp lp fp sp gp nn tn wn ln fn sn gn} $cluster {
        if {$gp ne $gn} {
            continue
        }
        set upper_pin [dict get $pins $np]
        set lower_pin [dict get $pins $nn]
        set x [expr {max([gate_x $upper_pin 0.18], [gate_x $lower_pin 0.18])}]
        set y_top [dict get $upper_pin gy]
        set y_bottom [dict get $lower_pin gy]
        stack 1 3 $x $y_bottom
        if {$gp ne "GI" || $injected} {
            stack 1 3 $x $y_top
            wire metal3 0.3 $x $y_bottom $x $y_top
        } else {
            wire metal3 0.3 $x $y_bottom $x [expr {$y_top - 0.6}]
            tie $upper_pin
            tie $lower_pin
        }
        if {$gp eq "GI" && $injected} {
            wire metal3 0.3 $x $y_top $x $y_inj
            via 3 $x $y_inj
        }
        dict set stage gate_$gp [list $x $y_bottom $y_top]
    }

    # Lift one reset gate
    set lifted [dict get $pins [expr {$upper ? "MRN" : "MRP"}]]
    tie [dict get $pins [expr {$upper ? "MRP" : "MRN"}]]
    set x_reset [expr {max([gate_x $lifted 0.18], [dict get $lifted west] + 0.8)}]
    stack 1 4 $x_reset [dict get $lifted gy]

    # Draw the node strap
    set x_comb [expr {$x_cluster_end - 0.6}]
    wire metal2 0.2 $x_comb $y_strap [tcl::mathfunc::max {*}$ends] $y_strap
    stack 2 4 $x_comb $y_strap

    # Draw the band bank. Metal3 keeps 1.34 um from every MIM cap but its own.
    set cy [expr {$y_strap - 0.73}]
    set x_unit [expr {$x_comb - 2.6}]
    set shape $geometry($switch)
    lassign [dict get $shape box] bx0 by0 bx1 by1
    lassign [dict get $shape columns] c0 c1
    lassign [dict get $shape gate] gx0 gy0 gx1 gy1
    lassign [dict get $shape diff] dy0 dy1
    set oy [expr {$cy + 0.9 - $by1}]
    set x_ring [lindex [dict get $shape ring] 0]
    set line_y [dict create B0 [expr {$cy + 0.6}] B1 [expr {$cy + 1.05}] B2 [expr {$cy + 1.5}]]
    foreach bit $band_units k [lsearch -all $band_units *] {
        set cx [expr {$x_unit - $unit_pitch * $k}]
        put $cap 90 $cx $cy
        put $switch 0 $cx $oy
        stack 1 3 [expr {$cx + $c1}] [expr {$oy + $dy0 + 0.15}]
        wire metal1 0.23 [expr {$cx + $x_ring}] [expr {$oy + $dy1 - 0.1}] [expr {$cx + $c0}] [expr {$oy + $dy1 - 0.1}]
        wire metal1 0.23 [expr {$cx + $x_ring}] $y_vss [expr {$cx + $x_ring}] [expr {$oy + $dy1}]
        rect metal1 [expr {$cx + $gx0}] [expr {$oy + $gy0}] [expr {$cx + $gx1}] [expr {$oy + $gy1}]
        set yg [expr {$oy + ($gy0 + $gy1) / 2.0}]
        via 1 $cx $yg
        wire metal2 0.26 $cx $yg $cx [dict get $line_y $bit]
        dict lappend x_gates $bit $cx
    }
    set x_bank_end [expr {$x_unit - $unit_pitch * ([llength $band_units] - 1)}]
    wire metal4 0.3 $x_bank_end $y_strap $x_comb $y_strap

    # Drop the bit lines
    set x_drop [expr {$x_bank_end - 2.6}]
    foreach bit {B0 B1 B2} {
        set y_line [dict get $line_y $bit]
        wire metal2 0.2 $x_drop $y_line [tcl::mathfunc::max {*}[dict get $x_gates $bit]] $y_line
        stack 2 3 $x_drop $y_line
        wire metal3 0.3 $x_drop $y_line $x_drop 1.2
        dict set stage drop_$bit $x_drop
        set x_drop [expr {$x_drop - 0.7}]
    }

    # Place starving devices
    set y_vdd_s [expr {$p_top_s + 0.2}]
    set y_bias [dict create PBIAS_RING [expr {$y_vdd_s + 0.4}] PBIAS_INJ [expr {$y_vdd_s + 0.9}]]
    set x_start [expr {$x_drop - 0.3}]
    set x_west $x_start
    foreach table [list $starve_p $starve_n] orient {90 90v} edge {bottom top} y_edge [list $p_near_s $n_near_s] rail [list $y_vdd_s $y_vss] {
        set x $x_start
        foreach {n type w l f drain gate} $table {
            set pin [place [device_cell $type [expr {$w / double($f)}] $l $f] $orient $x $edge $y_edge]
            set terms [terminals $pin]
            set ys [lmap point [dict get $terms drains] {lindex $point 1}]
            set xd [lindex [dict get $terms drains] 0 0]
            set y_track [dict get $tracks $drain]
            if {$orient eq "90"} {
                foreach y $ys {
                    via 2 $xd $y
                }
                lappend ys $y_track
                wire metal3 0.3 $xd [tcl::mathfunc::min {*}$ys] $xd [tcl::mathfunc::max {*}$ys]
                via 3 $xd $y_track
                wire metal4 0.3 $xd $y_track [dict get $spans $drain] $y_track
            } else {
                wire metal2 0.26 $xd [tcl::mathfunc::max {*}$ys] $xd $y_track
                wire metal2 0.2 $xd $y_track [dict get $spans $drain] $y_track
            }
            lassign [dict get $terms source] xs ys
            set ring [dict get $pin ring]
            wire metal1 0.23 $xs $ys $xs $ring

            # Strap the ring to the rail at both ends only, to stay clear of the wide-metal spacing rule
            lassign [dict get $pin box] bx0 by0 bx1 by1
            foreach x [list [expr {$bx0 + 0.3}] [expr {$bx1 - 1.3}]] {
                rect metal1 $x $ring [expr {$x + 1.0}] $rail
            }
            set xg [gate_x $pin 0.18]
            stack 1 3 $xg [dict get $pin gy]
            if {$orient eq "90"} {
                wire metal3 0.3 $xg [dict get $pin gy] $xg [dict get $y_bias $gate]
                via 2 $xg [dict get $y_bias $gate]
            } else {
                wire metal3 0.3 $xg [dict get $pin gy] $xg 1.2
                dict set stage drop_$n $xg
            }
            set x [expr {$bx0 - $box_gap}]
            set x_west [expr {min($x_west, $bx0 - 0.3)}]
        }
    }
    rect nwell $x_west $p_near_s $x_start $p_top_s

    # Run rails and bias lines
    wire metal1 0.3 $x_west $y_vss -0.25 $y_vss
    wire metal1 0.3 $x_start $y_vdd -0.25 $y_vdd
    wire metal1 0.3 $x_start $y_vdd $x_start $y_vdd_s
    wire metal1 0.3 $x_west $y_vdd_s $x_start $y_vdd_s
    dict for {net y} $y_bias {
        wire metal2 0.2 $x_west $y $x_start $y
    }
    save $name
    return [dict merge $stage [dict create strap $y_strap strap_east [tcl::mathfunc::max {*}$ends] inj $y_inj \
        reset [list $x_reset [dict get $lifted gy]] comb_end $x_bank_end x_west $x_west lines $y_bias \
        vdd [list $y_vdd $y_vdd_s]]]
}

# Pair: stage s above the midline, stage s+4 mirrored below. The two cross links cross each
# other twice so that both nodes see the same crossings.
proc draw_pair {name upper lower} {
    global stage y_link y_en shared_lines
    load $name -silent
    put [dict get $upper cell] 0 0 0
    put [dict get $lower cell] v 0 0
    set strap [dict get $stage strap]
    lassign [dict get $stage gate_X] x_cross y_cross y_cross_p
    lassign [dict get $stage gate_IN] x_in y_in

    # Cross links
    foreach sign {1 -1} x_down [list [expr {$x_cross - 1.4}] [expr {$x_cross - 2.5}]] {
        set y_turn [expr {-$sign * $y_link}]
        via 2 $x_down [expr {$sign * $strap}]
        wire metal3 0.3 $x_down [expr {$sign * $strap}] $x_down $y_turn
        via 2 $x_down $y_turn
        wire metal2 0.2 [expr {$x_down - 0.14}] $y_turn [expr {$x_cross + 0.14}] $y_turn
        via 2 $x_cross $y_turn
        wire metal3 0.3 $x_cross $y_turn $x_cross [expr {-$sign * $y_cross}]
    }

    # Draw exits and inputs
    wire metal2 0.2 $x_cross -$y_cross_p 0 -$y_cross_p
    wire metal2 0.2 [dict get $stage strap_east] -$strap 0 -$strap
    foreach sign {1 -1} {
        via 3 $x_in [expr {$sign * $y_in}]
        wire metal4 0.3 $x_in [expr {$sign * $y_in}] 0 [expr {$sign * $y_in}]
    }

    # Run SENSE, RST and EN
    lassign [dict get $stage sense] x_sense y_sense
    wire metal2 0.2 $x_sense 0 0 0
    stack 2 3 $x_sense 0
    wire metal3 0.3 $x_sense $y_sense $x_sense -$y_sense
    lassign [dict get $upper reset] x_reset y_reset
    wire metal4 0.3 [expr {$x_reset - 0.15}] 0 -0.3 0
    wire metal4 0.3 $x_reset 0 $x_reset $y_reset
    via 3 -0.3 0
    wire metal3 0.3 -0.3 0 0 0
    lassign [dict get $lower reset] x_reset y_reset
    wire metal4 0.3 [dict get $stage x_west] $y_en -0.3 $y_en
    wire metal4 0.3 $x_reset [expr {$y_en + 0.15}] $x_reset -$y_reset
    via 3 -0.2 $y_en
    wire metal3 0.3 -0.2 $y_en 0 $y_en

    # Join shared lines
    set drops [dict create B0 drop_B0 B1 drop_B1 B2 drop_B2 NBIAS_RING {drop_MNS drop_MXNS} NBIAS_INJ drop_MINS]
    foreach {net y} $shared_lines {
        set xs [lmap key [dict get $drops $net] {dict get $stage $key}]
        foreach x $xs {
            wire metal3 0.3 $x 1.2 $x -1.2
            via 2 $x $y
        }
        wire metal2 0.2 [dict get $stage x_west] $y [expr {[tcl::mathfunc::max {*}$xs] + 0.14}] $y
    }
    save $name
}

# Breaker tier: VSS rail at y = 0, n row, tracks, p row, VDD rail
proc draw_tier {name columns tracks} {
    global geometry box_gap
    set track_pitch 0.45
    set n_height 0
    set p_height 0
    foreach {p n g} $columns {
        foreach device [list $p $n] height {p_height n_height} {
            lassign $device dn type w l
            lassign [dict get $geometry([device_cell $type $w $l 1]) box] bx0 by0 bx1 by1
            set $height [expr {max([set $height], $bx1 - $bx0)}]
        }
    }
    load $name -silent
    set n_near [expr {0.35 + $n_height}]
    foreach net $tracks k [lsearch -all $tracks *] {
        dict set y_track $net [expr {$n_near + 0.4 + $k * $track_pitch}]
    }
    set p_near [expr {$n_near + 0.4 + [llength $tracks] * $track_pitch}]
    set y_vdd [expr {$p_near + $p_height + 0.2}]
    set x 0
    foreach {p n g} $columns {
        set offset 0
        foreach device [list $p $n] {
            lassign $device dn type w l
            set shape $geometry([device_cell $type $w $l 1])
            lassign [dict get $shape box] bx0 by0 bx1 by1
            lassign [dict get $shape gate] gx0 gy0 gx1 gy1
            set offset [expr {max($offset, ($gy0 + $gy1) / 2.0 - $by0)}]
        }
        set pins {}
        foreach device [list $p $n] orient {90 90v} edge {bottom top} y_edge [list $p_near $n_near] y_rail [list $y_vdd 0] {
            lassign $device dn type w l
            set cell [device_cell $type $w $l 1]
            lassign [dict get $geometry($cell) box] bx0 by0 bx1 by1
            lassign [dict get $geometry($cell) gate] gx0 gy0 gx1 gy1
            set pin [place $cell $orient [expr {$x + $offset + $by1 - ($gy0 + $gy1) / 2.0}] $edge $y_edge]
            lassign [dict get $pin box] bx0 by0 bx1 by1
            rect metal1 [expr {$bx0 + 0.3}] [dict get $pin ring] [expr {$bx1 - 0.3}] $y_rail
            lappend pins $pin
        }
        lassign $pins pin_p pin_n
        set x [expr {max([lindex [dict get $pin_p box] 2], [lindex [dict get $pin_n box] 2]) + $box_gap}]

        # Connect drains and far stripes
        set near_p [lindex $p 5]
        set near_n [lindex $n 5]
        set x_shared [expr {max([dict get $pin_p west], [dict get $pin_n west]) + ([lindex $n 4] eq "VSS" ? 0.18 : 0.47)}]
        set x_drains {}
        foreach device [list $p $n] pin $pins rail {VDD VSS} {
            lassign $device dn type w l far near
            set offset [expr {$near_p eq $near_n ? $x_shared - [dict get $pin west] : ($far eq $rail ? 0.18 : 0.47)}]
            set terms [terminals $pin $offset]
            lassign [lindex [dict get $terms drains] 0] xd yd
            lappend x_drains $xd
            lassign [dict get $terms source] xs ys
            if {$far eq $rail} {
                wire metal1 0.23 $xs $ys $xs [dict get $pin ring]
            } else {
                stack 1 3 $xs $ys
                wire metal3 0.3 $xs $ys $xs [dict get $y_track $far]
                via 2 $xs [dict get $y_track $far]
                dict lappend spans $far $xs
            }
            set y_near [dict get $y_track $near]
            if {$near_p eq $near_n} {
                stack 2 3 $xd $yd
            } elseif {$rail eq "VDD"} {
                stack 2 4 $xd $yd
                wire metal4 0.3 $xd $yd $xd $y_near
                stack 2 4 $xd $y_near
            } else {
                stack 2 3 $xd $yd
                wire metal3 0.3 $xd $yd $xd $y_near
                via 2 $xd $y_near
            }
            dict lappend spans $near $xd
        }
        if {$near_p eq $near_n} {
            set xd [lindex $x_drains 0]
            wire metal3 0.3 $xd [dict get $pin_n gy] $xd [dict get $pin_p gy]
            via 2 $xd [dict get $y_track $near_p]
        }

        # Join the gates
        set xg [expr {max([gate_x $pin_p 0.18], [gate_x $pin_n 0.18], [tcl::mathfunc::max {*}$x_drains] + 0.7)}]
        foreach pin $pins {
            lassign [dict get $pin gate] gx0 gy0 gx1 gy1
            rect metal1 $gx0 $gy0 [expr {$xg + 0.18}] $gy1
            stack 1 3 $xg [dict get $pin gy]
        }
        wire metal3 0.3 $xg [dict get $pin_n gy] $xg [dict get $pin_p gy]
        if {[dict exists $y_track $g]} {
            via 2 $xg [dict get $y_track $g]
            dict lappend spans $g $xg
        }
        dict set tier gate_$g [list $xg [dict get $pin_n gy] [dict get $pin_p gy]]
        set x [expr {max($x, $xg + 0.6)}]
    }
    set width [expr {$x - $box_gap}]
    rect nwell 0 $p_near $width [expr {$y_vdd - 0.2}]
    wire metal1 0.3 0 0 $width 0
    wire metal1 0.3 0 $y_vdd $width $y_vdd
    dict for {net xs} $spans {
        set y [dict get $y_track $net]
        wire metal2 0.2 [expr {[tcl::mathfunc::min {*}$xs] - 0.14}] $y [expr {[tcl::mathfunc::max {*}$xs] + 0.14}] $y
    }
    save $name
    return [dict merge $tier [dict create spans $spans width $width top [expr {$y_vdd + 0.15}] tracks $y_track]]
}

# Resistor in a row
proc place_res {cell x left right tracks spans_name} {
    global geometry row_y track0 pitch
    upvar $spans_name spans
    lassign [dict get $geometry($cell) box] bx0 by0 bx1 by1
    lassign [dict get $geometry($cell) ends] ex0 ey0 ex1 ey1
    set xc [expr {$x + 0.3 - $bx0}]
    set yc [expr {$row_y + 0.5 - $by0}]
    getcell $cell child 0 0 parent [i $xc] [i $yc]
    foreach {net dx} [list $left [expr {$ex0 + 0.175}] $right [expr {$ex1 - 0.175}]] {
        set xe [expr {$xc + $dx}]
        set ye [expr {$yc + ($ey0 + $ey1) / 2.0}]
        box values [i [expr {$xe - 0.085}]] [i [expr {$ye - 0.085}]] [i [expr {$xe + 0.085}]] [i [expr {$ye + 0.085}]]
        sky130::mcon_draw
        via 1 $xe $ye
        via 2 $xe $ye
        set yt [expr {$track0 - [dict get $tracks $net] * $pitch}]
        wire metal3 0.38 $xe $ye $xe $yt
        via 2 $xe $yt
        dict lappend spans $net $xe
    }
    return [expr {$xc + $bx1 + 0.9}]
}

# Cap in a row; other metal3 keeps 1.4 um from the plate
proc place_cap {cell side x top bottom tracks spans_name} {
    global row_y track0 pitch
    upvar $spans_name spans
    set half [expr {$side / 2.0}]
    set xc [expr {$x + 2.5 + $half + 0.93}]
    set yc [expr {$row_y + 0.5 + $half + 0.2}]
    getcell $cell child 0 0 parent [i $xc] [i $yc]
    set xb [expr {$xc + 1.5}]
    set yt [expr {$track0 - [dict get $tracks $bottom] * $pitch}]
    wire metal3 0.38 $xb [expr {$yc - $half}] $xb $yt
    via 2 $xb $yt
    dict lappend spans $bottom $xb
    set x_top [expr {$xc - $half - 2.33}]
    set y_top [expr {$yc + $half + 0.8}]
    wire metal4 0.6 [expr {$xc - 2.0}] $yc [expr {$xc - 2.0}] $y_top
    wire metal4 0.6 [expr {$xc - 1.7}] $y_top $x_top $y_top
    via 3 $x_top $y_top
    set yt [expr {$track0 - [dict get $tracks $top] * $pitch}]
    wire metal3 0.38 $x_top $y_top $x_top $yt
    via 2 $x_top $yt
    dict lappend spans $top $x_top
    return [expr {$xc + $half + 0.93 + 1.5}]
}

# Device row over its tracks
proc draw_row {parent devices tracks} {
    global geometry pitch track0 row_y strap_even strap_odd
    foreach {name type width length fingers even odd gate} $devices {
        switch $type {
            res {res_cell $width $length}
            cap {cap_cell $width}
            default {device_cell $type [expr {$width / double($fingers)}] $length $fingers}
        }
    }
    load $parent -silent
    set x 0.6
    set spans [dict create]
    set wells {}
    set run_open 0
    foreach {name type width length fingers even odd gate} $devices {
        if {$type in {res cap}} {
            set x [expr {$type eq "res" ? [place_res [res_cell $width $length] $x $even $odd $tracks spans] \
                : [place_cap [cap_cell $width] $width $x $even $odd $tracks spans]}]
            set run_open 0
            continue
        }
        set cell [device_cell $type [expr {$width / double($fingers)}] $length $fingers]
        set shape $geometry($cell)
        lassign [dict get $shape box] bx0 by0 bx1 by1
        set columns [dict get $shape columns]
        set first [lindex $columns 0]
        set last [lindex $columns end]

        # Place the device
        set origin_x [expr {$x - $bx0 + 0.3}]
        set origin_y [expr {$row_y - [dict get $shape bottom]}]
        put $cell 0 $origin_x $origin_y
        if {[string match pfet* $type]} {
            set well [list [expr {$origin_x + $bx0}] [expr {$origin_x + $bx1}] [expr {$origin_y + $by1}]]
            if {$run_open} {
                lassign [lindex $wells end] left right top
                lset wells end [list $left [lindex $well 1] [expr {max($top, [lindex $well 2])}]]
            } else {
                lappend wells $well
            }
        }
        set run_open [string match pfet* $type]

        # Strap the columns
        set xs_even [expr {$origin_x + $first - 0.5}]
        set xs_odd [expr {$origin_x + $last + 0.5}]
        foreach column $columns k [lsearch -all $columns *] {
            set cx [expr {$origin_x + $column}]
            set ystrap [expr {$k % 2 == 0 ? $strap_even : $strap_odd}]
            wire metal1 0.23 $cx [expr {$origin_y + [dict get $shape bottom] + 0.1}] $cx [expr {$ystrap - 0.1}]
            via 1 $cx $ystrap
        }
        set last_even [lindex $columns [expr {$fingers - $fingers % 2}]]
        wire metal2 0.3 $xs_even $strap_even [expr {$origin_x + $last_even}] $strap_even
        wire metal2 0.3 [expr {$origin_x + [lindex $columns 1]}] $strap_odd $xs_odd $strap_odd
        via 2 $xs_even $strap_even
        via 2 $xs_odd $strap_odd

        # Lift the gate
        lassign [dict get $shape gate] gx0 gy0 gx1 gy1
        rect metal1 [expr {$origin_x + $gx0}] [expr {$origin_y + $gy0}] [expr {$origin_x + $gx1}] [expr {$origin_y + $gy1}]
        set xg [expr {$origin_x + ($first + $last) / 2.0}]
        set yg [expr {$origin_y + ($gy0 + $gy1) / 2.0}]
        via 1 $xg $yg
        via 2 $xg $yg

        # Tie the body
        lassign [dict get $shape ring] rx ry0 ry1
        set body [expr {[string match pfet* $type] ? "VDD" : "VSS"}]
        set xb [expr {$origin_x + $rx}]
        set yb [expr {$track0 - [dict get $tracks $body] * $pitch}]
        wire metal1 0.23 $xb [expr {$origin_y + $ry1}] $xb $yb
        via 1 $xb $yb
        dict lappend spans $body $xb

        # Drop to the tracks
        foreach {net xv ystart} [list $even $xs_even $strap_even $odd $xs_odd $strap_odd $gate $xg $yg] {
            set yt [expr {$track0 - [dict get $tracks $net] * $pitch}]
            wire metal3 0.38 $xv $ystart $xv $yt
            via 2 $xv $yt
            dict lappend spans $net $xv
        }
        set x [expr {$origin_x + $bx1 + 0.9}]
    }

    # Draw pfet wells
    foreach well $wells {
        lassign $well left right top
        rect nwell [expr {$left - 0.2}] [expr {$row_y - 1.2}] [expr {$right + 0.2}] [expr {$top + 0.2}]
    }
    return [list $x $spans]
}

# Row tracks
proc draw_tracks {tracks spans west east width} {
    global pitch track0
    foreach {net track} $tracks {
        set xs [dict get $spans $net]
        set x0 [expr {$net in $west ? 0 : [tcl::mathfunc::min {*}$xs]}]
        set x1 [expr {$net in $east ? $width : [tcl::mathfunc::max {*}$xs]}]
        set y [expr {$track0 - $track * $pitch}]
        wire metal2 0.3 [expr {$x0 - 0.15}] $y [expr {$x1 + 0.15}] $y
    }
}

# Driver folded in two: the input half is turned about under the INJ half so that the track
# bands meet, and X and the feeds cross between them past the far end
proc draw_driver {} {
    global driver_a driver_b driver_tracks_a driver_tracks_b driver_feeds pitch track0
    set shared [concat X $driver_feeds]
    lassign [draw_row amalock_drv_a $driver_a $driver_tracks_a] width_a spans_a
    lassign [draw_row amalock_drv_b $driver_b $driver_tracks_b] width_b spans_b
    set fold [expr {max($width_a, $width_b)}]
    load amalock_drv_a -silent
    draw_tracks $driver_tracks_a $spans_a INJ $shared $fold
    save amalock_drv_a
    load amalock_drv_b -silent
    draw_tracks $driver_tracks_b $spans_b $shared Q $width_b
    save amalock_drv_b
    set y_turn -15.15
    load amalock_drv -silent
    put amalock_drv_a 0 0 0
    put amalock_drv_b 180 $width_b $y_turn
    foreach net $shared k [lsearch -all $shared *] {
        set x [expr {$fold + 0.6 + 0.7 * $k}]
        set y_a [expr {$track0 - [dict get $driver_tracks_a $net] * $pitch}]
        set y_b [expr {$y_turn - ($track0 - [dict get $driver_tracks_b $net] * $pitch)}]
        wire metal2 0.3 $fold $y_a [expr {$x + 0.15}] $y_a
        wire metal2 0.3 $width_b $y_b [expr {$x + 0.15}] $y_b
        wire metal3 0.3 $x $y_a $x $y_b
        via 2 $x $y_a
        via 2 $x $y_b
        dict set driver $net [list $x $y_a]
    }
    save amalock_drv
    return [dict merge $driver [dict create inj [expr {$track0 - [dict get $driver_tracks_a INJ] * $pitch}] \
        q [expr {$y_turn - ($track0 - [dict get $driver_tracks_b Q] * $pitch)}]]]
}

# Quarter turns about the centre
proc turn {quarter x y} {
    for {set k 0} {$k < $quarter % 4} {incr k} {
        lassign [list [expr {-$y}] $x] x y
    }
    return [list $x $y]
}

proc qwire {quarter layer width x0 y0 x1 y1} {
    wire $layer $width {*}[turn $quarter $x0 $y0] {*}[turn $quarter $x1 $y1]
}

proc qvia {quarter level x y} {
    via $level {*}[turn $quarter $x $y]
}

proc qput {quarter cell orient x y} {
    put $cell $orient {*}[turn $quarter $x $y]
}

proc qlabel {quarter net layer x y} {
    lassign [turn $quarter $x $y] x y
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values [i $x] [i $y] [i $x] [i $y]
    label $net FreeSans 0.2um 0 0 0 c $layer
}

# Draw the cells
puts "amalock_core: stages, pairs, breaker, driver and pull-up"
foreach kind {inj odd} injected {1 0} {
    foreach half {a b} upper {1 0} {
        set stages($kind$half) [dict merge [draw_stage amalock_stage_${kind}_$half $injected $upper] \
            [dict create cell amalock_stage_${kind}_$half]]
    }
}
set stage $stages(inja)
foreach kind {inj odd} {
    draw_pair amalock_pair_$kind $stages(${kind}a) $stages(${kind}b)
}
set tier_a [draw_tier amalock_tier_a $breaker_a $tracks_a]
set tier_b [draw_tier amalock_tier_b $breaker_b $tracks_b]
set driver [draw_driver]
lassign [draw_row amalock_pullup $pullup_devices $pullup_tracks] pullup_width pullup_spans
draw_tracks $pullup_tracks $pullup_spans {SENSE EN_B VDD VSS} {} $pullup_width
save amalock_pullup

# Assemble the breaker. The lower tier sits 0.3 um west of centre so that FIRE can rise on
# metal3 clear of the upper tier's first column.
set xa [expr {-[dict get $tier_a width] / 2.0}]
set xb [expr {-[dict get $tier_b width] / 2.0 - 0.3}]
load amalock_breaker -silent
put amalock_tier_a 0 $xa 0
put amalock_tier_b v $xb 0
set x_fire [expr {$xb + [lindex [dict get $tier_b gate_FIRE] 0]}]
set y_fire [dict get $tier_a tracks FIRE]
wire metal3 0.3 $x_fire -2.0 $x_fire $y_fire
via 2 $x_fire $y_fire
wire metal2 0.2 [expr {$x_fire - 0.14}] $y_fire [expr {$xa + [tcl::mathfunc::max {*}[dict get $tier_a spans FIRE]]}] $y_fire
save amalock_breaker

# Place pairs and breaker
puts "amalock_core: pairs, hops and breaker wiring"
set c 9.9
load amalock_core -silent
foreach quarter {0 1 2 3} {
    qput $quarter amalock_pair_[lindex {inj odd} [expr {$quarter % 2}]] [lindex {0 270 180 90} $quarter] -$c 0
}
put amalock_breaker 0 0 0

# Hop from pair q's face to pair q+1's input
proc hop {quarter y_exit out in x_input} {
    global c
    set x [expr {-$c + $out}]
    set y [expr {-$c + $in}]
    qwire $quarter metal2 0.2 -$c $y_exit [expr {$x + 0.1}] $y_exit
    qvia $quarter 2 $x $y_exit
    qwire $quarter metal3 0.3 $x $y_exit $x $y
    qvia $quarter 3 $x $y
    qwire $quarter metal4 0.3 [expr {$x - 0.15}] $y [expr {$x_input + 0.15}] $y
    qwire $quarter metal4 0.3 $x_input $y $x_input -$c
}

# Draw the hops. The hop to the far side of the next pair's midline runs further inside the
# face; it comes from the upper node, but from the lower one between pairs 3 and 0.
lassign [dict get $stage gate_X] x_cross y_cross y_cross_p
lassign [dict get $stage gate_IN] x_in y_in
set strap [dict get $stage strap]
foreach quarter {0 1 2 3} {
    set far [expr {$quarter < 3 ? {1.6 0.3} : {0.3 1.6}}]
    hop $quarter -$y_cross_p 0.8 [lindex $far 0] [expr {$quarter < 3 ? $y_in : -$y_in}]
    hop $quarter -$strap 2.0 [lindex $far 1] [expr {$quarter < 3 ? -$y_in : $y_in}]
    qlabel $quarter R$quarter metal2 [expr {-$c - 0.3}] -$y_cross_p
    qlabel $quarter R[expr {$quarter + 4}] metal2 [expr {-$c - 0.3}] -$strap
}

# Connect breaker supplies
set y_rail [lindex [dict get $stage vdd] 0]
set y_top [expr {[dict get $tier_a top] - 0.15}]
set y_bottom [expr {0.15 - [dict get $tier_b top]}]
set face [expr {$c + 0.25}]
foreach side {-1 1} {
    set x_vdd [expr {7.2 * $side}]
    set x_vss [expr {7.7 * $side}]
    foreach y_tier [list $y_top $y_bottom] y_face [list $y_rail -$y_rail] {
        wire metal1 0.3 $x_vdd $y_tier 0 $y_tier
        wire metal1 0.3 $x_vdd [expr {$y_tier - 0.15 * $side}] $x_vdd $y_face
        wire metal1 0.3 [expr {$x_vdd - 0.15 * $side}] $y_face [expr {$face * $side}] $y_face
    }
    foreach y [list $y_vss -$y_vss] {
        wire metal1 0.3 [expr {$face * $side}] $y [expr {($x_vss - 0.15) * $side}] $y
    }
    wire metal1 0.3 $x_vss -$y_vss $x_vss $y_vss
    wire metal1 0.3 $x_vss 0 0 0
}

# Connect breaker signals
set y_se [dict get $tier_a tracks SENSE_EVEN]
set y_rst [expr {-[dict get $tier_b tracks RST]}]
set y_enable [expr {-[dict get $tier_b tracks EN]}]
foreach side {-1 1} {
    wire metal2 0.2 [expr {$c * $side}] 0 [expr {7.1 * $side}] 0
    wire metal2 0.2 [expr {7.0 * $side}] -0.1 [expr {7.0 * $side}] $y_se
    wire metal3 0.3 [expr {$c * $side}] 0 [expr {6.25 * $side}] 0
    wire metal3 0.3 [expr {6.4 * $side}] 0 [expr {6.4 * $side}] $y_rst
    via 2 [expr {6.4 * $side}] $y_rst
}
wire metal2 0.2 -7.1 $y_se 7.1 $y_se
wire metal2 0.2 -6.5 $y_rst 6.5 $y_rst
wire metal3 0.3 -$c $y_en -7.25 $y_en
foreach quarter {1 2 3} {
    qwire $quarter metal3 0.3 -$c $y_en [expr {0.5 - $c}] $y_en
}
wire metal3 0.3 -7.4 $y_en -7.4 $y_enable
via 2 -7.4 $y_enable
wire metal2 0.2 -7.5 $y_enable [expr {$xb + [tcl::mathfunc::max {*}[dict get $tier_b spans EN]]}] $y_enable
lassign [dict get $tier_a gate_SENSE_ODD] x_so y_so_n y_so_p
set x_so [expr {$xa + $x_so}]
wire metal2 0.2 0 $c 0 8.1
wire metal2 0.2 -0.1 8.2 [expr {$x_so + 0.1}] 8.2
wire metal2 0.2 $x_so 8.3 $x_so $y_so_p
wire metal2 0.2 0 -$c 0 -6.6
wire metal2 0.2 -0.1 -6.7 [expr {$x_so + 0.1}] -6.7
stack 2 4 $x_so -6.7
wire metal4 0.3 $x_so -6.7 $x_so $y_so_n
via 3 $x_so $y_so_n
foreach side {-1 1} {
    wire metal3 0.3 0 [expr {$c * $side}] 0 [expr {7.6 * $side}]
    wire metal3 0.3 -0.15 [expr {7.6 * $side}] 1.55 [expr {7.6 * $side}]
    via 3 1.55 [expr {7.6 * $side}]
}
wire metal4 0.3 1.55 -7.6 1.55 7.6
stack 2 4 1.55 $y_rst

# Place drivers over the stack gates
puts "amalock_core: drivers, pull-ups, trims and rings"
lassign [dict get $stage gate_GI] x_gi
set x_riser [expr {$x_gi - $c}]
set y_driver 32.5
foreach quarter {0 2} phases {{Q180 Q0} {Q270 Q90}} {
    foreach side {1 -1} phase $phases {
        qput $quarter amalock_drv [dict get {0,1 180 0,-1 h 2,1 0 2,-1 v} $quarter,$side] \
            [expr {$x_riser + 0.3}] [expr {$side * $y_driver}]
        foreach key {inj q} end [list [dict get $stage inj] 101.5] {
            set y [expr {$side * ($y_driver - [dict get $driver $key])}]
            qvia $quarter 2 $x_riser $y
            qvia $quarter 3 $x_riser $y
            qwire $quarter metal3 0.6 $x_riser [expr {$y - 0.2}] $x_riser [expr {$y + 0.2}]
            qwire $quarter metal4 0.3 $x_riser $y $x_riser [expr {$side * $end}]
        }
        qlabel $quarter $phase metal4 $x_riser [expr {$side * 101.35}]
    }
}

# Place sense pull-ups
lassign [dict get $stage sense] x_sense y_sense
set x_sense [expr {$x_sense - $c}]
set x_pullup [expr {$x_sense - 13.5}]
set y_pullup 15.5
set y_track [expr {$y_pullup + $track0}]
foreach quarter {0 1} {
    qput $quarter amalock_pullup [lindex {0 270} $quarter] $x_pullup $y_pullup
    qwire $quarter metal3 0.3 $x_sense $y_sense $x_sense $y_track
    qvia $quarter 2 $x_sense $y_track
    qwire $quarter metal2 0.3 [expr {$x_pullup + 6.0}] $y_track [expr {$x_sense + 0.14}] $y_track
}

# Each bank's comb runs on past its last unit by a length set from the flat extraction, so
# that every node carries as much wiring as R7, which has the longest hop
set x_comb_end [expr {[dict get $stage comb_end] - $c}]
foreach {node length} {R0 3.4 R1 4.5 R2 4.5 R3 16.2 R4 9.0 R5 9.3 R6 9.1} {
    set index [string index $node 1]
    qwire [expr {$index % 4}] metal4 0.3 [expr {$x_comb_end - $length}] [expr {$index < 4 ? $strap : -$strap}] \
        [expr {$x_comb_end + 0.3}] [expr {$index < 4 ? $strap : -$strap}]
}

# Draw rings and ports
set ring_nets {B0 B1 B2 NBIAS_RING NBIAS_INJ PBIAS_RING PBIAS_INJ EN EN_B EN_LATE EN_LATE_B}
foreach net $ring_nets k [lsearch -all $ring_nets *] {
    dict set radius $net [expr {103.5 + 0.75 * $k}]
}
dict set radius VSS 112.8
dict set radius VDD 115.3
dict for {net r} $radius {
    set layer [expr {$net in {VDD VSS} ? "metal4" : "metal3"}]
    set half [expr {$net in {VDD VSS} ? 1.0 : 0.15}]
    foreach quarter {0 1 2 3} {
        qwire $quarter $layer [expr {2 * $half}] -$r [expr {-$r - $half}] -$r [expr {$r + $half}]
    }
    qlabel 0 $net $layer -$r [expr {-50.0 - 3 * [lsearch [dict keys $radius] $net]}]
}

# Tap a radial line onto its ring
proc tap {quarter net layer y x_from} {
    global radius
    set r [dict get $radius $net]
    qwire $quarter $layer [dict get {metal1 0.3 metal2 0.2 metal4 0.3} $layer] $x_from $y [expr {-$r - 0.15}] $y
    set from [string index $layer end]
    set to [expr {$net in {VDD VSS} ? 4 : 3}]
    lassign [turn $quarter -$r $y] x y
    if {$from < $to} {
        stack $from $to $x $y
    } else {
        via 3 $x $y
    }
}

# Tap pairs, drivers and pull-ups
set x_end [expr {[dict get $stage x_west] - $c}]
foreach quarter {0 1 2 3} {
    foreach {net y} $shared_lines {
        tap $quarter $net metal2 $y $x_end
    }
    foreach side {1 -1} {
        dict for {net y} [dict get $stage lines] {
            tap $quarter $net metal2 [expr {$side * $y}] $x_end
        }
        tap $quarter VSS metal1 [expr {$side * $y_vss}] $x_end
        tap $quarter VDD metal1 [expr {$side * [lindex [dict get $stage vdd] 1]}] $x_end
    }
    tap $quarter EN metal4 $y_en $x_end
}
foreach quarter {0 2} {
    foreach side {1 -1} {
        foreach net $driver_feeds {
            lassign [dict get $driver $net] x y
            tap $quarter $net metal2 [expr {$side * ($y_driver - $y)}] [expr {$x_riser + 0.3 - $x}]
        }
    }
}
foreach quarter {0 1} {
    foreach net {EN_B VDD VSS} {
        tap $quarter $net metal2 [expr {$y_track - [dict get $pullup_tracks $net] * $pitch}] $x_pullup
    }
}
save amalock_core
puts "amalock_core: done"
