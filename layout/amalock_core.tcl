# Amalock core layout

# Device lists
# Each row: name, kit device, total W, L, fingers drawn, then the nets on the even
# diffusion columns, the odd columns and the gate. A net named CAPk runs up to band unit k.
set stage_devices {
    MPS  pfet_01v8      72   0.25 12  VDD  PM   PBIAS_RING
    MP   pfet_01v8_lvt  8    0.35 2   NODE PM   IN
    MXPS pfet_01v8      4    0.25 1   VDD  PX   PBIAS_RING
    MXP  pfet_01v8_lvt  1.35 0.35 1   NODE PX   X
    MIPS pfet_01v8      36   0.25 6   VDD  PI   PBIAS_INJ
    MIP  pfet_01v8_lvt  4    0.35 1   NODE PI   GIP
    MRP  pfet_01v8      0.42 0.15 1   NODE VDD  GRP
    MRN  nfet_01v8      0.42 0.15 1   NODE VSS  GRN
    MIN  nfet_01v8      1.5  0.15 1   NODE NI   GIN
    MINS nfet_01v8      9    0.25 2   VSS  NI   NBIAS_INJ
    MXN  nfet_01v8      0.5  0.15 1   NODE NX   X
    MXNS nfet_01v8      1    0.25 1   VSS  NX   NBIAS_RING
    MN   nfet_01v8      3    0.15 1   NODE NM   IN
    MNS  nfet_01v8      18   0.25 3   VSS  NM   NBIAS_RING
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
    PBIAS_RING 11 PBIAS_INJ 12 NBIAS_INJ 13 NBIAS_RING 14 B0 15 B1 16 B2 17 X 18 NODE 19 IN 20 HOP 20
}
set driver_tracks {
    PH1 0 NF1 1 PH2 2 NF2 3 A 4 B 5 INJ 6
    VDD 7 EN 8 EN_B 9 EN_LATE 10 EN_LATE_B 11 VSS 12 Q 13
}

# Stage tracks that run through every corner, and the core ports on them
set ring_tracks {VDD EN_LATE EN_LATE_B EN EN_B VSS PBIAS_RING PBIAS_INJ NBIAS_INJ NBIAS_RING B0 B1 B2}

# Drawing units and rules used below
set pitch 0.7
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
# Returns the row's end, the verticals on each net and the foot of each band unit's riser.
proc draw_row {parent devices tracks} {
    global geometry pitch track0 row_y strap_even strap_odd

    # Draw the kit devices first, each in its own cell
    foreach {name type width length fingers even odd gate} $devices {
        device_cell $type [expr {$width / double($fingers)}] $length $fingers
    }
    cap_cell 1.7
    load $parent -silent
    set x 8.2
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

# Pair: stage s above the midline, stage s+4 mirrored below it
set track_last [dict get $stage_tracks IN]
set mid [expr {$stage_top - ($track0 - $track_last * $pitch) + $pitch / 2.0}]
set pair_height [expr {2 * $mid}]
set pair_width [expr {$stage_width + 2.5 + 0.7 * [llength $ring_tracks]}]
set y_stage_a [expr {$mid + $pitch / 2.0 - ($track0 - $track_last * $pitch)}]
set y_stage_b [expr {$mid - $pitch / 2.0 + ($track0 - $track_last * $pitch)}]

proc track_y {slot net} {
    global stage_tracks track0 pitch y_stage_a y_stage_b
    set local [expr {$track0 - [dict get $stage_tracks $net] * $pitch}]
    return [expr {$slot eq "A" ? $y_stage_a + $local : $y_stage_b - $local}]
}

load amalock_pair -silent
getcell amalock_stage child 0 0 parent 0 [i $y_stage_a]
getcell amalock_stage v child 0 0 parent 0 [i $y_stage_b]

# Carry the ring tracks and the hops to both ends
foreach slot {A B} {
    foreach net $ring_tracks {
        set y [track_y $slot $net]
        wire metal2 0.3 -0.35 $y [expr {$pair_width + 0.35}] $y
    }
    set y [track_y $slot HOP]
    wire metal2 0.3 $stage_width $y [expr {$pair_width + 0.35}] $y
    set y [track_y $slot IN]
    wire metal2 0.3 -0.35 $y 0 $y
}

# Cross the pair: each stage's cross inverter takes the other node
foreach {from to x} [list A B [expr {$stage_width + 0.6}] B A [expr {$stage_width + 1.4}]] {
    set y_x [track_y $from X]
    set y_node [track_y $to NODE]
    wire metal2 0.3 $stage_width $y_x [expr {$x + 0.2}] $y_x
    wire metal2 0.3 $stage_width $y_node [expr {$x + 0.2}] $y_node
    wire metal3 0.38 $x $y_x $x $y_node
    via 2 $x $y_x
    via 2 $x $y_node
}

# Join the two copies of every ring track at the east end
set x [expr {$stage_width + 2.2}]
foreach net $ring_tracks {
    set y0 [track_y A $net]
    set y1 [track_y B $net]
    wire metal3 0.38 $x $y0 $x $y1
    via 2 $x $y0
    via 2 $x $y1
    set x [expr {$x + 0.7}]
}

# Reset gates: stage s pulls low on EN_B, stage s+4 pulls high on EN
foreach {slot gate net x} {A GRP VDD 0.8 A GRN EN_B 1.6 B GRP EN 0.8 B GRN VSS 1.6} {
    set y0 [track_y $slot $gate]
    set y1 [track_y $slot $net]
    wire metal3 0.38 $x $y0 $x $y1
    via 2 $x $y0
    via 2 $x $y1
}
save amalock_pair

# Corners: every ring track turns into the next pair, and each hop lands on the next IN
proc draw_corner {name crossed} {
    global ring_tracks pair_height
    load $name -silent
    set size $pair_height
    set routes {}
    foreach slot {A B} {
        foreach net $ring_tracks {
            lappend routes [track_y $slot $net] [track_y $slot $net]
        }
    }
    if {$crossed} {
        lappend routes [track_y A HOP] [track_y B IN] [track_y B HOP] [track_y A IN]
    } else {
        lappend routes [track_y A HOP] [track_y A IN] [track_y B HOP] [track_y B IN]
    }
    foreach {from to} $routes {
        set x [expr {$size - $to}]
        wire metal2 0.3 0 $from [expr {$x + 0.15}] $from
        via 2 $x $from
        wire metal3 0.38 $x $from $x [expr {$size - 0.2}]
        via 2 $x [expr {$size - 0.2}]
    }
    save $name
}
draw_corner amalock_corner_cross 1
draw_corner amalock_corner_straight 0


# Injection driver: devices over their channel, then the coupling cap and the feedback resistor
lassign [draw_row amalock_drv $driver_devices $driver_tracks] driver_end driver_spans
proc res_cell {} {
    load res_high_po_0p35_l16_nx8 -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        {w 0.35 l 16.335 nx 8 snake 1}]
    save res_high_po_0p35_l16_nx8
    return [list res_high_po_0p35_l16_nx8 [bbox_of xpolycontact]]
}
lassign [res_cell] cell_res res_ends
set cell_cap [cap_cell 7]
load amalock_drv -silent

# Resistor ends: A on the left, B on the right
set x_res [expr {$driver_end + 4.5}]
set y_res [expr {$row_y + 9.5}]
getcell $cell_res child 0 0 parent [i $x_res] [i $y_res]
lassign $res_ends ex0 ey0 ex1 ey1
foreach {net dx} [list A [expr {$ex0 + 0.175}] B [expr {$ex1 - 0.175}]] {
    set x [expr {$x_res + $dx}]
    set y [expr {$y_res + ($ey0 + $ey1) / 2.0}]
    box values [i [expr {$x - 0.085}]] [i [expr {$y - 0.085}]] [i [expr {$x + 0.085}]] [i [expr {$y + 0.085}]]
    sky130::mcon_draw
    via 1 $x $y
    via 2 $x $y
    set yt [expr {$track0 - [dict get $driver_tracks $net] * $pitch}]
    wire metal3 0.38 $x $y $x $yt
    via 2 $x $yt
    dict lappend driver_spans $net $x
}

# Coupling cap: bottom plate to Q, top plate round to A
set x_cap [expr {$x_res + 11.0}]
set y_cap [expr {$row_y + 5.5}]
getcell $cell_cap child 0 0 parent [i $x_cap] [i $y_cap]
set yq [expr {$track0 - [dict get $driver_tracks Q] * $pitch}]
set x [expr {$x_cap + 1.5}]
wire metal3 0.38 $x [expr {$y_cap - 3.5}] $x $yq
via 2 $x $yq
dict lappend driver_spans Q $x
set x_top [expr {$x_cap - 6.2}]
set y_top [expr {$y_cap + 4.3}]
wire metal4 0.6 [expr {$x_cap - 2.0}] $y_cap [expr {$x_cap - 2.0}] $y_top
wire metal4 0.6 [expr {$x_cap - 1.7}] $y_top $x_top $y_top
via 3 $x_top $y_top
set ya [expr {$track0 - [dict get $driver_tracks A] * $pitch}]
wire metal3 0.38 $x_top $y_top $x_top $ya
via 2 $x_top $ya
dict lappend driver_spans A $x_top
set driver_width [expr {$x_cap + 5.5}]
draw_tracks $driver_tracks $driver_spans {INJ VDD VSS EN EN_B EN_LATE EN_LATE_B} {Q} $driver_width
save amalock_drv
set driver_lift [expr {1.0 - ($track0 - [dict get $driver_tracks Q] * $pitch - 0.4)}]

# Core: four pairs round a square, each turned a quarter from the last
load amalock_core -silent
set side [expr {$pair_width / 2.0}]
proc turn {quarter x y} {
    for {set k 0} {$k < $quarter} {incr k} {
        lassign [list [expr {-$y}] $x] x y
    }
    return [list $x $y]
}

# Draw in the frame of one pair
proc pair_point {quarter x y} {
    global side pair_height
    return [turn $quarter [expr {$x - $side}] [expr {$y - $side - $pair_height}]]
}
proc pair_wire {quarter layer width x0 y0 x1 y1} {
    lassign [pair_point $quarter $x0 $y0] gx0 gy0
    lassign [pair_point $quarter $x1 $y1] gx1 gy1
    wire $layer $width $gx0 $gy0 $gx1 $gy1
}
proc pair_via {quarter level x y} {
    lassign [pair_point $quarter $x $y] gx gy
    via $level $gx $gy
}
proc pair_label {quarter net layer x y} {
    lassign [pair_point $quarter $x $y] gx gy
    rect $layer [expr {$gx - 0.15}] [expr {$gy - 0.15}] [expr {$gx + 0.15}] [expr {$gy + 0.15}]
    label_at $net $layer $gx $gy
}

# Join stage track and driver track on a metal3 riser
proc riser {quarter x ys} {
    pair_wire $quarter metal3 0.38 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
    foreach y $ys {
        pair_via $quarter 2 $x $y
    }
}
foreach quarter {0 1 2 3} {
    set orientation [lindex {0 270 180 90} $quarter]
    lassign [turn $quarter [expr {-$side}] [expr {-$side - $pair_height}]] x y
    getcell amalock_pair $orientation child 0 0 parent [i $x] [i $y]
    set corner [expr {$quarter == 3 ? "amalock_corner_straight" : "amalock_corner_cross"}]
    lassign [turn $quarter $side [expr {-$side - $pair_height}]] x y
    getcell $corner $orientation child 0 0 parent [i $x] [i $y]
}

# Drivers by the injected pairs, the one for stage s inside the square, the one for s+4 outside
set feeds {VDD 3.2 VSS 4.0 EN 4.8 EN_B 5.6 EN_LATE 6.4 EN_LATE_B 7.2}
set injected {0 {Q180 Q0} 2 {Q270 Q90}}
foreach quarter {0 1 2 3} {
    foreach slot {A B} sign {1 -1} {
        if {[dict exists $injected $quarter]} {
            set y_driver [expr {$slot eq "A" ? $pair_height + $driver_lift : -$driver_lift}]
            set orientation [lindex {0 270 180 90} $quarter]
            if {$slot eq "B"} {
                set orientation [lindex {v 90v h 270v} $quarter]
            }
            lassign [pair_point $quarter 0 $y_driver] x y
            getcell amalock_drv $orientation child 0 0 parent [i $x] [i $y]
            proc driver_y {net} [format {
                global driver_tracks track0 pitch
                return [expr {%s + %s * ($track0 - [dict get $driver_tracks $net] * $pitch)}]
            } $y_driver $sign]
            riser $quarter 2.4 [list [track_y $slot GIN] [track_y $slot GIP] [driver_y INJ]]
            foreach {net x} $feeds {
                riser $quarter $x [list [track_y $slot $net] [driver_y $net]]
            }
            set input [lindex [dict get $injected $quarter] [expr {$slot eq "B"}]]
            pair_label $quarter $input metal2 [expr {$driver_width - 0.2}] [driver_y Q]
        } else {
            riser $quarter 2.4 [list [track_y $slot GIP] [track_y $slot VDD]]
            riser $quarter 3.2 [list [track_y $slot GIN] [track_y $slot VSS]]
        }
    }
}

# Ports: ring nodes on their hops, the rest at the outer edge of the first corner
foreach quarter {0 1 2 3} {
    pair_label $quarter R$quarter metal2 [expr {$pair_width + 0.2}] [track_y A HOP]
    pair_label $quarter R[expr {$quarter + 4}] metal2 [expr {$pair_width + 0.2}] [track_y B HOP]
}
foreach net $ring_tracks {
    set t [track_y B $net]
    set x [expr {$pair_width + $pair_height - $t}]
    pair_wire 0 metal3 0.38 $x 0 $x $t
    pair_label 0 $net metal3 $x 0.2
}
save amalock_core
