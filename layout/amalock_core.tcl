# Amalock core layout

# Device lists
# Each row: name, kit device, total W, L, fingers drawn, then the nets on the even
# diffusion columns, the odd columns and the gate. A net named CAPk runs up to band unit k.
set stage_devices {
    MPS  pfet_01v8      72   0.25 12  VDD  PM   PBR
    MP   pfet_01v8_lvt  8    0.35 2   NODE PM   IN
    MXPS pfet_01v8      4    0.25 1   VDD  PX   PBR
    MXP  pfet_01v8_lvt  1.35 0.35 1   NODE PX   X
    MIPS pfet_01v8      36   0.25 6   VDD  PI   PBI
    MIP  pfet_01v8_lvt  4    0.35 1   NODE PI   GIP
    MRP  pfet_01v8      0.42 0.15 1   NODE VDD  GRP
    MRN  nfet_01v8      0.42 0.15 1   NODE VSS  GRN
    MIN  nfet_01v8      1.5  0.15 1   NODE NI   GIN
    MINS nfet_01v8      9    0.25 2   VSS  NI   NBI
    MXN  nfet_01v8      0.5  0.15 1   NODE NX   X
    MXNS nfet_01v8      1    0.25 1   VSS  NX   NBR
    MN   nfet_01v8      3    0.15 1   NODE NM   IN
    MNS  nfet_01v8      18   0.25 3   VSS  NM   NBR
    SW0  nfet_01v8      1    0.15 1   VSS  CAP0 B0
    SW1A nfet_01v8      1    0.15 1   VSS  CAP1 B1
    SW1B nfet_01v8      1    0.15 1   VSS  CAP2 B1
    SW2A nfet_01v8      1    0.15 1   VSS  CAP3 B2
    SW2B nfet_01v8      1    0.15 1   VSS  CAP4 B2
    SW2C nfet_01v8      1    0.15 1   VSS  CAP5 B2
    SW2D nfet_01v8      1    0.15 1   VSS  CAP6 B2
}

set driver_devices {
    M3   pfet_01v8      9    0.15 1   VDD  PH1  EN_B
    M2   pfet_01v8_lvt  4.5  0.35 2   B    PH1  A
    M6   pfet_01v8_lvt  2    0.35 1   A    B    EN_LATE
    M9   pfet_01v8      13.5 0.15 1   VDD  PH2  EN_LATE_B
    M8   pfet_01v8_lvt  6.75 0.35 3   PH2  INJ  B
    M7   nfet_01v8_lvt  2.25 0.15 1   INJ  NF2  B
    M10  nfet_01v8      4.5  0.15 1   VSS  NF2  EN_LATE
    M11  nfet_01v8      0.42 0.15 1   INJ  VSS  EN_LATE_B
    M5   nfet_01v8_lvt  2    0.15 1   A    B    EN_LATE_B
    M1   nfet_01v8_lvt  1.5  0.15 1   B    NF1  A
    M4   nfet_01v8      3    0.15 1   VSS  NF1  EN
}

# Channel tracks, counted from the devices. Local nets with disjoint spans share track 0.
set stage_tracks {
    PM 0 PX 0 PI 0 NI 0 NX 0 NM 0
    VDD 1 EN_LATE 2 EN_LATE_B 3 EN 4 EN_B 5 GIP 6 GIN 7 GRP 8 GRN 9 VSS 10
    PBR 11 PBI 12 NBI 13 NBR 14 B0 15 B1 16 B2 17 X 18 NODE 19 IN 20 HOP 20
}
set driver_tracks {
    PH1 0 NF1 1 PH2 2 NF2 3 A 4 B 5 INJ 6
    VDD 7 EN 8 EN_B 9 EN_LATE 10 EN_LATE_B 11 VSS 12 Q 13
}

# Stage tracks that run through every corner, and the core ports on them
set ring_tracks {VDD EN_LATE EN_LATE_B EN EN_B VSS PBR PBI NBI NBR B0 B1 B2}

# Drawing units and rules used below
set pitch 0.6
set track0 -0.45
set row_y 1.6
set strap_even 1.1
set strap_odd 0.55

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

# Draw a kit device once and record where its terminals are
proc device_cell {type w l nf} {
    global geometry
    set name [format "%s_w%s_l%s_nf%d" $type [string map {. p} $w] [string map {. p} $l] $nf]
    if {[info exists geometry($name)]} {
        return $name
    }
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf $nf topc 1 botc 0 viagl 100 min_allc 0.2]]
    sky130::sky130_fd_pr__${type}_draw $parameters
    save $name

    # Diffusion columns, gate contacts and the left side of the guard ring
    lassign [bbox_of ndiffc,pdiffc] dx0 dy0 dx1 dy1
    lassign [bbox_of polycont] gx0 gy0 gx1 gy1
    lassign [bbox_of psubdiffcont,nsubdiffcont] rx0 ry0 rx1 ry1
    lassign [bbox_of *] bx0 by0 bx1 by1
    set step [expr {($dx1 - $dx0 - 0.17) / $nf}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$dx0 + 0.085 + $k * $step}]
    }
    set geometry($name) [dict create columns $columns bottom [expr {$dy0 - 0.06}] \
        gate [list [expr {$gx0 - 0.06}] [expr {$gy0 - 0.03}] [expr {$gx1 + 0.06}] [expr {$gy1 + 0.03}]] \
        ring [list [expr {$rx0 + 0.085}] [expr {$ry0 - 0.03}] [expr {$ry1 + 0.03}]] \
        box [list $bx0 $by0 $bx1 $by1]]
    return $name
}

# Place a row of devices over a channel of tracks and wire every terminal down to its track.
# Returns the net of each drawn vertical, for the caller's ends.
proc draw_row {parent devices tracks} {
    global geometry pitch track0 row_y strap_even strap_odd

    # Draw the kit devices first, each in its own cell
    foreach {name type width length fingers even odd gate} $devices {
        device_cell $type [expr {$width / double($fingers)}] $length $fingers
    }
    cap_cell 1.7
    load $parent -silent
    set x 0.8
    set spans [dict create]
    set caps {}
    set wells {}
    foreach {name type width length fingers even odd gate} $devices {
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
            lappend wells [expr {$origin_x + $bx0}] [expr {$origin_x + $bx1}] [expr {$origin_y + $by1}]
        }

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
            if {[string match CAP* $net]} {
                lappend caps $xv $ystart [expr {$origin_x + ($first + $last) / 2.0}] [expr {$origin_y + $by1}]
                continue
            }
            set yt [expr {$track0 - [dict get $tracks $net] * $pitch}]
            wire metal3 0.38 $xv $ystart $xv $yt
            via 2 $xv $yt
            dict lappend spans $net $xv
        }
        set x [expr {$origin_x + $bx1 + 0.3 + ([string match B? $gate] ? 2.3 : 0.6)}]
    }

    # One well over all pfets
    if {[llength $wells] > 0} {
        set left [lindex $wells 0]
        set right [lindex $wells end-1]
        set top [tcl::mathfunc::max {*}[lmap {a b c} $wells {set c}]]
        rect nwell [expr {$left - 0.2}] [expr {$row_y - 1.2}] [expr {$right + 0.2}] [expr {$top + 0.2}]
    }
    return [list $x $spans $caps]
}

# Tracks, each from its first to its last vertical, or out to the given ends
proc draw_tracks {tracks spans west east width} {
    global pitch track0
    foreach {net track} $tracks {
        if {![dict exists $spans $net]} {
            if {$net ni $west || $net ni $east} {
                continue
            }
            dict set spans $net [list 0 $width]
        }
        set xs [dict get $spans $net]
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        if {$net in $west} {
            set x0 0
        }
        if {$net in $east} {
            set x1 $width
        }
        set y [expr {$track0 - $track * $pitch}]
        wire metal2 0.3 [expr {$x0 - 0.15}] $y [expr {$x1 + 0.15}] $y
    }
}

# Band units above their switches, top plates joined on metal4 and taken down to NODE
proc draw_band {caps tracks width} {
    global pitch track0
    set top 0
    foreach {xv ystart xc ytop} $caps {
        set top [expr {max($top, $ytop)}]
    }
    set yc [expr {$top + 1.6}]
    set bar [expr {$yc + 1.55}]
    set cell [cap_cell 1.7]
    set xmin 1e9
    set xmax -1e9
    foreach {xv ystart xc ytop} $caps {
        getcell $cell child 0 0 parent [i $xc] [i $yc]
        wire metal3 0.38 $xv $ystart $xv [expr {$yc - 0.8}]
        set xt [expr {$xc - 0.73}]
        wire metal4 0.6 $xt $yc $xt [expr {$bar + 0.2}]
        set xmin [expr {min($xmin, $xt)}]
        set xmax [expr {max($xmax, $xt)}]
    }
    set xn [expr {$width - 0.6}]
    wire metal4 0.4 [expr {$xmin - 0.3}] $bar $xn $bar
    via 3 $xn $bar
    set yn [expr {$track0 - [dict get $tracks NODE] * $pitch}]
    wire metal3 0.38 $xn $bar $xn $yn
    via 2 $xn $yn
    return [expr {$bar + 0.5}]
}

proc cap_cell {side} {
    global geometry
    set name [format "cap_mim_m3_1_%s" [string map {. p} $side]]
    if {[info exists geometry($name)]} {
        return $name
    }
    set geometry($name) {}
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side bconnect 0]]
    save $name
    return $name
}

# Stage: one ring node with its band bank
lassign [draw_row amalock_stage $stage_devices $stage_tracks] stage_width stage_spans stage_caps
set stage_width [expr {$stage_width + 1.0}]
set stage_top [draw_band $stage_caps $stage_tracks $stage_width]

# Split the innermost track: IN from the west end, the hop of NODE to the east end
set in_end [tcl::mathfunc::max {*}[dict get $stage_spans IN]]
dict lappend stage_spans NODE [expr {$stage_width - 0.6}] [expr {$stage_width - 1.3}]
dict set stage_spans HOP [list [expr {$in_end + 1.5}] [expr {$stage_width - 1.3}]]
draw_tracks $stage_tracks $stage_spans [concat $ring_tracks GIP GIN GRP GRN IN] [concat $ring_tracks NODE X HOP] $stage_width

# Join NODE to its hop near the east end
set x_join [expr {$stage_width - 1.3}]
set y_node [expr {$track0 - [dict get $stage_tracks NODE] * $pitch}]
set y_hop [expr {$track0 - [dict get $stage_tracks HOP] * $pitch}]
wire metal3 0.38 $x_join $y_node $x_join $y_hop
via 2 $x_join $y_node
via 2 $x_join $y_hop
save amalock_stage
