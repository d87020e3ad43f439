# Amalock core layout

# Stage devices, one column each: p device over n device, their gates joined where they share a net
# Each row: name, kit device, total W, L, fingers, then the nets on the even diffusion
# columns, the odd columns and the gate; a dash leaves the slot empty
set stage_p {
    MIPS pfet_01v8     36   0.25 3 VDD  PI   PBIAS_INJ
    MIP  pfet_01v8_lvt 4    0.35 1 NODE PI   GIP
    MRP  pfet_01v8     0.42 0.15 1 NODE VDD  GRP
    MXP  pfet_01v8_lvt 1.35 0.35 1 NODE PX   X
    MP   pfet_01v8_lvt 8    0.35 1 NODE PM   IN
    MXPS pfet_01v8     4    0.25 1 VDD  PX   PBIAS_RING
    MPS  pfet_01v8     72   0.25 6 VDD  PM   PBIAS_RING
    -    -             0    0    0 -    -    -
}
set stage_n {
    MINS nfet_01v8     9    0.25 1 VSS  NI   NBIAS_INJ
    MIN  nfet_01v8     1.5  0.15 1 NODE NI   GIN
    MRN  nfet_01v8     4.5  0.15 1 NODE VSS  GRN
    MXN  nfet_01v8     0.5  0.15 1 NODE NX   X
    MN   nfet_01v8     3    0.15 1 NODE NM   IN
    MXNS nfet_01v8     1    0.25 1 VSS  NX   NBIAS_RING
    MNS  nfet_01v8     18   0.25 2 VSS  NM   NBIAS_RING
    MSN  nfet_01v8     0.42 0.15 1 SENSE VSS NODE
}

# Space before each column; the wide one holds the node exit
set stage_gaps {0.4 0.4 0.4 0.4 0.4 1.2 0.4 0.4}

# Band bank: one switch and one unit cap per bit unit, with the bit on its gate
set band_units {B0 B1 B1 B2 B2 B2 B2}

# Channel tracks between the rows, from the p side; local nets with disjoint spans share a track
set channel {VDD 0 PM 1 PI 2 PX 2 NODE 3 NI 4 NX 4 SENSE 4 NM 5 VSS 6}

# Lines outside the rows: above the p row, in the band, below the n row
set p_lines {GRP PBIAS_RING PBIAS_INJ}
set band_lines {VSS B0 B1 B2}
set n_lines {GRN NBIAS_RING NBIAS_INJ}

# Driver row from the INJ end to the first stage, each stage's resistor and cap beside it, so that
# A, B, X, Y and D stay short. A resistor row gives segment length and count with the nets at its
# left and right ends; a cap row gives its side with the top and bottom plate nets.
set driver_devices {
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

# Signal nets nearest the row, several to a track where their spans are apart
set driver_tracks {
    D 0 Y 0 B 0 Q 0 INJ 1 X 1 A 1 NF4 2 NF3 2 NF2 2 NF1 2 PH4 3 PH3 3 PH2 3 PH1 3
    VDD 4 EN 5 EN_B 6 EN_LATE 7 EN_LATE_B 8 VSS 9
}

# Breaker row, pfets first so that one well covers them
set breaker_devices {
    MBEP  pfet_01v8 0.42 6    1 SENSE_EVEN VDD     EN_B
    MBOP  pfet_01v8 0.42 6    1 SENSE_ODD  VDD     EN_B
    MBNP1 pfet_01v8 0.84 0.15 1 VDD        NOR_MID SENSE_EVEN
    MBNP2 pfet_01v8 0.84 0.15 1 LATCH_B    NOR_MID SENSE_ODD
    MBSP  pfet_01v8 0.84 0.15 1 VDD        FIRE    LATCH_B
    MBFP  pfet_01v8 0.84 0.15 1 VDD        FIRE_B  FIRE
    MBRP1 pfet_01v8 2    0.15 1 VDD        RST     EN
    MBRP2 pfet_01v8 2    0.15 1 VDD        RST     FIRE_B
    MBRN2 nfet_01v8 1    0.15 1 VSS        NAND_MID FIRE_B
    MBRN1 nfet_01v8 1    0.15 1 RST        NAND_MID EN
    MBFN  nfet_01v8 0.42 0.15 1 VSS        FIRE_B  FIRE
    MBSN  nfet_01v8 0.42 0.5  1 VSS        FIRE    LATCH_B
    MBNN2 nfet_01v8 0.42 0.15 1 VSS        LATCH_B SENSE_ODD
    MBNN1 nfet_01v8 0.42 0.15 1 VSS        LATCH_B SENSE_EVEN
    MBOC  nfet_01v8 0.42 0.15 1 VSS        SENSE_ODD EN_B
    MBEC  nfet_01v8 0.42 0.15 1 VSS        SENSE_EVEN EN_B
}
set breaker_tracks {
    VDD 0 VSS 1 EN 2 EN_B 3 RST 4 SENSE_EVEN 5 SENSE_ODD 6
    NOR_MID 7 LATCH_B 8 FIRE 9 FIRE_B 10 NAND_MID 11
}
set breaker_feeds {VDD VSS EN EN_B RST SENSE_EVEN SENSE_ODD}

# Core nets on the bus at each pair's end and on the rings at the centre, widest first
set bus_nets {VDD 1.0 VSS 1.0 PBIAS_RING 0.38 NBIAS_RING 0.38 PBIAS_INJ 0.38 NBIAS_INJ 0.38
    EN 0.38 EN_B 0.38 EN_LATE 0.38 EN_LATE_B 0.38 B0 0.38 B1 0.38 B2 0.38
    RST 0.38 SENSE 0.38}

# Bus nets that run only as far as their lowest tap; SENSE is SENSE_EVEN in the injected pairs
# and SENSE_ODD in the others, each on its own ring
set short_nets {RST SENSE}

# Drawing units and rules used below; the nodes leave and the inputs arrive at y_port beside the midline
set y_port 1.6
set pitch 0.75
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

# Vertical metal3 between two heights, landed on metal2 at both ends
proc riser {x y0 y1} {
    wire metal3 0.38 $x $y0 $x $y1
    via 2 $x $y0
    via 2 $x $y1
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

# Draw a kit device once, gate contact on the given side, and record where its terminals are
proc device_cell {type w l nf {side top}} {
    global geometry
    set name [format "%s_w%s_l%s_nf%d_%s" $type [string map {. p} $w] [string map {. p} $l] $nf $side]
    if {[info exists geometry($name)]} {
        return $name
    }
    load $name -silent
    box values 0 0 0 0
    set contacts [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf $nf viagl 100 min_allc 0.2] $contacts]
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
    set geometry($name) [dict create columns $columns diff [list $dy0 $dy1] bottom [expr {$dy0 - 0.06}] \
        gate [list [expr {$gx0 - 0.06}] [expr {$gy0 - 0.03}] [expr {$gx1 + 0.06}] [expr {$gy1 + 0.03}]] \
        ring [list [expr {$rx0 + 0.085}] [expr {$ry0 - 0.03}] [expr {$ry1 + 0.03}]] \
        box [list $bx0 $by0 $bx1 $by1]]
    return $name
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

proc res_cell {length segments} {
    global geometry
    set name [format "res_high_po_0p35_l%s_nx%d" [string map {. p} $length] $segments]
    if {[info exists geometry($name)]} {
        return $name
    }
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list w 0.35 l $length nx $segments snake 1]]
    save $name
    set geometry($name) [dict create ends [bbox_of xpolycontact] box [bbox_of *]]
    return $name
}

# Place a device centred on x with the channel side of its diffusion at y_edge.
# Direction -1 takes the terminals down to straps below it, +1 up to straps above it.
# Returns the riser of the even and the odd columns, the strap heights, the gate and the body tie.
proc place_device {cell x y_edge direction} {
    global geometry
    set shape $geometry($cell)
    set columns [dict get $shape columns]
    lassign [dict get $shape diff] dy0 dy1
    set first [lindex $columns 0]
    set last [lindex $columns end]
    set nf [expr {[llength $columns] - 1}]
    set ox [expr {$x - ($first + $last) / 2.0}]
    set oy [expr {$y_edge - ($direction < 0 ? $dy0 : $dy1)}]
    box values [i $ox] [i $oy] [i $ox] [i $oy]
    getcell $cell child 0 0 parent [i $ox] [i $oy]

    # Straps beside the diffusion
    set y_even [expr {$y_edge + $direction * 0.5}]
    set y_odd [expr {$y_edge + $direction * 1.05}]
    set k 0
    foreach column $columns {
        set cx [expr {$ox + $column}]
        set ystrap [expr {$k % 2 == 0 ? $y_even : $y_odd}]
        wire metal1 0.23 $cx [expr {$y_edge - $direction * 0.04}] $cx [expr {$ystrap + $direction * 0.1}]
        via 1 $cx $ystrap
        incr k
    }
    set xs_even [expr {$ox + $first - 0.5}]
    set xs_odd [expr {$ox + $last + 0.5}]
    set last_even [lindex $columns [expr {$nf - $nf % 2}]]
    wire metal2 0.3 $xs_even $y_even [expr {$ox + $last_even}] $y_even
    wire metal2 0.3 [expr {$ox + [lindex $columns 1]}] $y_odd $xs_odd $y_odd
    via 2 $xs_even $y_even
    via 2 $xs_odd $y_odd

    # Gate contacts joined on metal1, lifted to metal3
    lassign [dict get $shape gate] gx0 gy0 gx1 gy1
    rect metal1 [expr {$ox + $gx0}] [expr {$oy + $gy0}] [expr {$ox + $gx1}] [expr {$oy + $gy1}]
    set yg [expr {$oy + ($gy0 + $gy1) / 2.0}]
    via 1 $x $yg
    via 2 $x $yg

    # Body tie along the guard ring's left side, out to the channel
    lassign [dict get $shape ring] rx ry0 ry1
    set xb [expr {$ox + $rx}]
    set yb [expr {$oy + ($ry0 + $ry1) / 2.0}]
    lassign [dict get $shape box] bx0 by0 bx1 by1
    return [dict create even [list $xs_even $y_even] odd [list $xs_odd $y_odd] gate $yg \
        tie [list $xb $yb] outer [expr {$oy + ($direction < 0 ? $by1 : $by0)}] \
        half [expr {max($x - ($ox + $bx0), ($ox + $bx1) - $x)}]]
}

# Stage: p row over the channel over the n row, band bank above the p row, all above the pair's midline.
# Injected stages take INJ from the west on metal4; the others tie the stack gates to the rails.
proc draw_stage {name injected} {
    global stage_p stage_n stage_gaps band_units channel p_lines band_lines n_lines geometry stage y_port
    load $name -silent

    # Column widths from both rows
    set cells_p {}
    set cells_n {}
    foreach {n t w l f e o g} $stage_p {
        lappend cells_p [expr {$n eq "-" ? "" : [device_cell $t [expr {$w / double($f)}] $l $f top]}]
    }
    foreach {n t w l f e o g} $stage_n {
        lappend cells_n [expr {$n eq "-" ? "" : [device_cell $t [expr {$w / double($f)}] $l $f bottom]}]
    }
    set switch [device_cell nfet_01v8 1 0.15 1 top]
    set cap [cap_cell 1.9]
    load $name -silent
    set x 10.8
    set columns {}
    foreach cp $cells_p cn $cells_n gap $stage_gaps {
        set half 0
        foreach cell [list $cp $cn] {
            if {$cell ne ""} {
                lassign [dict get $geometry($cell) box] a0 b0 a1 b1
                set half [expr {max($half, ($a1 - $a0) / 2.0)}]
            }
        }
        set x [expr {$x + $gap + $half}]
        lappend columns $x
        set x [expr {$x + $half}]
    }
    set x_end [expr {$x + 0.6}]

    # Heights: n-line tops, n row, channel, p row, p-lines, band
    set y_n_edge 0
    foreach cn $cells_n {
        lassign [dict get $geometry($cn) diff] dy0 dy1
        lassign [dict get $geometry($cn) box] c0 d0 c1 d1
        set y_n_edge [expr {max($y_n_edge, $y_port + 2.95 + $dy1 - $d0)}]
    }
    set y_p_edge [expr {$y_n_edge + 8.1}]
    set y_track [dict create]
    foreach {net t} $channel {
        dict set y_track $net [expr {$y_p_edge - 1.8 - 0.75 * $t}]
    }

    # Place both rows
    set terminals {}
    set spans [dict create]
    set p_top 0
    foreach {n t w l f e o g} $stage_p cell $cells_p x $columns {
        if {$cell eq ""} {
            continue
        }
        set pin [place_device $cell $x $y_p_edge -1]
        set p_top [expr {max($p_top, [dict get $pin outer])}]
        lappend terminals p $x $e $o $g $pin
    }
    foreach {n t w l f e o g} $stage_n cell $cells_n x $columns {
        lappend terminals n $x $e $o $g [place_device $cell $x $y_n_edge 1]
    }
    set y_line [dict create]
    foreach net $p_lines k {0 1 2} {
        dict set y_line P$net [expr {$p_top + 0.6 + 0.75 * $k}]
    }
    foreach net $band_lines k {0 1 2 3} {
        dict set y_line B$net [expr {$p_top + 2.85 + 0.75 * $k}]
    }
    foreach net $n_lines k {0 1 2} {
        dict set y_line N$net [expr {$y_port + 2.5 - 0.75 * $k}]
    }

    # One well over the p row
    rect nwell [expr {[lindex $columns 0] - 3.0}] [expr {$y_p_edge - 0.9}] [expr {[lindex $columns end] + 3.0}] [expr {$p_top + 0.05}]

    # Source and drain risers, body ties, and starving and reset gates to their lines
    set gates [dict create]
    foreach {row x e o g pin} $terminals {
        foreach net [list $e $o] side {even odd} {
            lassign [dict get $pin $side] xs ys
            set yt [dict get $y_track $net]
            riser $xs $ys $yt
            dict lappend spans $net $xs
        }
        lassign [dict get $pin tie] xb yb
        set body [expr {$row eq "p" ? "VDD" : "VSS"}]
        set yt [dict get $y_track $body]
        wire metal1 0.23 $xb $yb $xb $yt
        via 1 $xb $yt
        set yg [dict get $pin gate]
        set line [string toupper [string index $row 0]]$g
        if {[dict exists $y_line $line]} {
            riser $x $yg [dict get $y_line $line]
        } else {
            dict set gates $row$g [list $x $yg]
        }
    }

    # Inverter and cross gates joined through the channel
    foreach net {IN X} {
        lassign [dict get $gates p$net] x y0
        lassign [dict get $gates n$net] x y1
        wire metal3 0.3 $x $y0 $x $y1
    }
    set x_in [lindex [dict get $gates pIN] 0]
    set x_x [lindex [dict get $gates pX] 0]
    set x_inj [lindex $columns 1]

    # Band bank at the west end: units stacked over the channel, bits and VSS on metal3 beside them.
    # A unit's plate stays 1.34 um clear of other metal3, and NODE passes between two units.
    set y_node [dict get $y_track NODE]
    set y_first [expr {$y_node - 1.75 - 3.5 * 2}]
    set shape $geometry($switch)
    lassign [dict get $shape columns] c0 c1
    lassign [dict get $shape diff] dy0 dy1
    lassign [dict get $shape gate] gx0 gy0 gx1 gy1
    lassign [dict get $shape ring] rx ry0 ry1
    set x_bit [dict create VSS 0.6 B0 1.35 B1 2.1 B2 2.85]
    set x_unit 4.6
    set xc [expr {$x_unit + 3.2}]
    set y_gates {}
    foreach bit $band_units k {0 1 2 3 4 5 6} {
        set yc [expr {$y_first + 3.5 * $k}]
        set ox [expr {$x_unit - ($c0 + $c1) / 2.0}]
        set oy [expr {$yc - 0.1 - ($dy0 + $dy1) / 2.0}]
        box values [i $ox] [i $oy] [i $ox] [i $oy]
        getcell $switch child 0 0 parent [i $ox] [i $oy]

        # Gate to its bit on metal2
        rect metal1 [expr {$ox + $gx0}] [expr {$oy + $gy0}] [expr {$ox + $gx1}] [expr {$oy + $gy1}]
        set yg [expr {$oy + ($gy0 + $gy1) / 2.0}]
        via 1 $x_unit $yg
        wire metal2 0.3 [dict get $x_bit $bit] $yg $x_unit $yg
        via 2 [dict get $x_bit $bit] $yg
        dict lappend y_gates $bit $yg

        # Source to the ring, the ring to VSS on metal1
        set xr [expr {$ox + $rx}]
        rect metal1 $xr [expr {$yc - 0.22}] [expr {$ox + $c0}] [expr {$yc + 0.02}]
        wire metal1 0.23 [dict get $x_bit VSS] [expr {$yc - 0.6}] $xr [expr {$yc - 0.6}]
        via 1 [dict get $x_bit VSS] [expr {$yc - 0.6}]
        via 2 [dict get $x_bit VSS] [expr {$yc - 0.6}]
        dict lappend y_gates VSS [expr {$yc - 0.6}]

        # Drain into the unit's bottom plate beside its top plate
        set xd [expr {$ox + $c1}]
        via 1 $xd $yc
        wire metal2 0.3 $xd $yc [expr {$xc + 0.75}] $yc
        via 2 [expr {$xc + 0.6}] $yc
        getcell $cap child 0 0 parent [i $xc] [i $yc]
    }

    # Bits and VSS up to their lines above the p row
    dict for {bit x} $x_bit {
        wire metal3 0.38 $x [tcl::mathfunc::min {*}[dict get $y_gates $bit]] $x [dict get $y_line B$bit]
        via 2 $x [dict get $y_line B$bit]
    }

    # Top plates joined on metal4 and taken to NODE between the second and third units
    set x_bar [expr {$xc - 0.73}]
    wire metal4 0.6 $x_bar $y_first $x_bar $yc
    set x_band [expr {$xc + 2.5}]
    wire metal4 0.4 $x_bar $y_node $x_band $y_node
    via 3 $x_band $y_node
    via 2 $x_band $y_node
    rect metal3 [expr {$x_band - 0.22}] [expr {$y_node - 0.3}] [expr {$x_band + 0.22}] [expr {$y_node + 0.3}]
    dict lappend spans NODE $x_band
    set y_bar [expr {[dict get $y_line BB2] + 0.75}]

    # Injection stack gates: INJ from the west on metal4, or the rails
    lassign [dict get $gates pGIP] x y_gip
    lassign [dict get $gates nGIN] x y_gin
    if {$injected} {
        wire metal4 0.4 0 $y_bar [expr {$x_inj + 0.2}] $y_bar
        via 3 $x_inj $y_bar
        wire metal3 0.38 $x_inj $y_bar $x_inj $y_gin
    } else {
        riser $x_inj $y_gip [dict get $y_track VDD]
        riser $x_inj $y_gin [dict get $y_track VSS]
    }

    # Node exit to the pair's east end, and the input from the west end, both beside the midline
    set x_exit [expr {$x_in + ([lindex $columns 5] - $x_in) / 2.0}]
    wire metal3 0.3 $x_exit $y_node $x_exit $y_port
    via 2 $x_exit $y_node
    via 2 $x_exit $y_port
    dict lappend spans NODE $x_exit
    wire metal2 0.2 $x_exit $y_port $x_end $y_port

    # Sense gate straight down onto the exit
    lassign [dict get $gates nNODE] x_sense y_sense
    wire metal3 0.3 $x_sense $y_sense $x_sense $y_port
    via 2 $x_sense $y_port
    wire metal3 0.3 $x_in $y_port $x_in [lindex [dict get $gates nIN] 1]
    via 2 $x_in $y_port
    wire metal2 0.2 0 $y_port [expr {$x_in + 0.1}] $y_port

    # Tracks over their spans, rails and lines across the whole stage
    foreach {net t} $channel {
        set y [dict get $y_track $net]
        if {$net in {VDD VSS}} {
            wire metal2 0.3 10.3 $y $x_end $y
            continue
        }
        set xs [dict get $spans $net]
        if {$net eq "SENSE"} {
            lappend xs $x_end
        }
        set width [expr {$net eq "NODE" ? 0.2 : 0.3}]
        wire metal2 $width [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] $y [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $y
    }
    dict for {line y} $y_line {
        set x0 [expr {[string index $line 0] eq "B" ? 0.3 : [lindex $columns 0] - 1.0}]
        wire metal2 0.3 $x0 $y $x_end $y
    }
    save $name

    set stage [dict create end $x_end top [expr {$y_bar + 0.5}] x_in $x_in x_x $x_x x_inj $x_inj x_exit $x_exit \
        y_node $y_node y_gx [lindex [dict get $gates nX] 1] y_bar $y_bar lines $y_line tracks $y_track]
}

draw_stage amalock_stage_inj 1
draw_stage amalock_stage_odd 0

# Pair: stage s above the midline, stage s+4 mirrored below it, the core bus at the east end
proc draw_pair {name stage_cell} {
    global stage bus_nets bus y_port short_nets
    load $name -silent
    getcell $stage_cell child 0 0 parent 0 0
    getcell $stage_cell v child 0 0 parent 0 0
    set x_x [dict get $stage x_x]
    set y_node [dict get $stage y_node]
    set y_gate [dict get $stage y_gx]

    # Cross the pair from the exits: the upper node continues its exit riser across the midline,
    # the lower one rises beside it, and both jogs run to the same end so that the routes match
    set x_exit [dict get $stage x_exit]
    foreach sign {1 -1} x_lane [list $x_exit [expr {$x_exit + 0.8}]] {
        set y_jog [expr {-0.5 * $sign}]
        wire metal3 0.3 $x_lane [expr {$y_port * $sign}] $x_lane $y_jog
        via 2 $x_lane [expr {$y_port * $sign}]
        via 2 $x_lane $y_jog
        wire metal2 0.2 $x_x $y_jog [expr {$x_exit + 0.9}] $y_jog
        via 2 $x_x $y_jog
        wire metal3 0.3 $x_x $y_jog $x_x [expr {-$y_gate * $sign}]
    }

    # Bus lines east of the stages
    set top [dict get $stage top]
    set x [expr {[dict get $stage end] + 0.6}]
    set bus [dict create]
    set low [dict create]
    foreach {net width} $bus_nets {
        set x [expr {$x + $width / 2.0}]
        dict set bus $net $x
        dict set low $net [expr {$net in $short_nets ? $top : -$top}]
        set x [expr {$x + $width / 2.0 + 0.4}]
    }
    set bus_end $x

    # Stage lines and rails onto the bus; the reset lines differ between the two slots
    set map_a [list PGRP VDD NGRN RST]
    set map_b [list PGRP EN NGRN VSS]
    set tracks [dict get $stage tracks]
    set lines [dict merge [dict get $stage lines] \
        [dict create TVDD [dict get $tracks VDD] TVSS [dict get $tracks VSS] TSENSE [dict get $tracks SENSE]]]
    dict for {line y} $lines {
        foreach sign {1 -1} map [list $map_a $map_b] {
            if {[dict exists $map $line]} {
                set net [dict get $map $line]
            } else {
                set net [string range $line 1 end]
            }
            set xb [dict get $bus $net]
            wire metal2 0.3 [dict get $stage end] [expr {$y * $sign}] [expr {$xb + 0.2}] [expr {$y * $sign}]
            via 2 $xb [expr {$y * $sign}]
            dict set low $net [expr {min([dict get $low $net], $y * $sign - 0.2)}]
        }
    }
    foreach {net width} $bus_nets {
        set xb [dict get $bus $net]
        wire metal3 $width $xb [dict get $low $net] $xb $top
    }

    # Node exits across the bus
    foreach sign {1 -1} {
        wire metal2 0.2 [dict get $stage end] [expr {$y_port * $sign}] $bus_end [expr {$y_port * $sign}]
    }

    # Shield on the midline between the partners' exits and inputs
    wire metal2 0.2 0.3 0 $bus_end 0
    via 2 [dict get $bus VSS] 0
    save $name
    dict set stage bus_end $bus_end
}
draw_pair amalock_pair_inj amalock_stage_inj
draw_pair amalock_pair_odd amalock_stage_odd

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
        if {![dict exists $spans $net]} {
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

lassign [draw_row amalock_drv $driver_devices $driver_tracks] driver_width driver_spans
set driver_feeds {VDD VSS EN EN_B EN_LATE EN_LATE_B}
draw_tracks $driver_tracks $driver_spans [concat INJ $driver_feeds] [concat Q $driver_feeds] $driver_width
save amalock_drv

# Latch breaker: one row, its feeds at the west end
lassign [draw_row amalock_breaker $breaker_devices $breaker_tracks] breaker_width breaker_spans
draw_tracks $breaker_tracks $breaker_spans $breaker_feeds {} $breaker_width
save amalock_breaker
select top cell
set breaker_top [expr {[lindex [box values] 3] / 200.0}]

# Core: four pairs round the centre, each turned a quarter from the last, the bus of each
# pair on rings of metal4 and metal2 at the centre, the drivers of pairs 0 and 2 west of their pairs
set top [dict get $stage top]
set bus_end [dict get $stage bus_end]
set bus_start [expr {[dict get $stage end] + 0.6}]
set tx [expr {-($bus_start + $bus_end) / 2.0}]
set inner [expr {($bus_end - $bus_start) / 2.0 + 1.0}]
set radius [dict create metal4 $inner metal2 $inner]
set rings [dict create]
set ring_nets [string map {"SENSE 0.38" "SENSE_EVEN 0.38 SENSE_ODD 0.38"} $bus_nets]
foreach {net width} $ring_nets {
    set layer [lindex {metal4 metal2} [expr {[dict size $rings] % 2}]]
    if {$net in {RST SENSE_EVEN SENSE_ODD}} {
        set layer metal2
    }
    set r [expr {[dict get $radius $layer] + $width / 2.0}]
    dict set rings $net [list $r $width $layer]
    dict set radius $layer [expr {$r + $width / 2.0 + 0.45}]
}
set centre [expr {max([dict get $radius metal4], [dict get $radius metal2]) + 0.6}]
set ty [expr {-$centre - $top}]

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
proc qriser {quarter x y0 y1} {
    qwire $quarter metal3 0.38 $x $y0 $x $y1
    qvia $quarter 2 $x $y0
    qvia $quarter 2 $x $y1
}
proc qlabel {quarter net layer x y} {
    lassign [turn $quarter $x $y] a b
    rect $layer [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$a + 0.15}] [expr {$b + 0.15}]
    label_at $net $layer $a $b
}

load amalock_core -silent

# Rings at the centre; each sense net takes only the half ring from its pairs past the breaker's corner
set u_sense [expr {[dict get $bus SENSE] + $tx}]
set sense_sides [dict create \
    SENSE_EVEN [list 0 $u_sense + 1 - + 2 - $u_sense] \
    SENSE_ODD [list 1 - $u_sense 0 - + 3 $u_sense +]]
dict for {net ring} $rings {
    lassign $ring r w layer
    if {[dict exists $sense_sides $net]} {
        foreach {quarter from to} [dict get $sense_sides $net] {
            set a [string map [list + [expr {$r + $w / 2.0}] - [expr {-$r - $w / 2.0}]] $from]
            set b [string map [list + [expr {$r + $w / 2.0}] - [expr {-$r - $w / 2.0}]] $to]
            qwire $quarter $layer $w $a [expr {-$r}] $b [expr {-$r}]
        }
        continue
    }
    foreach quarter {0 1 2 3} {
        qwire $quarter $layer $w [expr {-$r - $w / 2.0}] [expr {-$r}] [expr {$r + $w / 2.0}] [expr {-$r}]
    }
}

# Pairs and the bus of each, carried on metal3 to its ring
foreach quarter {0 1 2 3} {
    set cell [expr {$quarter % 2 == 0 ? "amalock_pair_inj" : "amalock_pair_odd"}]
    lassign [turn $quarter $tx $ty] x y
    getcell $cell [lindex {0 270 180 90} $quarter] child 0 0 parent [i $x] [i $y]
    foreach {net width} $bus_nets {
        set u [expr {[dict get $bus $net] + $tx}]
        if {$net eq "SENSE"} {
            set net [lindex {SENSE_EVEN SENSE_ODD} [expr {$quarter % 2}]]
        }
        lassign [dict get $rings $net] r w layer
        qwire $quarter metal3 $width $u [expr {$ty + $top}] $u [expr {-$r + 0.3}]
        foreach du [expr {$width > 0.5 ? {-0.3 0.3} : {0}}] {
            qvia $quarter [expr {$layer eq "metal4" ? 3 : 2}] [expr {$u + $du}] [expr {-$r}]
        }
    }
}

# Hops: the node of each pair to the input of the next, one metal2 leg and one metal3 leg.
# Every hop gets the same leg lengths, so stubs lengthen the short legs; the corner from
# pair 3 into pair 0 has no crossing and carries the longest stubs.
set x_start [expr {$bus_end + $tx}]
foreach quarter {0 1 2 3} {
    foreach from {1 -1} {
        set to [expr {$quarter == 3 ? $from : -$from}]
        set y0 [expr {$ty + $y_port * $from}]
        set x1 [expr {-$ty - $y_port * $to}]
        set stub2 [expr {$from < 0 || $to > 0 ? 2 * $y_port : 0.0}]
        set stub3 [expr {$from > 0 ? 2 * $y_port : 0.0}]
        qwire $quarter metal2 0.2 $x_start $y0 [expr {$x1 + $stub2 + 0.1}] $y0
        qvia $quarter 2 $x1 $y0
        qwire $quarter metal3 0.3 $x1 [expr {$y0 - $stub3}] $x1 [expr {$tx + 0.3}]
        qvia $quarter 2 $x1 [expr {$tx + 0.15}]
    }

    # Shield between the two hops, joining the midline shields of both pairs
    qwire $quarter metal2 0.2 [expr {$x_start - 0.1}] $ty [expr {-$ty + 0.1}] $ty
    qvia $quarter 2 [expr {-$ty}] $ty
    qwire $quarter metal3 0.3 [expr {-$ty}] $ty [expr {-$ty}] [expr {$tx + 0.45}]
    qvia $quarter 2 [expr {-$ty}] [expr {$tx + 0.35}]
}

# Drivers west of the injected pairs, mirrored about the pair's midline; INJ on metal4
set x_driver [expr {$ty - 4.0}]
set y_bar [dict get $stage y_bar]
set y_drv_a [expr {$ty + $top - 20.1}]
set y_inj [expr {$track0 - [dict get $driver_tracks INJ] * $pitch}]
set feeds_x [expr {$x_driver - $driver_width - 1.0}]
foreach quarter {0 2} stages {{0 4} {2 6}} inputs {{Q180 Q0} {Q270 Q90}} {
    foreach sign {1 -1} stage_index $stages input $inputs {
        set y_origin [expr {$ty + $sign * ($y_drv_a - $ty)}]
        set orientation [lindex [expr {$quarter == 0 ? {h 180} : {v 0}}] [expr {$sign < 0}]]
        lassign [turn $quarter $x_driver $y_origin] x y
        getcell amalock_drv $orientation child 0 0 parent [i $x] [i $y]

        # INJ to the pair's west end
        set y_track [expr {$y_origin + $sign * $y_inj}]
        set y_entry [expr {$ty + $sign * $y_bar}]
        qwire $quarter metal2 0.3 $x_driver $y_track [expr {$x_driver + 1.0}] $y_track
        qvia $quarter 2 [expr {$x_driver + 0.8}] $y_track
        qvia $quarter 3 [expr {$x_driver + 0.8}] $y_track
        lassign [turn $quarter [expr {$x_driver + 0.8}] $y_track] x y
        rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        qwire $quarter metal4 0.4 [expr {$x_driver + 0.8}] $y_track [expr {$x_driver + 0.8}] $y_entry
        qwire $quarter metal4 0.4 [expr {$x_driver + 0.6}] $y_entry [expr {$tx + 0.2}] $y_entry

        # Filter phase at the outer end of the Q track
        set y_q [expr {$y_origin + $sign * ($track0 - [dict get $driver_tracks Q] * $pitch)}]
        qlabel $quarter $input metal2 [expr {$x_driver - $driver_width + 0.2}] $y_q

        # Feeds from the bus of the previous pair, carried past the driver's outer end on metal4
        set k 0
        foreach net $driver_feeds {
            set y_feed [expr {$y_origin + $sign * ($track0 - [dict get $driver_tracks $net] * $pitch)}]
            set x_feed [expr {$feeds_x - 0.9 * $k}]
            qwire $quarter metal2 0.3 [expr {$x_driver - $driver_width}] $y_feed [expr {$x_feed - 0.2}] $y_feed
            qvia $quarter 2 $x_feed $y_feed
            qvia $quarter 3 $x_feed $y_feed
            lassign [turn $quarter $x_feed $y_feed] x y
            rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            set y_bus [expr {-([dict get $bus $net] + $tx)}]
            qwire $quarter metal4 0.4 $x_feed $y_feed $x_feed $y_bus
            incr k
        }
    }

    # Bus of the previous pair carried out to the feeds, ports at its end
    set x_far [expr {$feeds_x - 0.9 * [llength $driver_feeds] - 0.5}]
    foreach {net width} $bus_nets {
        if {$net in $short_nets} {
            continue
        }
        set y_bus [expr {-([dict get $bus $net] + $tx)}]
        qwire $quarter metal3 $width $x_far $y_bus [expr {$ty - $top + 0.5}] $y_bus
        set k [lsearch $driver_feeds $net]
        if {$k >= 0} {
            qvia $quarter 3 [expr {$feeds_x - 0.9 * $k}] $y_bus
        }
        if {$quarter == 0} {
            qlabel $quarter $net metal3 [expr {$x_far + 0.3}] $y_bus
        }
    }
}

# Latch breaker in the spare corner east of pair 0. Supplies and enables come from that pair's
# bus on metal4; the reset and sense nets drop on metal3 from their rings, inside the ring's corner.
set r_max [tcl::mathfunc::max {*}[lmap {net ring} $rings {lindex $ring 0}]]
set x_breaker [expr {max($x_start, $r_max) + 1.5 + 0.9 * [llength $breaker_feeds]}]
set y_breaker [expr {$ty - 4.0 - $breaker_top}]
box values [i $x_breaker] [i $y_breaker] [i $x_breaker] [i $y_breaker]
getcell amalock_breaker child 0 0 parent [i $x_breaker] [i $y_breaker]
set k 0
foreach net $breaker_feeds {
    set y [expr {$y_breaker + $track0 - [dict get $breaker_tracks $net] * $pitch}]
    set x_feed [expr {$x_breaker - 0.9 * ($k + 1)}]
    wire metal2 0.3 [expr {$x_feed - 0.2}] $y $x_breaker $y
    via 2 $x_feed $y
    via 3 $x_feed $y
    rect metal3 [expr {$x_feed - 0.3}] [expr {$y - 0.3}] [expr {$x_feed + 0.3}] [expr {$y + 0.3}]
    if {[dict exists $bus $net] && $net ni $short_nets} {
        set x_bus [expr {[dict get $bus $net] + $tx}]
    } else {
        lassign [dict get $rings $net] r w layer
        set x_bus [expr {$r - 1.0}]
        wire metal3 0.3 $x_bus [expr {-$r}] $x_bus $y
        via 2 $x_bus [expr {-$r}]
    }
    wire metal4 0.4 $x_bus $y $x_feed $y
    via 3 $x_bus $y
    incr k
}

# Ring nodes on their exits
foreach quarter {0 1 2 3} {
    qlabel $quarter R$quarter metal2 [expr {$x_start - 1.0}] [expr {$ty + $y_port}]
    qlabel $quarter R[expr {$quarter + 4}] metal2 [expr {$x_start - 1.0}] [expr {$ty - $y_port}]
}
save amalock_core
