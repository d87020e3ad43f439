# Amalock core layout

# Node devices of one stage, in columns from the pair's inner end: name, kit device, total W, L,
# fingers, source net, gate net. The drain is the stage's node. Columns 1 to 3 share their gates
# between the rows; a dash leaves the slot empty.
set cluster_p {
    MXP pfet_01v8_lvt 1.35 0.35 1 PX  X
    MP  pfet_01v8_lvt 8    0.35 2 PM  IN
    MIP pfet_01v8_lvt 4    0.35 2 PI  GI
    MRP pfet_01v8     0.42 0.15 1 VDD GRP
    -   -             0    0    0 -   -
}
set cluster_n {
    MXN nfet_01v8     0.5  0.15 1 NX  X
    MN  nfet_01v8     3    0.15 1 NM  IN
    MIN nfet_01v8     1.5  0.15 1 NI  GI
    MRN nfet_01v8     4.5  0.15 1 VSS GRN
    MSN nfet_01v8     0.42 0.15 1 VSS NODE
}

# Starving devices, from the bank outwards: name, kit device, total W, L, fingers, drain net, gate net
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

# Band bank: one switch and one unit cap per bit unit, with the bit on its gate
set band_units {B2 B2 B2 B2 B1 B1 B0}

# Share of a node device's drain covered by metal1, in percent
set drain_cover 30

proc i {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [i [expr {min($x0, $x1)}]] [i [expr {min($y0, $y1)}]] \
        [i [expr {max($x0, $x1)}]] [i [expr {max($y0, $y1)}]]
    paint $layer
}

# Draw a straight wire of a given width between two points on one axis
proc wire {layer width x0 y0 x1 y1} {
    set half [expr {$width / 2.0}]
    if {$x0 == $x1} {
        rect $layer [expr {$x0 - $half}] $y0 [expr {$x0 + $half}] $y1
    } else {
        rect $layer $x0 [expr {$y0 - $half}] $x1 [expr {$y0 + $half}]
    }
}

proc via {level x y} {
    set size [dict get {1 0.26 2 0.28 3 0.32} $level]
    set half [expr {$size / 2.0}]
    box values [i [expr {$x - $half}]] [i [expr {$y - $half}]] [i [expr {$x + $half}]] [i [expr {$y + $half}]]
    sky130::via${level}_draw
}

# Vias from one metal up to another at one point
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
    if {$from < 3 && $to > 3} {
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    }
}

proc label_at {net layer x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    label $net FreeSans 0.2um 0 0 0 c $layer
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

# Draw a kit device once, gate contact on top, and record where its terminals are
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

    # Diffusion columns, gate contacts and the left side of the guard ring
    lassign [bbox_of ndiffc,pdiffc] dx0 dy0 dx1 dy1
    lassign [bbox_of polycont] gx0 gy0 gx1 gy1
    lassign [bbox_of psubdiffcont,nsubdiffcont] rx0 ry0 rx1 ry1
    set step [expr {($dx1 - $dx0 - 0.17) / $nf}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$dx0 + 0.085 + $k * $step}]
    }
    set drain [expr {$cover < 100 ? ($dy1 - $dy0) / 2.0 + 0.06 : 0.25}]
    set geometry($name) [dict create drain $drain columns $columns diff [list $dy0 $dy1] bottom [expr {$dy0 - 0.06}] \
        gate [list [expr {$gx0 - 0.06}] [expr {$gy0 - 0.03}] [expr {$gx1 + 0.06}] [expr {$gy1 + 0.03}]] \
        ring [list [expr {$rx0 + 0.085}] [expr {$ry0 - 0.03}] [expr {$ry1 + 0.03}]] box [bbox_of *]]
    return $name
}

# Node device: wide fingers keep metal1 on the middle part of the drain only, which trims the
# node's metal without touching the diffusion contacts
proc node_device {type w l f} {
    global drain_cover
    set finger [expr {$w / double($f)}]
    return [device_cell $type $finger $l $f [expr {$finger >= 1.5 ? $drain_cover : 100}]]
}

proc cap_cell {side {contacts 100}} {
    global geometry
    set name [format "cap_mim_m3_1_%s_c%d" [string map {. p} $side] $contacts]
    if {![info exists geometry($name)]} {
        set geometry($name) {}
        load $name -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
            [list w $side l $side bconnect 0 ccov $contacts]]
        save $name
    }
    return $name
}

proc res_cell {length segments} {
    global geometry
    set name [format "res_high_po_0p35_l%s_nx%d" [string map {. p} $length] $segments]
    if {![info exists geometry($name)]} {
        load $name -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
            [list w 0.35 l $length nx $segments snake 1]]
        save $name
        set geometry($name) [dict create ends [bbox_of xpolycontact] box [bbox_of *]]
    }
    return $name
}

# Place a device turned so that its fingers run along x with the gate contact at the east end.
# Orientation 90 puts the first column and the guard ring's metal1 on top, 90v at the bottom.
# The box's east edge lands on x_east and the chosen edge (top or bottom) on y_edge.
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
    box values [i $ox] [i $oy] [i $ox] [i $oy]
    getcell $cell $orient child 0 0 parent [i $ox] [i $oy]
    set stripes [lmap x [dict get $shape columns] {expr {$oy + $sign * $x}}]
    set gate_y [lmap x [list $gx0 $gx1] {expr {$oy + $sign * $x}}]
    return [dict create drain [dict get $shape drain] stripes $stripes west [expr {$ox + $dy0 - 0.06}] east [expr {$ox + $dy1 + 0.06}] \
        gate [list [expr {$ox + $gy0}] [tcl::mathfunc::min {*}$gate_y] [expr {$ox + $gy1}] [tcl::mathfunc::max {*}$gate_y]] \
        gx [expr {$ox + ($gy0 + $gy1) / 2.0}] gy [expr {$oy + $sign * ($gx0 + $gx1) / 2.0}] \
        ring [expr {$oy + $sign * [lindex [dict get $shape ring] 0]}] \
        box [list [expr {$ox + $by0}] [expr {$oy + $low}] $x_east [expr {$oy + $high}]]]
}

# Sources: even stripes joined by a metal1 bar past the west end; returns the bar's point on the first stripe.
# Drains: a via on every odd stripe near the west end; returns their points.
proc terminals {pin {drains 1} {offset 0.25}} {
    set stripes [dict get $pin stripes]
    set x_bar [expr {[dict get $pin west] - 0.255}]
    set even {}
    set odd {}
    foreach y $stripes k [lsearch -all $stripes *] {
        if {$k % 2 == 0} {
            wire metal1 0.23 [expr {$x_bar - 0.115}] $y [dict get $pin west] $y
            lappend even $y
        } elseif {$drains} {
            set x_drain [expr {[dict get $pin west] + $offset}]
            via 1 $x_drain $y
            lappend odd [list $x_drain $y]
        }
    }
    wire metal1 0.23 $x_bar [expr {[tcl::mathfunc::min {*}$even] - 0.115}] $x_bar [expr {[tcl::mathfunc::max {*}$even] + 0.115}]
    lassign [dict get $pin gate] x0 y0 x1 y1
    rect metal1 $x0 $y0 $x1 $y1
    return [dict create source [list $x_bar [lindex $even 0]] drains $odd]
}

# Drawing rules used below: heights above the pair's midline, and the gap between device boxes
set y_vss 2.6
set channel 0.5
set box_gap 0.4
set track_pitch 0.4
set unit_pitch 3.44

# Tallest box among the devices of some tables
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

# Stage above the pair's midline, inner end at x = 0. Injected stages lift the stack gates to
# metal4 for INJ; the others tie them to the rails and keep the same metal3 riser on the nfet side.
# The upper stage of a pair ties its reset pfet to VDD and lifts the reset nfet's gate for RST;
# the lower one lifts the pfet's for EN and ties the nfet to VSS.
proc draw_stage {name injected upper} {
    global stage_info cluster_p cluster_n starve_p starve_n band_units geometry stage y_vss channel box_gap track_pitch unit_pitch
    set stage {}
    set sense [device_cell nfet_01v8 0.42 0.15 1]
    set switch [device_cell nfet_01v8 1 0.15 1]
    set cap [cap_cell 1.9 25]
    lassign [dict get $geometry($sense) box] bx0 by0 bx1 by1
    set n_near [expr {$y_vss + 0.3 + max([row_height $cluster_n $starve_n $cluster_p $starve_p] * 0 + [row_height $cluster_n], $by1 - $by0)}]
    set n_near_s [expr {$y_vss + 0.3 + [row_height $starve_n]}]
    set p_height_s [row_height $starve_p]
    set p_near [expr {$n_near + $channel}]
    set y_strap [expr {$n_near + $channel / 2.0}]
    foreach {n type w l f s g} [concat $cluster_p $cluster_n] {
        if {$n ni {- MSN}} {
            node_device $type $w $l $f
        }
    }
    load $name -silent

    # Columns: gates of both rows on one x, boxes box_gap apart
    set x_limit -0.25
    set pins {}
    foreach {np tp wp lp fp sp gp} $cluster_p {nn tn wn ln fn sn gn} $cluster_n {
        set cells {}
        foreach {n type w l f} [list $np $tp $wp $lp $fp $nn $tn $wn $ln $fn] {
            if {$n eq "MSN"} {
                lappend cells $n $sense
            } elseif {$n ne "-"} {
                lappend cells $n [node_device $type $w $l $f]
            }
        }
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
            if {$n eq "MSN"} {
                set pin [place_upright $cell [expr {$x_gate - ($gx0 + $gx1) / 2.0}] $n_near]
            } elseif {$n in {MN MXN MIN MRN}} {
                set pin [place $cell 90v [expr {$x_gate + $by1 - ($gy0 + $gy1) / 2.0}] top $n_near]
            } else {
                set pin [place $cell 90 [expr {$x_gate + $by1 - ($gy0 + $gy1) / 2.0}] bottom $p_near]
            }
            dict set pins $n $pin
            set west [expr {min($west, [lindex [dict get $pin box] 0])}]
        }
        set x_limit [expr {$west - $box_gap}]
    }
    set x_cluster_end [expr {$x_limit + $box_gap}]

    # One well over the p row, the VDD rail over it and the source tracks beyond
    set p_top 0
    foreach n {MP MXP MIP MRP} {
        set p_top [expr {max($p_top, [lindex [dict get $pins $n box] 3])}]
    }
    rect nwell $x_cluster_end $p_near -0.25 $p_top
    set y_vdd [expr {$p_top + 0.2}]
    set tracks {}
    foreach net {PI PM PX} k {0 1 2} {
        dict set tracks $net [expr {$y_vdd + 0.45 + $k * 0.65}]
    }
    foreach net {NI NM NX} k {1 2 3} {
        dict set tracks $net [expr {$y_vss - $k * $track_pitch}]
    }

    # Drains to the node strap, sources to their tracks or rails, rings to the rails
    set ends {}
    foreach {np tp wp lp fp sp gp} $cluster_p {nn tn wn ln fn sn gn} $cluster_n {
        foreach n [list $np $nn] source [list $sp $sn] {
            if {$n in {- MSN}} {
                continue
            }
            set pin [dict get $pins $n]
            set rail [expr {$n in {MN MXN MIN MRN} ? $y_vss : $y_vdd}]
            set ring [dict get $pin ring]
            set terms [terminals $pin 1 [dict get $pin drain]]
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

    # Sense device: gate on the node strap, source to the ring and rail, drain down to the midline
    set pin [dict get $pins MSN]
    lassign [dict get $pin gate] gx0 gy0 gx1 gy1
    lassign [dict get $pin columns] c0 c1
    rect metal1 $gx0 $gy0 $gx1 $gy1
    set x_sense [expr {($gx0 + $gx1) / 2.0}]
    via 1 $x_sense [expr {($gy0 + $gy1) / 2.0}]
    wire metal2 0.26 $x_sense [expr {($gy0 + $gy1) / 2.0}] $x_sense $y_strap
    lappend ends $x_sense
    set ring [dict get $pin ring]
    set bottom [dict get $pin bottom]
    wire metal1 0.23 $ring $bottom $c0 $bottom
    lassign [dict get $pin box] bx0 by0 bx1 by1
    rect metal1 [expr {$ring - 0.115}] $y_vss [expr {$ring + 0.115}] $by1
    via 1 $c1 [expr {$bottom + 0.17}]
    wire metal2 0.26 $c1 [expr {$bottom + 0.17}] $c1 [expr {$by0 - 0.2}]
    via 2 $c1 [expr {$by0 - 0.2}]
    dict set stage sense [list $c1 [expr {$by0 - 0.2}]]

    # Shared gates on metal3 across the channel
    foreach {np tp wp lp fp sp gp} $cluster_p {nn tn wn ln fn sn gn} $cluster_n {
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
        dict set stage gate_$gp [list $x $y_bottom $y_top]
    }
    set y_inj [expr {[dict get $tracks PX] + 0.7}]
    if {$injected} {
        lassign [dict get $stage gate_GI] x y_bottom y_top
        wire metal3 0.3 $x $y_top $x $y_inj
        via 3 $x $y_inj
    }
    dict set stage inj $y_inj

    # Reset gates
    set reset_p [dict get $pins MRP]
    set reset_n [dict get $pins MRN]
    set lifted [expr {$upper ? $reset_n : $reset_p}]
    tie [expr {$upper ? $reset_p : $reset_n}]
    set x_reset [expr {max([gate_x $lifted 0.18], [dict get $lifted west] + 0.8)}]
    stack 1 4 $x_reset [dict get $lifted gy]
    dict set stage reset [list $x_reset [dict get $lifted gy]]

    # Node strap over every drain, lifted to the bank's comb at its west end
    set x_comb [expr {$x_cluster_end - 0.6}]
    wire metal2 0.2 $x_comb $y_strap [tcl::mathfunc::max {*}$ends] $y_strap
    stack 2 4 $x_comb $y_strap
    dict set stage strap_east [tcl::mathfunc::max {*}$ends]

    # Band bank: one row of units west of the cluster, top plates on the strap's line and joined
    # there on metal4, each switch under its own unit. Metal3 keeps 1.34 um from every MIM cap
    # but its own. Bit lines run under the units, the first bit nearest the gates.
    set cy [expr {$y_strap - 0.73}]
    set x_unit [expr {$x_comb - 2.6}]
    set shape $geometry($switch)
    lassign [dict get $shape box] bx0 by0 bx1 by1
    lassign [dict get $shape columns] c0 c1
    lassign [dict get $shape gate] gx0 gy0 gx1 gy1
    lassign [dict get $shape diff] dy0 dy1
    set oy [expr {$cy + 0.9 - $by1}]
    set line_y [dict create B0 [expr {$cy + 0.6}] B1 [expr {$cy + 1.05}] B2 [expr {$cy + 1.5}]]
    set x_gates {}
    foreach bit $band_units k [lsearch -all $band_units *] {
        set cx [expr {$x_unit - $unit_pitch * $k}]
        box values [i $cx] [i $cy] [i $cx] [i $cy]
        getcell $cap 90 child 0 0 parent [i $cx] [i $cy]
        box values [i $cx] [i $oy] [i $cx] [i $oy]
        getcell $switch child 0 0 parent [i $cx] [i $oy]

        # Drain into the plate south of the MIM, source and ring to VSS, gate to its line
        stack 1 3 [expr {$cx + $c1}] [expr {$oy + $dy0 + 0.15}]
        set x_ring [expr {$cx + [lindex [dict get $shape ring] 0]}]
        wire metal1 0.23 $x_ring [expr {$oy + $dy1 - 0.1}] [expr {$cx + $c0}] [expr {$oy + $dy1 - 0.1}]
        wire metal1 0.23 $x_ring $y_vss $x_ring [expr {$oy + $dy1}]
        rect metal1 [expr {$cx + $gx0}] [expr {$oy + $gy0}] [expr {$cx + $gx1}] [expr {$oy + $gy1}]
        set yg [expr {$oy + ($gy0 + $gy1) / 2.0}]
        via 1 $cx $yg
        wire metal2 0.26 $cx $yg $cx [dict get $line_y $bit]
        dict lappend x_gates $bit $cx
    }
    set x_bank_end [expr {$x_unit - $unit_pitch * ([llength $band_units] - 1)}]
    wire metal4 0.3 $x_bank_end $y_strap $x_comb $y_strap

    # Bit lines out past the bank and down towards the pair's midline on metal3
    set x_drop [expr {$x_bank_end - 2.6}]
    foreach bit {B0 B1 B2} {
        set y_line [dict get $line_y $bit]
        wire metal2 0.2 $x_drop $y_line [tcl::mathfunc::max {*}[dict get $x_gates $bit]] $y_line
        stack 2 3 $x_drop $y_line
        wire metal3 0.3 $x_drop $y_line $x_drop 1.2
        dict set stage drop_$bit $x_drop
        set x_drop [expr {$x_drop - 0.7}]
    }

    # Starving devices in their own rows: drains to their tracks, sources to the rails, pfet
    # gates up to the bias lines over the arm's edge, nfet gates down towards the midline
    set p_near_s [expr {$n_near_s + $channel}]
    set p_top_s [expr {$p_near_s + $p_height_s}]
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
                set ys [concat $ys $y_track]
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

    # Rails and bias lines out to the arm's end; the cluster's VDD rail steps up to the starving row's
    wire metal1 0.3 $x_west $y_vss -0.25 $y_vss
    wire metal1 0.3 $x_start $y_vdd -0.25 $y_vdd
    wire metal1 0.3 $x_start $y_vdd $x_start $y_vdd_s
    wire metal1 0.3 $x_west $y_vdd_s $x_start $y_vdd_s
    dict for {net y} $y_bias {
        wire metal2 0.2 $x_west $y $x_start $y
    }
    set stage [dict merge $stage [dict create strap $y_strap tracks $tracks x_west $x_west lines $y_bias \
        vdd [list $y_vdd $y_vdd_s]]]
    dict set stage comb_end $x_bank_end
    dict set stage_info $name $stage
    save $name
}

# Gate via point clear of the stripe ends by a pad's half width
proc gate_x {pin half} {
    return [expr {max([dict get $pin gx], [dict get $pin east] + 0.14 + $half)}]
}

# Gate tied to the guard ring's metal1 side
proc tie {pin} {
    set x [gate_x $pin 0.115]
    wire metal1 0.23 $x [dict get $pin gy] $x [dict get $pin ring]
}

# The sense device stands upright, gate contact on top at the node strap
proc place_upright {cell x y_top} {
    global geometry
    set shape $geometry($cell)
    lassign [dict get $shape box] bx0 by0 bx1 by1
    set ox $x
    set oy [expr {$y_top - $by1}]
    box values [i $ox] [i $oy] [i $ox] [i $oy]
    getcell $cell child 0 0 parent [i $ox] [i $oy]
    lassign [dict get $shape gate] gx0 gy0 gx1 gy1
    lassign [dict get $shape diff] dy0 dy1
    return [dict create columns [lmap c [dict get $shape columns] {expr {$ox + $c}}] bottom [expr {$oy + $dy0 - 0.06}] \
        gate [list [expr {$ox + $gx0}] [expr {$oy + $gy0}] [expr {$ox + $gx1}] [expr {$oy + $gy1}]] \
        ring [expr {$ox + [lindex [dict get $shape ring] 0]}] box [list [expr {$ox + $bx0}] [expr {$oy + $by0}] [expr {$ox + $bx1}] [expr {$oy + $by1}]]]
}

# Heights of the pair's lines near the midline: the cross links, and the bit and bias lines
# shared by both stages
set y_link 0.9
set y_en -2.0
set shared_lines {B0 0.9 B1 0.45 B2 0 NBIAS_RING -0.45 NBIAS_INJ -0.9}

# Pair: the upper stage, and the lower one mirrored below the midline. Each node crosses the
# midline to its partner's cross gates; the two links cross each other twice, so each node sees
# the same crossings. Ports at the inner end, all on the lower stage's side but the upper input:
# the upper node leaves from its partner's cross gate, the lower one from its own strap, and both
# main inverters take their input on metal4 at the nfet's gate.
proc draw_pair {name stage_a stage_b} {
    global stage y_link y_en shared_lines stage_info
    set stage_b_info [dict get $stage_info $stage_b]
    load $name -silent
    getcell $stage_a child 0 0 parent 0 0
    box values 0 0 0 0
    getcell $stage_b v child 0 0 parent 0 0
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

    # Exits: the upper node from its partner's cross gate, the lower one along its strap
    wire metal2 0.2 $x_cross -$y_cross_p 0 -$y_cross_p
    wire metal2 0.2 [dict get $stage strap_east] -$strap 0 -$strap

    # Inputs on metal4 to the main inverters' shared gates
    foreach sign {1 -1} {
        via 3 $x_in [expr {$sign * $y_in}]
        wire metal4 0.3 $x_in [expr {$sign * $y_in}] 0 [expr {$sign * $y_in}]
    }

    # Breaker nets on the midline: SENSE from both sense devices on metal2, RST to the upper
    # stage's reset nfet on metal4, dropping to metal3 at the inner end
    lassign [dict get $stage sense] x_sense y_sense
    wire metal2 0.2 $x_sense 0 0 0
    stack 2 3 $x_sense 0
    wire metal3 0.3 $x_sense $y_sense $x_sense -$y_sense
    lassign [dict get $stage_info $stage_a reset] x_reset y_reset
    wire metal4 0.3 [expr {$x_reset - 0.15}] 0 -0.3 0
    wire metal4 0.3 $x_reset 0 $x_reset $y_reset
    via 3 -0.3 0
    wire metal3 0.3 -0.3 0 0 0

    # EN on metal4 below the midline, from the arm's end to the lower stage's reset pfet and on to
    # the inner end, where it drops to metal3 for the breaker
    lassign [dict get $stage_b_info reset] x_enable y_enable
    wire metal4 0.3 [dict get $stage x_west] $y_en -0.3 $y_en
    wire metal4 0.3 $x_enable [expr {$y_en + 0.15}] $x_enable -$y_enable
    via 3 -0.2 $y_en
    wire metal3 0.3 -0.2 $y_en 0 $y_en

    # Bit and nfet bias lines shared by the stages, each joined to both stages' drops
    set drops [dict create B0 drop_B0 B1 drop_B1 B2 drop_B2 NBIAS_RING {drop_MNS drop_MXNS} NBIAS_INJ drop_MINS]
    set x_west [dict get $stage x_west]
    foreach {net y} $shared_lines {
        set xs [lmap key [dict get $drops $net] {dict get $stage $key}]
        foreach x $xs {
            wire metal3 0.3 $x 1.2 $x -1.2
            via 2 $x $y
        }
        wire metal2 0.2 $x_west $y [expr {[tcl::mathfunc::max {*}$xs] + 0.14}] $y
    }
    save $name
}

proc turn {quarter x y} {
    for {set k 0} {$k < $quarter % 4} {incr k} {
        lassign [list [expr {-$y}] $x] x y
    }
    return [list $x $y]
}

proc qwire {quarter layer width x0 y0 x1 y1} {
    lassign [turn $quarter $x0 $y0] a0 b0
    lassign [turn $quarter $x1 $y1] a1 b1
    wire $layer $width $a0 $b0 $a1 $b1
}

proc qvia {quarter level x y} {
    lassign [turn $quarter $x $y] a b
    via $level $a $b
}

proc qlabel {quarter net layer x y} {
    lassign [turn $quarter $x $y] a b
    rect $layer [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$a + 0.15}] [expr {$b + 0.15}]
    label_at $net $layer $a $b
}

# Latch breaker: two tiers of pfet-over-nfet columns sharing their gates, the lower tier mirrored
# under the upper one about their common VSS rail. Each device: name, kit device, W, L, far net, near net.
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

# One tier, VSS rail on y = 0, n row over it, the channel's tracks, then the p row and the VDD rail.
# A column's two drains share one metal3 jumper when they share a net; otherwise the pfet's
# drops on metal4 to a track above the nfet's. Far stripes that are not rails rise on metal3.
proc draw_tier {name columns tracks} {
    global geometry box_gap tier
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
    set y_track [dict create]
    foreach net $tracks k [lsearch -all $tracks *] {
        dict set y_track $net [expr {$n_near + 0.4 + $k * $track_pitch}]
    }
    set p_near [expr {$n_near + 0.4 + [llength $tracks] * $track_pitch}]
    set y_vdd [expr {$p_near + $p_height + 0.2}]
    set x 0
    set spans {}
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
            lassign $device dn type w l far near
            set cell [device_cell $type $w $l 1]
            lassign [dict get $geometry($cell) box] bx0 by0 bx1 by1
            lassign [dict get $geometry($cell) gate] gx0 gy0 gx1 gy1
            set pin [place $cell $orient [expr {$x + $offset + $by1 - ($gy0 + $gy1) / 2.0}] $edge $y_edge]
            lassign [dict get $pin box] bx0 by0 bx1 by1
            rect metal1 [expr {$bx0 + 0.3}] [dict get $pin ring] [expr {$bx1 - 0.3}] $y_rail
            lappend pins $pin
        }
        set x [expr {max([lindex [dict get [lindex $pins 0] box] 2], [lindex [dict get [lindex $pins 1] box] 2]) + $box_gap}]

        # Drains, then far stripes; a shared drain net sits where both stripes reach
        lassign $pins pin_p pin_n
        set near_p [lindex $p 5]
        set near_n [lindex $n 5]
        set x_shared [expr {max([dict get $pin_p west], [dict get $pin_n west]) + ([lindex $n 4] eq "VSS" ? 0.18 : 0.47)}]
        set x_drains {}
        foreach device [list $p $n] pin $pins rail {VDD VSS} {
            lassign $device dn type w l far near
            set offset [expr {$near_p eq $near_n ? $x_shared - [dict get $pin west] : ($far eq $rail ? 0.18 : 0.47)}]
            set terms [terminals $pin 1 $offset]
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

        # Shared gate on metal3, clear of the drain jumpers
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
        dict set tier gate_$g $xg
        dict set tier gate_y_$g [list [dict get $pin_n gy] [dict get $pin_p gy]]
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
    dict set tier spans $spans
    dict set tier width $width
    dict set tier top [expr {$y_vdd + 0.15}]
    dict set tier tracks $y_track
    save $name
}

# Rows of the drivers and the sense pull-ups: devices over their tracks, with resistors and
# caps in line. Track k lies at track0 - k * pitch.
set pitch 0.75
set track0 -0.45
set row_y 1.6
set strap_even 1.1
set strap_odd 0.55

# Resistor in a row: both ends at its foot, each on metal3 down to its track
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

# Cap in a row: bottom plate straight down to its track, top plate over the cap's west edge and down.
# Other metal3 keeps 1.4 um from the plate.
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

# Device row: devices over their tracks, resistors and caps in line with them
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
        if {$type eq "res"} {
            set x [place_res [res_cell $width $length] $x $even $odd $tracks spans]
            set run_open 0
            continue
        }
        if {$type eq "cap"} {
            set x [place_cap [cap_cell $width] $width $x $even $odd $tracks spans]
            set run_open 0
            continue
        }
        set cell [device_cell $type [expr {$width / double($fingers)}] $length $fingers]
        set shape $geometry($cell)
        lassign [dict get $shape box] bx0 by0 bx1 by1
        set columns [dict get $shape columns]
        set first [lindex $columns 0]
        set last [lindex $columns end]

        # Place the device with its left edge at the cursor and its columns ending at the row line
        set origin_x [expr {$x - $bx0 + 0.3}]
        set origin_y [expr {$row_y - [dict get $shape bottom]}]
        box values [i $origin_x] [i $origin_y] [i $origin_x] [i $origin_y]
        getcell $cell child 0 0 parent [i $origin_x] [i $origin_y]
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

        # Straps under the columns
        set xs_even [expr {$origin_x + $first - 0.5}]
        set xs_odd [expr {$origin_x + $last + 0.5}]
        set k 0
        foreach column $columns {
            set cx [expr {$origin_x + $column}]
            set ytop [expr {$origin_y + [dict get $shape bottom] + 0.1}]
            set ystrap [expr {$k % 2 == 0 ? $strap_even : $strap_odd}]
            wire metal1 0.23 $cx $ytop $cx [expr {$ystrap - 0.1}]
            via 1 $cx $ystrap
            incr k
        }
        set last_even [lindex $columns [expr {$fingers - $fingers % 2}]]
        wire metal2 0.3 $xs_even $strap_even [expr {$origin_x + $last_even}] $strap_even
        wire metal2 0.3 [expr {$origin_x + [lindex $columns 1]}] $strap_odd $xs_odd $strap_odd
        via 2 $xs_even $strap_even
        via 2 $xs_odd $strap_odd

        # Gate contacts joined on metal1, lifted to metal3
        lassign [dict get $shape gate] gx0 gy0 gx1 gy1
        rect metal1 [expr {$origin_x + $gx0}] [expr {$origin_y + $gy0}] [expr {$origin_x + $gx1}] [expr {$origin_y + $gy1}]
        set xg [expr {$origin_x + ($first + $last) / 2.0}]
        set yg [expr {$origin_y + ($gy0 + $gy1) / 2.0}]
        via 1 $xg $yg
        via 2 $xg $yg

        # Body tie from the left of the guard ring
        lassign [dict get $shape ring] rx ry0 ry1
        set body [expr {[string match pfet* $type] ? "VDD" : "VSS"}]
        set xb [expr {$origin_x + $rx}]
        set yb [expr {$track0 - [dict get $tracks $body] * $pitch}]
        wire metal1 0.23 $xb [expr {$origin_y + $ry1}] $xb $yb
        via 1 $xb $yb
        dict lappend spans $body $xb

        # Verticals to the tracks
        foreach {net xv ystart} [list $even $xs_even $strap_even $odd $xs_odd $strap_odd $gate $xg $yg] {
            set yt [expr {$track0 - [dict get $tracks $net] * $pitch}]
            wire metal3 0.38 $xv $ystart $xv $yt
            via 2 $xv $yt
            dict lappend spans $net $xv
        }
        set x [expr {$origin_x + $bx1 + 0.9}]
    }

    # One well over each run of pfets
    foreach well $wells {
        lassign $well left right top
        rect nwell [expr {$left - 0.2}] [expr {$row_y - 1.2}] [expr {$right + 0.2}] [expr {$top + 0.2}]
    }
    return [list $x $spans]
}

# Tracks, each from its first to its last vertical, or out to the given ends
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

# Injection driver folded in two halves: the INJ end, and the input end turned about so that the
# halves meet at the far end, where X and the feeds cross between their track bands.
# A resistor row gives segment length and count with the nets at its left and right ends; a cap
# row gives its side with the top and bottom plate nets.
set driver_a {
    R2   res            8.94 4    0   INJ  D    -
    M19  nfet_01v8      0.42 0.15 1   INJ  VSS  EN_LATE_B
    M17  nfet_01v8_lvt  1.5  0.15 1   INJ  NF4  D
    M18  nfet_01v8      3    0.15 1   VSS  NF4  EN_LATE
    M16  pfet_01v8_lvt  4.5  0.35 1   INJ  PH4  D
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

# Track of each net, signal nets nearest the row, several to a track where their spans are apart
set driver_tracks_a {D 0 Y 0 INJ 1 X 1 NF4 2 NF3 2 PH4 3 PH3 3 VDD 4 EN 5 EN_B 6 EN_LATE 7 EN_LATE_B 8 VSS 9}
set driver_tracks_b {B 0 Q 0 X 1 A 1 NF2 2 NF1 2 PH2 3 PH1 3 VDD 4 EN 5 EN_B 6 EN_LATE 7 EN_LATE_B 8 VSS 9}
set driver_feeds {X VDD EN EN_B EN_LATE EN_LATE_B VSS}

# Sense pull-up and clamp, one pair for each sense net
set pullup_devices {
    MBEP pfet_01v8 0.42 6    1 SENSE VDD EN_B
    MBEC nfet_01v8 0.42 0.15 1 VSS SENSE EN_B
}
set pullup_tracks {SENSE 0 EN_B 1 VDD 2 VSS 3}
set c 9.9

draw_stage amalock_stage_inj_a 1 1
draw_stage amalock_stage_inj_b 1 0
draw_stage amalock_stage_odd_a 0 1
draw_stage amalock_stage_odd_b 0 0
draw_pair amalock_pair_inj amalock_stage_inj_a amalock_stage_inj_b
draw_pair amalock_pair_odd amalock_stage_odd_a amalock_stage_odd_b

# Breaker: the tiers share the VSS rail on the core's centre line, the upper one as drawn, the
# lower one mirrored. The lower tier sits 0.3 um west of centre so that FIRE can rise on metal3
# clear of the upper tier's first column.
draw_tier amalock_tier_a $breaker_a $tracks_a
set tier_a $tier
draw_tier amalock_tier_b $breaker_b $tracks_b
set tier_b $tier
set xa [expr {-[dict get $tier_a width] / 2.0}]
set xb [expr {-[dict get $tier_b width] / 2.0 - 0.3}]
load amalock_breaker -silent
box values [i $xa] 0 [i $xa] 0
getcell amalock_tier_a child 0 0 parent [i $xa] 0
box values [i $xb] 0 [i $xb] 0
getcell amalock_tier_b v child 0 0 parent [i $xb] 0
set x_fire [expr {$xb + [dict get $tier_b gate_FIRE]}]
set y_fire [dict get $tier_a tracks FIRE]
wire metal3 0.3 $x_fire -2.0 $x_fire $y_fire
via 2 $x_fire $y_fire
wire metal2 0.2 [expr {$x_fire - 0.14}] $y_fire [expr {$xa + [tcl::mathfunc::max {*}[dict get $tier_a spans FIRE]]}] $y_fire
save amalock_breaker

load amalock_core -silent
foreach quarter {0 1 2 3} {
    set cell [expr {$quarter % 2 == 0 ? "amalock_pair_inj" : "amalock_pair_odd"}]
    lassign [turn $quarter [expr {-$c}] 0] x y
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $cell [lindex {0 270 180 90} $quarter] child 0 0 parent [i $x] [i $y]
}
box values 0 0 0 0
getcell amalock_breaker child 0 0 parent 0 0

# Hops
proc hop {quarter y0 d_out d_in x_t} {
    global c
    set ox [expr {-$c}]
    qwire $quarter metal2 0.2 $ox $y0 [expr {$ox + $d_out + 0.1}] $y0
    qvia $quarter 2 [expr {$ox + $d_out}] $y0
    qwire $quarter metal3 0.3 [expr {$ox + $d_out}] $y0 [expr {$ox + $d_out}] [expr {-$c + $d_in}]
    qvia $quarter 3 [expr {$ox + $d_out}] [expr {-$c + $d_in}]
    qwire $quarter metal4 0.3 [expr {$ox + $d_out - 0.15}] [expr {-$c + $d_in}] [expr {$ox + $x_t + 0.15}] [expr {-$c + $d_in}]
    qwire $quarter metal4 0.3 [expr {$ox + $x_t}] [expr {-$c + $d_in}] [expr {$ox + $x_t}] [expr {-$c}]
}
lassign [dict get $stage gate_X] x_cross y_cross y_cross_p
lassign [dict get $stage gate_IN] x_in y_in
set strap [dict get $stage strap]
foreach quarter {0 1 2 3} {
    if {$quarter < 3} {
        hop $quarter -$y_cross_p 0.8 1.6 [expr {$c + $y_in}]
        hop $quarter -$strap 2.0 0.3 [expr {$c - $y_in}]
    } else {
        hop $quarter -$y_cross_p 0.8 0.3 [expr {$c - $y_in}]
        hop $quarter -$strap 2.0 1.6 [expr {$c + $y_in}]
    }
    qlabel $quarter R$quarter metal2 [expr {-$c - 0.3}] -$y_cross_p
    qlabel $quarter R[expr {$quarter + 4}] metal2 [expr {-$c - 0.3}] -$strap
}

# Breaker supplies from the faces of the pairs at west and east
set y_rail [lindex [dict get $stage vdd] 0]
set y_top [expr {[dict get $tier_a top] - 0.15}]
set y_bottom [expr {-([dict get $tier_b top] - 0.15)}]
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

# Breaker signals: SENSE_EVEN and RST from west and east, EN from west, SENSE_ODD and RST from north and south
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
    qwire $quarter metal3 0.3 [expr {-$c}] $y_en [expr {-$c + 0.5}] $y_en
}
wire metal3 0.3 -7.4 $y_en -7.4 $y_enable
via 2 -7.4 $y_enable
wire metal2 0.2 -7.5 $y_enable [expr {$xb + [tcl::mathfunc::max {*}[dict get $tier_b spans EN]]}] $y_enable
set x_so [expr {$xa + [dict get $tier_a gate_SENSE_ODD]}]
lassign [dict get $tier_a gate_y_SENSE_ODD] y_so_n y_so_p
wire metal2 0.2 0 $c 0 8.1
wire metal2 0.2 -0.1 8.2 [expr {$x_so + 0.1}] 8.2
wire metal2 0.2 $x_so 8.3 $x_so $y_so_p
wire metal2 0.2 0 -$c 0 -6.6
wire metal2 0.2 -0.1 -6.7 [expr {$x_so + 0.1}] -6.7
stack 2 4 $x_so -6.7
wire metal4 0.3 $x_so -6.7 $x_so $y_so_n
via 3 $x_so $y_so_n
set x_rst 1.55
foreach side {-1 1} {
    wire metal3 0.3 0 [expr {$c * $side}] 0 [expr {7.6 * $side}]
    wire metal3 0.3 -0.15 [expr {7.6 * $side}] $x_rst [expr {7.6 * $side}]
    via 3 $x_rst [expr {7.6 * $side}]
}
wire metal4 0.3 $x_rst -7.6 $x_rst 7.6
stack 2 4 $x_rst $y_rst
save amalock_core

# Injection driver, folded: the INJ half as drawn, the input half turned about below it so
# that the two track bands meet; X and the feeds are joined beyond the fold on metal3
proc draw_driver {} {
    global driver_a driver_b driver_tracks_a driver_tracks_b driver_feeds pitch track0 driver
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
    box values 0 0 0 0
    getcell amalock_drv_a child 0 0 parent 0 0
    box values [i $width_b] [i $y_turn] [i $width_b] [i $y_turn]
    getcell amalock_drv_b 180 child 0 0 parent [i $width_b] [i $y_turn]
    foreach net $shared k [lsearch -all $shared *] {
        set x [expr {$fold + 0.6 + 0.7 * $k}]
        set y_a [expr {$track0 - [dict get $driver_tracks_a $net] * $pitch}]
        set y_b [expr {$y_turn - ($track0 - [dict get $driver_tracks_b $net] * $pitch)}]
        wire metal2 0.3 $fold $y_a [expr {$x + 0.15}] $y_a
        wire metal2 0.3 $width_b $y_b [expr {$x + 0.15}] $y_b
        wire metal3 0.3 $x $y_a $x $y_b
        via 2 $x $y_a
        via 2 $x $y_b
        dict set driver feed_$net [list $x $y_a]
    }
    dict set driver inj [expr {$track0 - [dict get $driver_tracks_a INJ] * $pitch}]
    dict set driver q [expr {$y_turn - ($track0 - [dict get $driver_tracks_b Q] * $pitch)}]
    save amalock_drv
}
draw_driver

# Sense pull-up and clamp
lassign [draw_row amalock_pullup $pullup_devices $pullup_tracks] pullup_width pullup_spans
draw_tracks $pullup_tracks $pullup_spans {SENSE EN_B VDD VSS} {} $pullup_width
save amalock_pullup

load amalock_core -silent

# Drivers: one above and one below each injected pair, INJ straight down to the stack gate on
# metal4 and the filter phase out to the core's edge
lassign [dict get $stage gate_GI] x_gi y_gi_n y_gi_p
set x_riser [expr {-$c + $x_gi}]
set x_driver [expr {$x_riser + 0.3}]
set y_driver 32.5
set y_over [dict get $stage inj]
set r_edge 96.5
foreach quarter {0 2} phases {{Q180 Q0} {Q270 Q90}} {
    foreach side {1 -1} phase $phases {
        set orient [dict get {0,1 180 0,-1 h 2,1 0 2,-1 v} $quarter,$side]
        lassign [turn $quarter $x_driver [expr {$side * $y_driver}]] x y
        box values [i $x] [i $y] [i $x] [i $y]
        getcell amalock_drv $orient child 0 0 parent [i $x] [i $y]
        foreach key {inj q} end [list $y_over $r_edge] {
            set y [expr {$side * ($y_driver - [dict get $driver $key])}]
            qvia $quarter 2 $x_riser $y
            qvia $quarter 3 $x_riser $y
            qwire $quarter metal3 0.6 $x_riser [expr {$y - 0.2}] $x_riser [expr {$y + 0.2}]
            qwire $quarter metal4 0.3 $x_riser $y $x_riser [expr {$side * $end}]
        }
        qlabel $quarter $phase metal4 $x_riser [expr {$side * ($r_edge - 0.15)}]
    }
}

# Sense pull-ups above the clusters of pairs 0 and 1, SENSE up from the sense devices on metal3
lassign [dict get $stage sense] x_sense y_sense
set x_pullup [expr {-$c + $x_sense - 13.5}]
set y_pullup 15.5
set y_track [expr {$y_pullup + $track0}]
foreach quarter {0 1} {
    lassign [turn $quarter $x_pullup $y_pullup] x y
    box values [i $x] [i $y] [i $x] [i $y]
    getcell amalock_pullup [lindex {0 270} $quarter] child 0 0 parent [i $x] [i $y]
    qwire $quarter metal3 0.3 [expr {-$c + $x_sense}] $y_sense [expr {-$c + $x_sense}] $y_track
    qvia $quarter 2 [expr {-$c + $x_sense}] $y_track
    qwire $quarter metal2 0.3 [expr {$x_pullup + 6.0}] $y_track [expr {-$c + $x_sense + 0.14}] $y_track
}

# Node trims: the comb of each band bank runs on past its last unit, so that every node carries
# the wiring of the longest hop
set trims {R0 3.4 R1 4.5 R2 4.5 R3 16.2 R4 9.0 R5 9.3 R6 9.1 R7 0}
set x_comb_end [expr {-$c + [dict get $stage comb_end]}]
foreach {node length} $trims {
    set index [string range $node 1 end]
    set y [expr {$index < 4 ? $strap : -$strap}]
    if {$length > 0} {
        qwire [expr {$index % 4}] metal4 0.3 [expr {$x_comb_end - $length}] $y [expr {$x_comb_end + 0.3}] $y
    }
}

# Rings round the core: signals on metal3, then VSS and VDD on metal4
set ring_nets {B0 B1 B2 NBIAS_RING NBIAS_INJ PBIAS_RING PBIAS_INJ EN EN_B EN_LATE EN_LATE_B}
set radius {}
foreach net $ring_nets k [lsearch -all $ring_nets *] {
    dict set radius $net [expr {98.5 + 0.75 * $k}]
}
dict set radius VSS 107.8
dict set radius VDD 110.3
foreach quarter {0 1 2 3} {
    dict for {net r} $radius {
        if {$net in {VDD VSS}} {
            qwire $quarter metal4 2.0 -$r [expr {-$r - 1.0}] -$r [expr {$r + 1.0}]
        } else {
            qwire $quarter metal3 0.3 -$r [expr {-$r - 0.15}] -$r [expr {$r + 0.15}]
        }
    }
}
dict for {net r} $radius {
    set layer [expr {$net in {VDD VSS} ? "metal4" : "metal3"}]
    qlabel 0 $net $layer -$r -50
}

# Connect a point on a radial line to its ring
proc tap {quarter net layer y x_from} {
    global radius
    set r [dict get $radius $net]
    set width [dict get {metal1 0.3 metal2 0.2 metal4 0.3} $layer]
    qwire $quarter $layer $width $x_from $y [expr {-$r - 0.15}] $y
    set from [string index $layer end]
    set to [expr {$net in {VDD VSS} ? 4 : 3}]
    lassign [turn $quarter -$r $y] x y
    if {$from < $to} {
        stack $from $to $x $y
    } else {
        via 3 $x $y
    }
}

# Pair ends to the rings
set x_end [expr {-$c + [dict get $stage x_west]}]
set y_vdd_end [lindex [dict get $stage vdd] 1]
foreach quarter {0 1 2 3} {
    foreach {net y} $shared_lines {
        tap $quarter $net metal2 $y $x_end
    }
    foreach side {1 -1} {
        dict for {net y} [dict get $stage lines] {
            tap $quarter $net metal2 [expr {$side * $y}] $x_end
        }
        tap $quarter VSS metal1 [expr {$side * $y_vss}] $x_end
        tap $quarter VDD metal1 [expr {$side * $y_vdd_end}] $x_end
    }
    tap $quarter EN metal4 $y_en $x_end
}

# Driver and pull-up feeds to the rings
foreach quarter {0 2} {
    foreach side {1 -1} {
        foreach net $driver_feeds {
            if {$net eq "X"} {
                continue
            }
            lassign [dict get $driver feed_$net] x y
            tap $quarter $net metal2 [expr {$side * ($y_driver - $y)}] [expr {$x_driver - $x}]
        }
    }
}
foreach quarter {0 1} {
    foreach net {EN_B VDD VSS} {
        tap $quarter $net metal2 [expr {$y_pullup + $track0 - [dict get $pullup_tracks $net] * $pitch}] $x_pullup
    }
}
save amalock_core
