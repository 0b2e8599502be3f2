set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build layout]
file mkdir [file join $build cells]
cd [file join $build cells]
snap internal

# UNITS AND SHAPES
proc I {um} { expr {int(round($um * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    box values [I [expr {min($x1, $x2)}]] [I [expr {min($y1, $y2)}]] [I [expr {max($x1, $x2)}]] [I [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Squares are centred on the grid point nearest their centre, so that no via loses a grid step.
proc square {layer x y size} {
    set h [I [expr {$size / 2.0}]]
    set cx [I $x]
    set cy [I $y]
    box values [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    paint $layer
}

# Each via is a contact square with its metals grown round it.
proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.4
    square m3 $x $y 0.4
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.44
    square m4 $x $y 0.44
    square via3 $x $y 0.32
}

proc pin {name layer x y} {
    box values [I $x] [I $y] [I $x] [I $y]
    label $name c $layer
    port make
}

# GENERATED DEVICES
# The kit's generators draw each device in a cell of its own. Its shapes are read back from the
# written cell, so that the wiring below lands on the generator's own contacts.
array set geometry {}

proc read_cell {cell} {
    writeall force $cell
    set handle [open "$cell.mag"]
    set text [read $handle]
    close $handle
    set scale 0.01
    if {[regexp {magscale 1 2} $text]} { set scale 0.005 }
    set layer ""
    set shapes [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> pinlayer x1 y1 x2 y2 name]} {
            dict lappend shapes label:$name [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}] $pinlayer]
        }
    }
    return $shapes
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

# A MOSFET's diffusion, its source and drain contact columns left to right, and its gate contacts
# above and below the diffusion.
proc mos_cell {type w l nf} {
    global geometry
    set key [list $type $w $l $nf]
    if {[info exists geometry($key)]} { return $geometry($key) }
    set extra {}
    if {$l >= 0.26} { set extra {botc 0} }
    set cell [magic::gencell_makecell sky130::$type w $w l $l nf $nf guard 0 {*}$extra]
    set shapes [read_cell $cell]
    set diff {}
    foreach layer {ndiff pdiff nmos nmoslvt pmos pmoslvt} {
        if {[dict exists $shapes $layer]} { lappend diff {*}[dict get $shapes $layer] }
    }
    lassign [bounds $diff] dx1 dy1 dx2 dy2
    set columns {}; set top {}; set bottom {}
    foreach r [dict get $shapes viali] {
        lassign $r a b c d
        set yc [expr {($b + $d) / 2.0}]
        if {$yc > $dy2} { lappend top $r } elseif {$yc < $dy1} { lappend bottom $r } else { lappend columns $r }
    }
    set columns [lsort -real -index 0 $columns]
    set info [dict create cell $cell diff [list $dx1 $dy1 $dx2 $dy2] columns $columns top $top bottom $bottom]
    set geometry($key) $info
    return $info
}

proc res_cell {type l} {
    global geometry
    set key [list $type $l]
    if {[info exists geometry($key)]} { return $geometry($key) }
    set cell [magic::gencell_makecell sky130::$type l $l guard 0]
    set shapes [read_cell $cell]
    set heads [lsort -real -index 1 [dict get $shapes viali]]
    set info [dict create cell $cell low [lindex $heads 0] high [lindex $heads end]]
    set geometry($key) $info
    return $info
}

proc cap_cell {w l} {
    global geometry
    set key [list mim $w $l]
    if {[info exists geometry($key)]} { return $geometry($key) }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set shapes [read_cell $cell]
    set info [dict create cell $cell top [bounds [dict get $shapes mimcapcontact]] \
        bottom [bounds [dict get $shapes via3]] plate [bounds [dict get $shapes metal3]]]
    set geometry($key) $info
    return $info
}

proc place {cell name x y {orientation {}}} {
    box values [I $x] [I $y] [I $x] [I $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [I $x] [I $y]
    } else {
        getcell $cell $orientation child 0 0 parent [I $x] [I $y]
    }
    identify $name
}

proc shift {r x y} {
    lassign $r a b c d
    list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]
}

# ROWS AND TRACKS
# Every net of a cell runs on metal2 tracks across the rows and on metal3 trunks beside them. A
# device column reaches its net's track through via1, and a gate through a metal1 stub.
array set track {}
array set trunk {}

proc track_hit {net y x} {
    global track
    lappend track($net,$y) $x
}

# One row of MOSFETs, left to right, centred on yc. A device is {name type w l nf source drain gate},
# and a gate of "dummy" ties the device's gate, source and drain to its source net.
proc mos_row {xc yc devices offsets gate_offsets {gap 1.2}} {
    set infos {}
    set total [expr {-$gap}]
    foreach device $devices {
        lassign $device name type w l nf
        set info [mos_cell $type $w $l $nf]
        lassign [dict get $info diff] dx1 dy1 dx2 dy2
        set total [expr {$total + ($dx2 - $dx1) + $gap}]
        lappend infos $info
    }
    set x [expr {$xc - $total / 2.0}]
    set top [expr {$yc}]
    set low [expr {$yc}]
    foreach device $devices info $infos {
        lassign $device name type w l nf source drain gate
        lassign [dict get $info diff] dx1 dy1 dx2 dy2
        set ox [expr {$x - $dx1}]
        set oy [expr {$yc - ($dy1 + $dy2) / 2.0}]
        place [dict get $info cell] $name $ox $oy
        set columns {}
        foreach r [dict get $info columns] { lappend columns [shift $r $ox $oy] }
        set pads_top {}
        foreach r [dict get $info top] { lappend pads_top [shift $r $ox $oy] }
        set pads_bottom {}
        foreach r [dict get $info bottom] { lappend pads_bottom [shift $r $ox $oy] }
        set diff_left [expr {$dx1 + $ox}]
        set diff_top [expr {$dy2 + $oy}]

        # source and drain columns
        if {$source eq $drain && $gate ne "dummy" && [dict exists $offsets $source]} {
            lassign [bounds $columns] a b c d
            set yt [expr {$yc + [dict get $offsets $source]}]
            rect m1 [expr {$a - 0.03}] [expr {$yt - 0.16}] [expr {$c + 0.03}] [expr {$yt + 0.16}]
        }
        set k 0
        foreach r $columns {
            lassign $r a b c d
            set net [expr {$k % 2 == 0 ? $source : $drain}]
            set xm [expr {($a + $c) / 2.0}]
            if {[dict exists $offsets $net] && !($source eq $drain && $k > 0)} {
                set yt [expr {$yc + [dict get $offsets $net]}]
                via1 $xm $yt
                track_hit $net $yt $xm
            }
            incr k
        }

        # gate bars
        set bars {}
        foreach pads [list $pads_top $pads_bottom] {
            if {[llength $pads] == 0} { continue }
            lassign [bounds $pads] a b c d
            lappend bars [list [expr {$a - 0.06}] [expr {$b - 0.03}] [expr {$c + 0.06}] [expr {$d + 0.03}]]
        }
        if {$gate eq "dummy"} {
            lassign [bounds $columns] a b c d
            lassign [bounds $bars] e f g h
            rect m1 [expr {$a - 0.03}] $f [expr {$c + 0.03}] $h
            set x [expr {$x + ($dx2 - $dx1) + $gap}]
            continue
        }
        if {[llength $bars] == 2} {
            set spine [expr {$diff_left - 0.4}]
            lassign [lindex $bars 0] a1 b1 c1 d1
            lassign [lindex $bars 1] a2 b2 c2 d2
            rect m1 [expr {$spine - 0.15}] $b2 [expr {$spine + 0.15}] $d1
            rect m1 [expr {$spine - 0.15}] $b1 $c1 $d1
            rect m1 [expr {$spine - 0.15}] $b2 $c2 $d2
            set low [expr {min($low, $b2)}]
        } else {
            foreach bar $bars { rect m1 {*}$bar }
        }
        lassign [lindex $bars 0] a b c d
        set xg [expr {($a + $c) / 2.0}]
        set yg [expr {$yc + [dict get $gate_offsets $gate]}]
        rect m1 [expr {$xg - 0.13}] $b [expr {$xg + 0.13}] $yg
        via1 $xg $yg
        track_hit $gate $yg $xg
        set top [expr {max($top, $yg + 0.2)}]
        set x [expr {$x + ($dx2 - $dx1) + $gap}]
    }
    return [list $low $top]
}

# One row of poly resistors, centred on yc, bodies vertical. A resistor is {name type l low high}.
proc res_row {xc yc pitch resistors low_offsets high_offsets} {
    set x [expr {$xc - $pitch * ([llength $resistors] - 1) / 2.0}]
    foreach resistor $resistors {
        lassign $resistor name type l low high
        set info [res_cell $type $l]
        place [dict get $info cell] $name $x $yc
        foreach end {low high} net [list $low $high] offsets [list $low_offsets $high_offsets] {
            set yt [expr {$yc + [dict get $offsets $net]}]
            via1 $x $yt
            track_hit $net $yt $x
        }
        set x [expr {$x + $pitch}]
    }
}

# Tracks are drawn once every row is placed, from their first via to their last or to the net's
# trunk, and each trunk runs over every track of its net.
proc draw_tracks {} {
    global track trunk
    foreach key [array names track] {
        lassign [split $key ,] net y
        set xs $track($key)
        if {[info exists trunk($net)]} {
            lappend xs $trunk($net)
            via2 $trunk($net) $y
            lappend trunk_y($net) $y
        }
        hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    set spans {}
    foreach net [array names trunk_y] {
        set y1 [tcl::mathfunc::min {*}$trunk_y($net)]
        set y2 [tcl::mathfunc::max {*}$trunk_y($net)]
        if {$y2 - $y1 < 0.6} { set y2 [expr {$y1 + 0.6}] }
        vwire m3 $trunk($net) $y1 $y2
        dict set spans $net [list $y1 $y2]
    }
    array unset track
    return $spans
}

# SUBSTRATE RING
# A ring of substrate taps on local interconnect, drawn by the kit's own guard ring routine round a box of
# the given centre and size.
proc ring {xc yc width height} {
    set parameters [dict merge $sky130::ruleset [dict create plus_diff_type psd plus_contact_type psc \
        sub_type psub full_metal 1 rlcov 100 tbcov 100 grc 1 glc 1 gtc 1 gbc 1 viagb 0 viagt 0 viagl 0 viagr 0]]
    box values [I $xc] [I $yc] [I $xc] [I $yc]
    sky130::guard_ring $width $height $parameters
}

# The ring is local interconnect alone, so metal1 reaches it only at these ties.
proc tie {x y} {
    square li $x $y 0.33
    square m1 $x $y 0.29
    square mcon $x $y 0.17
}

# A line of substrate taps on local interconnect, which passes under the metal1 gate stubs.
proc tapline {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    rect psc [expr {$x1 + 0.6}] [expr {$y - 0.085}] [expr {$x2 - 0.6}] [expr {$y + 0.085}]
}

# LATCH
# The CML latch of the quad and of its div2 copy share one floorplan: the tail rows and the clock
# pair, the input pair and the hold pair, each pair with dummies at its ends, then the load resistors.
# The clocked pair, input pair and hold pair are split A B A about the centre, so each pair
# shares one centroid. Trunks of the cell's nets run on metal3 at both sides.
proc draw_latch {cell sizes} {
    global trunk
    cellname create $cell
    load $cell
    dict with sizes {}
    array unset trunk
    set left {vdd vss ibias tail sense hold}
    set right {clk clkb outn outp d db}
    set k 0
    foreach net $left { set trunk($net) [expr {-$half - $k}]; incr k }
    set k 0
    foreach net $right { set trunk($net) [expr {$half + $k}]; incr k }

    # tail rows and clocked pair, the clocked pair first where the clocks enter below
    set y 1.6
    set taps {}
    foreach group [expr {$clock_first ? {clock tail} : {tail clock}}] {
        if {$group eq "tail"} {
            foreach nf $tail_nf r [lsearch -all $tail_nf *] {
                set y [expr {$y + 1.6}]
                lassign [mos_row 0 $y [list [list xmtail$r sky130_fd_pr__nfet_01v8 2 0.3 $nf vss tail ibias]] \
                    {vss -0.45 tail 0.45} {ibias 2.0}] low top
                set y [expr {$top + 0.5}]
            }
        } else {
            set y [expr {$y + $clock_w / 2.0 + 1.0}]
            lassign [mos_row 0 $y [pair_row xmclk $clock_type $clock_w 0.15 $clock_nf tail sense hold clk clkb] \
                [dict create vss [expr {-$clock_w * 0.35}] tail [expr {-$clock_w * 0.12}] sense [expr {$clock_w * 0.12}] hold [expr {$clock_w * 0.35}]] \
                [dict create clk [expr {$clock_w / 2.0 + 0.95}] clkb [expr {$clock_w / 2.0 + 1.65}]]] low top
            set y [expr {$top + 0.5}]
        }
        lappend taps [expr {$top + 0.45}]
    }

    # input pair
    set y [expr {$top + 1.5 + $input_w / 2.0}]
    lassign [mos_row 0 $y [pair_row xmsense $input_type $input_w 0.15 $input_nf sense outn outp d db] \
        [dict create vss [expr {-$input_w * 0.3}] sense [expr {-$input_w * 0.1}] outn [expr {$input_w * 0.1}] outp [expr {$input_w * 0.3}]] \
        [dict create d [expr {$input_w / 2.0 + 0.95}] db [expr {$input_w / 2.0 + 1.65}]]] low top

    # hold pair
    lappend taps [expr {$top + 0.45}]
    set y [expr {$top + 1.5 + $hold_w / 2.0}]
    lassign [mos_row 0 $y [pair_row xmhold $input_type $hold_w 0.15 $hold_nf hold outn outp outp outn] \
        [dict create vss [expr {-$hold_w * 0.35}] hold [expr {-$hold_w * 0.12}] outn [expr {$hold_w * 0.12}] outp [expr {$hold_w * 0.35}]] \
        [dict create outp [expr {$hold_w / 2.0 + 0.95}] outn [expr {$hold_w / 2.0 + 1.65}]]] low top

    # load resistors
    set info [res_cell sky130_fd_pr__res_high_po_1p41 $load_l]
    lassign [dict get $info low] a b c d
    lappend taps [expr {$top + 0.45}]
    set y [expr {$top + 1.5 - $b}]
    set resistors {}
    for {set k 0} {$k < $load_count} {incr k} {
        lappend resistors [list xrloadp$k sky130_fd_pr__res_high_po_1p41 $load_l outp vdd]
        lappend resistors [list xrloadn$k sky130_fd_pr__res_high_po_1p41 $load_l outn vdd]
    }
    lassign [dict get $info high] e f g h
    set mid_low [expr {($b + $d) / 2.0}]
    res_row 0 $y 3.0 $resistors [dict create outp [expr {$mid_low - 0.45}] outn [expr {$mid_low + 0.45}]] \
        [dict create vdd [expr {($f + $h) / 2.0}]]
    set top [expr {$y + $h + 1.0}]

    set spans [draw_tracks]

    # port trunks to the edges where the cell is wired
    set bottom -1.3
    set ceiling [expr {$top + 1.3}]
    foreach net [list {*}$left {*}$right] {
        lassign [dict get $spans $net] y1 y2
        if {$net in $up} { vwire m3 $trunk($net) $y1 $ceiling }
        if {$net in $down} { vwire m3 $trunk($net) $bottom $y2 }
    }
    foreach y [list -1.0 [expr {$top + 1.0}]] {
        foreach x {-5.0 5.0} { tie $x $y }
    }
    tie $trunk(vss) -1.0
    via1 $trunk(vss) -1.0
    via2 $trunk(vss) -1.0

    # ring and port ends
    set ring_half [expr {$half + 6.0}]
    ring 0 [expr {$top / 2.0}] [expr {2 * $ring_half}] [expr {$top + 2.0}]
    foreach y $taps { tapline [expr {-$ring_half}] $ring_half $y }
    dict set sizes top $ceiling
    dict set sizes bottom $bottom
    dict set sizes ring $ring_half
    return $sizes
}

# A matched pair split A B A with a dummy at each end. With one finger each the pair is A B.
proc pair_row {prefix type w l nf source drain_a drain_b gate_a gate_b} {
    set row [list [list ${prefix}_dummy0 $type $w $l 1 vss vss dummy]]
    if {$nf >= 2} {
        set h [expr {$nf / 2}]
        lappend row [list ${prefix}1a $type $w $l $h $source $drain_a $gate_a]
        lappend row [list ${prefix}2 $type $w $l $nf $source $drain_b $gate_b]
        lappend row [list ${prefix}1b $type $w $l $h $source $drain_a $gate_a]
    } else {
        lappend row [list ${prefix}1 $type $w $l 1 $source $drain_a $gate_a]
        lappend row [list ${prefix}2 $type $w $l 1 $source $drain_b $gate_b]
    }
    lappend row [list ${prefix}_dummy1 $type $w $l 1 vss vss dummy]
    return $row
}

# Trunk positions of a latch cell with the given half width between its trunks.
proc latch_trunk {net {half 9.5}} {
    set left {vdd vss ibias tail sense hold}
    set right {clk clkb outn outp d db}
    set k [lsearch $left $net]
    if {$k >= 0} { return [expr {-$half - $k}] }
    return [expr {$half + [lsearch $right $net]}]
}

# DIV2 COPY
# Both latches side by side under a channel of metal2 lines, one a net, with the two gate loads
# of div2's converter at the right. The latches are turned over, so that their clocked pairs lie
# next to the channel, and the slave is mirrored, so that the clock lines stay short.
proc draw_divcopy {latch} {
    global trunk
    set half [dict get $latch half]
    set shift [expr {[dict get $latch ring] + 1.0}]
    cellname create quad_divcopy
    load quad_divcopy
    place quad_divcopy_latch xmaster [expr {-$shift}] 0 v
    place quad_divcopy_latch xslave $shift 0 180
    set top [expr {-[dict get $latch bottom]}]
    array unset trunk

    # channel lines, bottom to top
    set lines {vss mp mn sp sn vdd clkp clkn ibias}
    set y0 [expr {$top + 1.0}]
    set k 0
    foreach net $lines { set line($net) [expr {$y0 + $k}]; incr k }
    set taps {
        mp {xmaster outp xslave d} mn {xmaster outn xslave db}
        sp {xslave outp xmaster db} sn {xslave outn xmaster d}
        vdd {xmaster vdd xslave vdd} clkp {xmaster clkb xslave clk}
        clkn {xmaster clk xslave clkb} ibias {xmaster ibias xslave ibias}
        vss {xmaster vss xslave vss}
    }
    foreach net $lines {
        foreach {instance pin} [dict get $taps $net] {
            set x [expr {$instance eq "xmaster" ? [latch_trunk $pin $half] - $shift : $shift - [latch_trunk $pin $half]}]
            vwire m3 $x $top $line($net)
            via2 $x $line($net)
            track_hit $net $line($net) $x
        }
        box values [I $x] [I $line($net)] [I $x] [I $line($net)]
        label $net c m2
    }

    # gate loads of div2's converter
    set xc [expr {$shift + [dict get $latch ring] + 5.0}]
    set yc -5.0
    mos_row $xc $yc [list \
        [list xmconvp sky130_fd_pr__nfet_01v8_lvt 4 0.15 1 vss vss sp] \
        [list xmconvn sky130_fd_pr__nfet_01v8_lvt 4 0.15 1 vss vss sn]] {vss 0} {sp 2.95 sn 3.65}
    set ring_x [expr {$shift + [dict get $latch ring]}]
    tie $ring_x $yc
    via1 $ring_x $yc
    track_hit vss $yc $ring_x
    set trunk(sp) [expr {$xc + 3.5}]
    set trunk(sn) [expr {$xc + 4.5}]
    track_hit sp $line(sp) $trunk(sp)
    track_hit sn $line(sn) $trunk(sn)
    draw_tracks
    ring $xc [expr {$yc + 0.6}] 6.0 9.0
    set line(shift) $shift
    return [array get line]
}

# PLACEMENT HELPERS
# A point of a cell placed at (x, y) in one of Magic's orientations.
proc to_parent {orientation x y px py} {
    switch -- $orientation {
        "" { list [expr {$x + $px}] [expr {$y + $py}] }
        h { list [expr {$x - $px}] [expr {$y + $py}] }
        v { list [expr {$x + $px}] [expr {$y - $py}] }
        180 { list [expr {$x - $px}] [expr {$y - $py}] }
    }
}

proc res_at {type l name x y} {
    set info [res_cell $type $l]
    place [dict get $info cell] $name $x $y
    lassign [dict get $info low] a b c d
    lassign [dict get $info high] e f g h
    list [expr {$y + ($b + $d) / 2.0}] [expr {$y + ($f + $h) / 2.0}]
}

proc cap_at {w l name x y} {
    set info [cap_cell $w $l]
    place [dict get $info cell] $name $x $y
    return [list [shift [dict get $info top] $x $y] [shift [dict get $info plate] $x $y]]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# metal2 from a contact at (x, y) to a metal3 column
proc to_column {x y column} {
    via1 $x $y
    hwire m2 $y $x $column
    via2 $column $y
}

# BIAS AND CLOCK COUPLING
# Left of the converters: the coupling capacitors, the gate bias divider with its decoupling, and
# the bias diode. Lines ckp, ckn and ibias leave on metal2 towards the latches.
proc draw_bias {lines vdd_y} {
    set xcap -104.0
    set column_ckp -84.5
    set column_vclk -86.5
    set column_vss -82.5
    set column_ibias -80.5
    set edge -115.0

    # coupling capacitors, top plate at the pins
    foreach name {xcckp xcckn} yc {15.0 -15.0} pin {clkp clkn} net {ckp ckn} {
        lassign [cap_at 16 16 $name $xcap $yc] top plate
        lassign $top a b c d
        rect m4 $edge [expr {$yc - 1.0}] [expr {$a + 0.5}] [expr {$yc + 1.0}]
        pin $pin m4 [expr {$edge + 0.5}] $yc
        lassign $plate a b c d
        rect m3 [expr {$c - 0.5}] [expr {$yc - 0.5}] [expr {$c + 1.0}] [expr {$yc + 0.5}]
        via2 [expr {$c + 0.8}] $yc
        hwire m2 $yc [expr {$c + 0.8}] $column_ckp
        via2 $column_ckp $yc
    }
    vwire m3 $column_ckp [dict get $lines ckp] 15.0
    vwire m3 $column_ckp -15.0 [dict get $lines ckn]
    via2 $column_ckp [dict get $lines ckp]
    via2 $column_ckp [dict get $lines ckn]

    # coupling resistors, mirrored about the centre line with the outer ends at the clocks
    foreach name {xrckp xrckn} yc {4.0 -4.0} {
        lassign [res_at sky130_fd_pr__res_high_po_0p35 1.05 $name -92.0 $yc] low high
        lassign [expr {$yc > 0 ? [list $high $low] : [list $low $high]}] outer inner
        to_column -92.0 $outer $column_ckp
        to_column -92.0 $inner $column_vclk
        set vclk_low $inner
    }

    # gate bias divider
    lassign [res_at sky130_fd_pr__res_high_po_0p35 6.27 xrtop -90.0 24.0] low high
    to_column -90.0 $low $column_vclk
    to_column -90.0 $high -93.5
    vwire m3 -93.5 $high $vdd_y
    via2 -93.5 $vdd_y
    lassign [res_at sky130_fd_pr__res_high_po_0p35 9.89 xrbot -88.0 24.0] low high
    to_column -88.0 $high $column_vclk
    to_column -88.0 $low $column_vss
    vwire m3 $column_vss 0.0 $low
    stack $column_vss 0.0

    # decoupling, top plate at vclk and plate to vss at the edge
    lassign [cap_at 15 15 xcclk $xcap 38.0] top plate
    lassign $top a b c d
    set y [expr {$d + 2.0}]
    rect m4 [expr {($a + $c) / 2.0 - 0.5}] [expr {$d - 0.5}] [expr {($a + $c) / 2.0 + 0.5}] $y
    hwire m4 $y [expr {($a + $c) / 2.0}] $column_vclk 1.0
    via3 $column_vclk $y
    vwire m3 $column_vclk $vclk_low $y
    lassign $plate a b c d
    rect m3 [expr {$edge - 0.2}] 37.5 [expr {$a + 0.5}] 38.5
    vwire m3 $edge 0.0 38.0
    stack $edge 0.0

    # bias diode
    set info [mos_cell sky130_fd_pr__nfet_01v8 2 0.3 1]
    lassign [dict get $info diff] dx1 dy1 dx2 dy2
    set ox [expr {-90.0 - ($dx1 + $dx2) / 2.0}]
    set oy [expr {-12.0 - ($dy1 + $dy2) / 2.0}]
    place [dict get $info cell] xmbias $ox $oy
    lassign [shift [lindex [dict get $info columns] 0] $ox $oy] a b c d
    to_column [expr {($a + $c) / 2.0}] -12.5 -93.0
    vwire m3 -93.0 -12.5 0.0
    stack -93.0 0.0
    ring -90.0 -11.8 3.0 4.2
    lassign [shift [lindex [dict get $info columns] 1] $ox $oy] a b c d
    lassign [shift [lindex [dict get $info top] 0] $ox $oy] e f g h
    rect m1 [expr {$a - 0.03}] [expr {$d - 0.3}] [expr {$c + 0.03}] [expr {$h + 0.03}]
    rect m1 [expr {$e - 0.06}] [expr {$f - 0.03}] [expr {$c + 0.03}] [expr {$h + 0.03}]
    to_column [expr {($a + $c) / 2.0}] -11.5 $column_ibias
    vwire m3 $column_ibias -11.5 [dict get $lines ibias]
    via2 $column_ibias [dict get $lines ibias]

    return [list $edge $column_ibias $column_ckp]
}

# QUAD
proc draw_quad {} {
    # cells
    set latch [draw_latch quad_latch {half 9.5 up {outp outn vdd} down {outp outn d db clk clkb ibias vss} clock_first 0 tail_nf {25 25 25 25 25} clock_type sky130_fd_pr__nfet_01v8_lvt clock_w 6 \
        clock_nf 4 input_type sky130_fd_pr__nfet_01v8_lvt input_w 4 input_nf 4 hold_w 6 hold_nf 4 load_l 1.14 load_count 3}]
    set copy [draw_latch quad_divcopy_latch {half 4.5 up {} down {outp outn d db clk clkb ibias vdd vss} clock_first 1 tail_nf {8 7} clock_type sky130_fd_pr__nfet_01v8 clock_w 3 \
        clock_nf 1 input_type sky130_fd_pr__nfet_01v8_lvt input_w 6 input_nf 1 hold_w 6 hold_nf 1 load_l 5.4 load_count 1}]
    set copy_lines [draw_divcopy $copy]
    quad_conv_draw
    set conv [read_cell quad_conv]
    set shapes {}
    dict for {layer rects} $conv {
        if {$layer ne "checkpaint" && ![string match label:* $layer]} { lappend shapes {*}$rects }
    }
    lassign [bounds $shapes] cx1 cy1 conv_w conv_h

    cellname create quad
    load quad

    # latch pair, the slave turned half round under the master
    set latch_y 6.5
    set latch_top [expr {$latch_y + [dict get $latch top]}]
    set latch_bottom [expr {$latch_y + [dict get $latch bottom]}]
    place quad_latch xmaster 0 $latch_y
    place quad_latch xslave 0 [expr {-$latch_y}] 180

    # converters, mirrored about both axes so that each sees the same wiring
    set conv_x 22.0
    set conv_y $latch_bottom
    set convs {
        xconvi h -1 1 i
        xconvib {} 1 1 ib
        xconvq v 1 -1 q
        xconvqb 180 -1 -1 qb
    }
    foreach {name orientation sx sy phase} $convs {
        place quad_conv $name [expr {$sx * $conv_x}] [expr {$sy * $conv_y}] $orientation
    }
    set top_y [expr {max($latch_top, $conv_y + $conv_h) + 1.5}]

    # LATCH PAIR CROSSING
    # Master trunks come down and slave trunks come up to one metal2 line a net. The slave's trunks
    # are the master's mirrored, so no two trunks of one x meet.
    set lines {icalb 4.0 ibias 3.0 ical 2.0 ckp 0.6 ckn -0.6 qcal -2.0 qcalb -4.0}
    set balance {icalb 33.0 qcal 12.0}
    set master {outn icalb outp ical d qcalb db qcal clk ckp clkb ckn ibias ibias}
    set slave {outn qcalb outp qcal d ical db icalb clk ckn clkb ckp ibias ibias}
    foreach {pin net} $master {
        set x [latch_trunk $pin]
        set y [dict get $lines $net]
        vwire m3 $x $y $latch_bottom
        via2 $x $y
        lappend reach($net) $x
    }
    foreach {pin net} $slave {
        set x [expr {-[latch_trunk $pin]}]
        set y [dict get $lines $net]
        vwire m3 $x $y [expr {-$latch_bottom}]
        via2 $x $y
        lappend reach($net) $x
    }
    lassign [draw_bias $lines $top_y] edge ibias_column ckp_column
    lappend reach(ibias) $ibias_column
    lappend reach(ckp) $ckp_column
    lappend reach(ckn) $ckp_column
    foreach {net y} $lines {
        hwire m2 $y [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)]
    }

    # The latch outputs' loads differ by the routes that the crossing cannot make equal, so the
    # lighter output of each pair gets a longer line, as extraction measured.
    foreach {net extra} $balance {
        set y [dict get $lines $net]
        set x [expr {$y > 0 ? [tcl::mathfunc::min {*}$reach($net)] : [tcl::mathfunc::max {*}$reach($net)]}]
        hwire m2 $y $x [expr {$x + ($y > 0 ? -$extra : $extra)}]
    }

    # The bias line passes over the crossing above the centre, so a grounded line mirrors it below.
    set x1 [expr {-[tcl::mathfunc::max {*}$reach(ibias)]}]
    hwire m2 -3.0 $x1 16.0
    via1 16.0 -3.0
    vwire m1 16.0 -3.0 0.0 0.3

    # CONVERTER INPUTS
    # Each latch output runs on metal4 over the latch to both converters of its half, dropping to
    # metal2 beside each converter's input pin. The lower half is the upper turned half round.
    lassign [lrange [lindex [dict get $conv label:in] 0] 0 3] a b c d
    set in_y [expr {($b + $d) / 2.0}]
    lassign [lrange [lindex [dict get $conv label:inb] 0] 0 3] a b c d
    set inb_y [expr {($b + $d) / 2.0}]
    set jog [expr {$conv_x - 2.0}]
    foreach s {1 -1} {
        foreach {pin side pin_y offset} [list outp 1 $in_y 1.0 outp -1 $inb_y 0.0 outn 1 $inb_y 0.0 outn -1 $in_y 1.0] {
            set x [expr {$s * [latch_trunk $pin]}]
            set y [expr {$s * ($conv_y + $pin_y)}]
            set route [expr {$y + $s * $side * 0.6}]
            set xj [expr {$s * $side * ($jog - $offset)}]
            via3 $x $route
            hwire m4 $route $x $xj
            via3 $xj $route
            vwire m3 $xj $route $y
            via2 $xj $y
            hwire m2 $y $xj [expr {$s * $side * ($conv_x + 0.5)}]
        }
    }

    # OUTPUTS
    # Every output leaves its converter by the same stub to the block's edge.
    lassign [lrange [lindex [dict get $conv label:out] 0] 0 3] a b c d
    set out_y [expr {($b + $d) / 2.0}]
    foreach {name orientation sx sy phase} $convs {
        set x [expr {$sx * ($conv_x + $conv_w)}]
        set y [expr {$sy * ($conv_y + $out_y)}]
        hwire m2 $y [expr {$x - $sx * 0.5}] [expr {$x + $sx * 3.0}] 1.0
        pin $phase m2 [expr {$x + $sx * 2.5}] $y
    }

    # DIV2 PORT AND ITS DUMMY
    # ical and icalb run up to the block's top edge, and qcal and qcalb run the same length down to
    # the div2 copy.
    set port_y [expr {$top_y + 3.0}]
    set copy_shift -12.0
    set copy_y [expr {-$port_y - [dict get $copy_lines clkp]}]
    place quad_divcopy xdummy $copy_shift $copy_y
    set half [dict get $copy half]
    set shift [dict get $copy_lines shift]
    foreach pin {outp outn} net {clkp clkn} port {ical icalb} ends {{clkb clk} {clk clkb}} {
        set x [expr {-[latch_trunk $pin]}]
        set y [expr {$copy_y + [dict get $copy_lines $net]}]
        vwire m3 $x [expr {-$latch_top}] $y
        via2 $x $y

        # The port repeats the copy's clock line, turned half round, so that both sides see one shape.
        lassign $ends master slave
        set x1 [expr {-($copy_shift + [latch_trunk $master $half] - $shift)}]
        set x2 [expr {-($copy_shift + $shift - [latch_trunk $slave $half])}]
        vwire m3 [expr {-$x}] $latch_top [expr {-$y}]
        via2 [expr {-$x}] [expr {-$y}]
        hwire m2 [expr {-$y}] $x1 $x2
        pin $port m2 [expr {max($x1, $x2)}] [expr {-$y}]
    }

    # The copy's latch outputs are named here, because benches set their start state.
    foreach net {mp mn sp sn} pin {outp outn outp outn} sign {1 1 -1 -1} {
        set x [expr {$copy_shift + $sign * ([latch_trunk $pin $half] - $shift)}]
        set y [expr {$copy_y + [dict get $copy_lines $net]}]
        square m2 $x $y 0.4
        box values [I $x] [I $y] [I $x] [I $y]
        label xdummy_$net c m2
    }

    # SUPPLIES
    # vdd on metal1 and metal2 along the top and bottom edges, vss along the centre line, each tied
    # to the converters' rails and the latches' trunks and rings.
    set right [expr {$conv_x + $conv_w}]
    set spine [expr {$edge - 1.5}]
    vwire m2 $spine [expr {-$top_y}] $top_y 0.8
    foreach s {1 -1} {
        set y [expr {$s * $top_y}]
        hwire m1 $y $edge $right 0.8
        hwire m2 $y $spine $right 0.8
        foreach x [list [expr {-$right + 0.5}] [expr {$right - 0.5}]] {
            vwire m2 $x $y [expr {$s * ($conv_y + $conv_h - 0.3)}] 0.6
        }
        set x [expr {$s * [latch_trunk vdd]}]
        vwire m3 $x [expr {$s * $latch_top}] $y
        via2 $x $y
    }
    hwire m1 0.0 $edge $right 0.6
    foreach x [list [expr {-$right + 0.5}] [expr {-$conv_x - 3.0}] [expr {$conv_x + 3.0}] [expr {$right - 0.5}] -5.0 5.0] {
        vwire m1 $x [expr {-$conv_y - 0.3}] [expr {$conv_y + 0.3}] 0.6
    }
    set x [expr {$copy_shift + [dict get $copy_lines shift] - [latch_trunk vdd [dict get $copy half]]}]
    vwire m3 $x [expr {-$top_y}] [expr {$copy_y + [dict get $copy_lines vdd]}]
    via2 $x [expr {-$top_y}]
    via2 $x [expr {$copy_y + [dict get $copy_lines vdd]}]
    pin vdd m2 [expr {$edge + 0.5}] $top_y
    pin vss m1 [expr {$edge + 0.5}] 0.0

    # copy's bias and ground
    set y [expr {$copy_y + [dict get $copy_lines vss]}]
    vwire m3 0.0 0.0 $y
    stack 0.0 0.0
    via2 0.0 $y
    set y [expr {$copy_y + [dict get $copy_lines ibias]}]
    set x -21.5
    vwire m3 $x [dict get $lines ibias] $y
    via2 $x [dict get $lines ibias]
    via2 $x $y

    # TRIM PORTS
    # Every code pin is labelled where it lies, on its converter's own metal2.
    foreach {name orientation sx sy phase} $convs {
        foreach bank {skew duty} prefix {s d} {
            for {set k 0} {$k < 6} {incr k} {
                lassign [lindex [dict get $conv label:$prefix$k] 0] a b c d
                lassign [to_parent $orientation [expr {$sx * $conv_x}] [expr {$sy * $conv_y}] [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]] px py
                square m2 $px $py 0.3
                pin ${bank}_${phase}$k m2 $px $py
            }
        }
    }
    pin ibias m3 $ibias_column [dict get $lines ibias]
}

# MAIN
if {[catch {
    source [file join $root layout quad_conv.tcl]
    draw_quad
    load quad
    select top cell
    gds write [file join $build quad.gds]
} message]} {
    puts stderr "quad.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
