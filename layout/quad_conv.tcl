namespace eval quad_conv {}

# SHAPES
# Coordinates are in um from the cell's lower-left corner.
proc quad_conv::um {value} {
    format %.3fum [expr {round($value * 200.0) / 200.0}]
}

proc quad_conv::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc quad_conv::hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc quad_conv::vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# one contact by the kit's draw procs
proc quad_conv::contact {kind x y {direction default}} {
    set h [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [um [expr {$x - $h}]] [um [expr {$y - $h}]] [um [expr {$x + $h}]] [um [expr {$y + $h}]]
    switch $kind {
        mcon { sky130::mcon_draw $direction }
        via1 { sky130::via1_draw }
        via2 { sky130::via2_draw }
        via3 { sky130::via3_draw }
    }
}

proc quad_conv::label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    magic::label $name c $layer
    port make
}

# substrate tap ring, contacts clear of the corners
proc quad_conv::tap_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.17}] $x1 [expr {$y2 - 0.17}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.17}] $y2 [expr {$x2 - 0.17}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect li $a $b $c $d
        if {$c - $a > $d - $b} {
            rect psc [expr {$a + 0.3}] $b [expr {$c - 0.3}] $d
        } else {
            rect psc $a [expr {$b + 0.3}] $c [expr {$d - 0.3}]
        }
    }
}

# DEVICES
# Devices are placed by the place procedure of quad.tcl, which sources this file.

# the generator's finger pitch
proc quad_conv::pitch {l nf} {
    expr {$l > 0.2 ? 0.64 : ($nf == 1 ? 0.44 : 0.48)}
}

# One MOSFET of the kit's generator, centred at yc, its gate column at xa (side 1 puts the gate
# column on the left, where the generator's guard ring is left open, and -1 mirrors it). Source
# columns run to source_end (sdir 1 up, -1 down), drain columns by reach the other way. The gate
# contacts are joined in local interconnect and reach metal2 over the first source column, on the
# side away from the source bar. Fingers with their contacts on the other side only reach metal2
# over the first drain column. A dummy has every column on the source side.
proc quad_conv::fet {name type w l nf xa yc side sdir {source_end {}} {tie 1} {dummy 0} {reach 0.9}} {
    # the generator's gate contact rows and guard ring offsets
    set pitch [pitch $l $nf]
    set alternate [expr {$l < 0.2 && $nf > 1}]
    set pmos [string match p* $type]
    set half [expr {$w / 2.0}]
    set pad [expr {$half + ($pmos ? 0.32 : 0.275)}]
    set ring [expr {$half + ($pmos ? 0.83 : 0.785)}]
    set xc [expr {$xa + $side * $nf * $pitch / 2.0}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf viagate 0 grc 0]
    place $cell $name $xc $yc [expr {$side > 0 ? "" : "h"}]

    # source and drain columns
    set edge [expr {$yc + $sdir * $half}]
    if {$source_end eq ""} { set source_end [expr {$edge + $sdir * 0.9}] }
    set drain_end [expr {$yc - $sdir * ($half + $reach)}]
    set columns {}
    set sources {}
    set drains {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xa + $side * $i * $pitch}]
        lappend columns $x
        if {$dummy || $i % 2 == 0} {
            lappend sources $x
            rect m1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $source_end
            if {$tie} { contact mcon $x [expr {$yc + $sdir * $ring}] vert }
        } else {
            lappend drains $x
            rect m1 [expr {$x - 0.115}] [expr {$yc - $sdir * $half}] [expr {$x + 0.115}] $drain_end
        }
    }
    set source_bar [list [expr {[tcl::mathfunc::min {*}$sources] - 0.115}] [expr {$edge + $sdir * 0.6}] \
        [expr {[tcl::mathfunc::max {*}$sources] + 0.115}] $source_end]
    rect m1 {*}$source_bar
    set drain_bar {}
    if {[llength $drains]} {
        set drain_bar [list [expr {[tcl::mathfunc::min {*}$drains] - 0.115}] [expr {$yc - $sdir * ($half + 0.6)}] \
            [expr {[tcl::mathfunc::max {*}$drains] + 0.115}] $drain_end]
        rect m1 {*}$drain_bar
    }

    # gate contacts
    set near [expr {$sdir < 0 || $dummy ? "top" : "bottom"}]
    set far [expr {$near eq "top" ? "bottom" : "top"}]
    set pad_half [expr {$l > 0.2 ? 0.175 : 0.165}]
    set gates {}
    foreach {row column} [list $near 0 $far 1] {
        if {$row eq $far && !$alternate} { continue }
        set x [lindex $columns $column]
        set y [expr {$row eq "top" ? $yc + $pad : $yc - $pad}]
        set x1 [expr {$x - 0.085}]
        set x2 [expr {$x + 0.085}]
        for {set j 0} {$j < $nf} {incr j} {
            if {$alternate && ($j % 2 == 1) != ($row eq "top")} { continue }
            set xf [expr {$xc - $side * ($nf / 2.0 - $j - 0.5) * $pitch}]
            set x1 [expr {min($x1, $xf - $pad_half)}]
            set x2 [expr {max($x2, $xf + $pad_half)}]
        }
        rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        contact mcon $x $y
        if {$dummy} {
            rect m1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $y
        } else {
            contact via1 $x $y
        }
        lappend gates [list $x $y]
    }
    dict create columns $columns gates $gates source_bar $source_bar drain_bar $drain_bar ring $ring
}

# Metal2 down column x through a set of via points, with a jog to each point off the column. The
# column runs over source columns, to keep the gate off the drains.
proc quad_conv::gate_strap {x points} {
    set ys {}
    foreach p $points {
        lassign $p xp yp
        lappend ys $yp
        if {$xp != $x} { hwire m2 $yp [expr {min($x, $xp) - 0.13}] [expr {max($x, $xp) + 0.13}] 0.36 }
    }
    rect m2 [expr {$x - 0.13}] [expr {[tcl::mathfunc::min {*}$ys] - 0.18}] \
        [expr {$x + 0.13}] [expr {[tcl::mathfunc::max {*}$ys] + 0.18}]
}

# Three segments in series, drawn by the generator as one resistor of three fingers in a
# shared guard ring. The ends of the chain are the lower end of the first finger and the upper
# end of the third, where side -1 numbers the fingers from the right. The two extra segment ends
# add about 4 % to the self-bias resistance.
proc quad_conv::bias_resistor {name xc yc side} {
    set length 8.235  ;# a third of 24.7 um on the 5 nm grid
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $length nx 3]
    place $cell $name $xc $yc
    set head [expr {($length - 0.16) / 2.0 + 1.08}]
    set fingers {}
    foreach j {0 1 2} { lappend fingers [expr {$xc + $side * ($j - 1) * 0.83}] }
    lassign $fingers x0 x1 x2
    hwire m1 [expr {$yc + $head + 0.9}] [expr {min($x0, $x1) - 0.125}] [expr {max($x0, $x1) + 0.125}] 0.3
    hwire m1 [expr {$yc - $head - 0.9}] [expr {min($x1, $x2) - 0.125}] [expr {max($x1, $x2) + 0.125}] 0.3
    dict create low [list $x0 [expr {$yc - $head}]] high [list $x2 [expr {$yc + $head}]]
}

# INPUT STAGE AND INVERTER CHAIN
# Each column is an inverter, its nfet in the lower row and its pfet in the upper row. The
# matched halves and the cross-coupled pair are mirrored about the middle of the pair, with a
# shorted dummy at each end.
proc quad_conv::chain {ynb ypt top} {
    set inverters {
        dummy_left  {nfet_01v8_lvt 4 0.15 1}    {pfet_01v8_lvt 4 0.35 1}    -1
        in_n        {nfet_01v8_lvt 4 0.15 2}    {pfet_01v8_lvt 4 0.35 4}     1
        cross_n     {nfet_01v8_lvt 0.42 0.15 1} {pfet_01v8_lvt 0.42 0.35 1} -1
        cross_p     {nfet_01v8_lvt 0.42 0.15 1} {pfet_01v8_lvt 0.42 0.35 1}  1
        in_p        {nfet_01v8_lvt 4 0.15 2}    {pfet_01v8_lvt 4 0.35 4}    -1
        dummy_right {nfet_01v8_lvt 4 0.15 1}    {pfet_01v8_lvt 4 0.35 1}     1
        stage1      {nfet_01v8_lvt 2.7 0.15 1}  {pfet_01v8_lvt 4 0.35 2}     1
        stage2      {nfet_01v8 2 0.15 1}        {pfet_01v8 3 0.15 2}         1
        stage3      {nfet_01v8 2 0.15 1}        {pfet_01v8 3 0.15 2}         1
        stage4      {nfet_01v8 4 0.15 1}        {pfet_01v8 3.9 0.15 2}       1
        stage5      {nfet_01v8 5 0.15 1}        {pfet_01v8 4 0.15 3}         1
        stage6      {nfet_01v8 3.5 0.15 4}      {pfet_01v8 4 0.15 8}         1
    }
    set yr [expr {($ynb + $ypt) / 2.0}]
    set wire_bn [expr {$ynb + 5.5}]
    set wire_bp [expr {$ynb + 6.2}]
    set ring_bottom [expr {$ynb - 1.45}]
    set ring_top [expr {$ypt + 1.62}]

    # column places
    set x 5.3
    set info [dict create]
    foreach {name nspec pspec side} $inverters {
        if {$name eq "stage1"} {
            set bias_p [expr {$x - 1.67 + 2.9}]
            set ring_right [expr {$bias_p + 2.1}]
            set x [expr {$ring_right + 1.4}]
        }
        set span 0
        foreach spec [list $nspec $pspec] {
            lassign $spec type w l nf
            set span [expr {max($span, $nf * [pitch $l $nf])}]
        }
        set xa [expr {$side > 0 ? $x : $x + $span}]
        dict set info $name [dict create xa $xa left $x right [expr {$x + $span}]]
        set x [expr {$x + $span + 1.67}]

        # A starved supply falls to its bank in a wider gap of its own, away from the chain's nodes.
        if {$name eq "stage2" || $name eq "stage3"} {
            dict set info $name supply [expr {$x + 0.03}]
            set x [expr {$x + 1.73}]
        }
    }
    set right [expr {$x - 1.67}]

    # devices
    foreach {name nspec pspec side} $inverters {
        set xa [dict get $info $name xa]
        set dummy [string match dummy* $name]
        lassign $nspec type w l nf
        set n [fet m${name}_n $type $w $l $nf $xa [expr {$ynb + $w / 2.0}] $side -1 {} 1 $dummy]
        lassign $pspec type w l nf
        set starved [expr {$name eq "stage2" || $name eq "stage3"}]
        set source_end {}
        if {!$starved} { set source_end [expr {$top - 0.3}] }
        set p [fet m${name}_p $type $w $l $nf $xa [expr {$ypt - $w / 2.0}] $side 1 $source_end [expr {!$starved}] $dummy]
        dict set info $name n $n
        dict set info $name p $p
        if {$dummy} { continue }

        # output between the drain bars, kept under 3 um wide to stay out of the wide-metal rules
        set drains {}
        foreach device [list $n $p] {
            lassign [dict get $device drain_bar] x1 y1 x2 y2
            lappend drains $x1 $x2
        }
        set x1 [tcl::mathfunc::min {*}$drains]
        set x2 [expr {min([tcl::mathfunc::max {*}$drains], $x1 + 2.9)}]
        set out [list $x1 [lindex [dict get $n drain_bar] 1] $x2 [lindex [dict get $p drain_bar] 1]]
        rect m1 {*}$out
        dict set info $name out $out

        # starved pull-up: source bar out to its supply line, well tied to vdd at the far corner
        if {$starved} {
            set columns [dict get $p columns]
            set bar [dict get $p source_bar]
            set xs [lindex $columns 2]
            set yb [expr {([lindex $bar 1] + [lindex $bar 3]) / 2.0}]
            contact via1 $xs $yb
            hwire m2 $yb [expr {$xs - 0.13}] [expr {[dict get $info $name supply] + 0.13}] 0.36
            set xt [expr {[lindex $columns end] + $side * 0.57}]
            set yt [expr {$ypt + [dict get $p ring] - $w / 2.0}]
            contact mcon $xt $yt
            vwire m1 $xt $yt [expr {$top - 0.3}] 0.29
        }
    }

    # nwell bridges between neighbouring pfets
    set previous {}
    foreach {name nspec pspec side} $inverters {
        set w [lindex $pspec 1]
        if {$previous ne ""} {
            lassign $previous pname pw
            set x1 [expr {[dict get $info $pname right] + 0.835}]
            set x2 [expr {[dict get $info $name left] - 0.835}]
            if {$x2 > $x1 && $x2 - $x1 < 1.27} {
                rect nwell $x1 [expr {$ypt - min($w, $pw) - 1.095}] $x2 [expr {$ypt + 1.095}]
            }
        }
        set previous [list $name $w]
    }

    # vss bus under the nfets
    rect m1 [dict get $info dummy_left left] [expr {$ynb - 1.55}] $right [expr {$ynb - 0.6}]

    # bias resistors, mirrored
    set bias_n [expr {[dict get $info dummy_left left] - 2.9}]
    set rn [bias_resistor rbias_n $bias_n $yr 1]
    set rp [bias_resistor rbias_p $bias_p $yr -1]

    # guard ring round the input stage, tied to the vss bus
    set ring_left [expr {$bias_n - 2.1}]
    tap_ring $ring_left $ring_bottom $ring_right $ring_top
    rect mcon [expr {[dict get $info dummy_left left] + 0.1}] $ring_bottom \
        [expr {[dict get $info dummy_right right] - 0.1}] [expr {$ring_bottom + 0.17}]

    # gates and wires
    set xa_cn [dict get $info cross_n xa]
    set xa_cp [dict get $info cross_p xa]
    set xa_s1 [dict get $info stage1 xa]
    dict set info cross_n junction [list $xa_cn $wire_bp]
    dict set info cross_p junction [list $xa_cp $wire_bn]
    foreach name {stage1 stage2 stage3 stage4 stage5 stage6} {
        dict set info $name junction [list [dict get $info $name xa] $wire_bp]
    }
    foreach {name nspec pspec side} $inverters {
        if {[string match dummy* $name]} { continue }
        set points [concat [dict get $info $name n gates] [dict get $info $name p gates]]
        if {[dict exists $info $name junction]} {
            lappend points [dict get $info $name junction]
            contact via1 {*}[dict get $info $name junction]
        }
        if {$name eq "in_n" || $name eq "in_p"} {
            lappend points [list [dict get $info $name xa] [expr {$ynb - 1.75}]]
        }
        gate_strap [dict get $info $name xa] $points
    }

    # bn: first half's output, the pair's outputs and inputs, its resistor
    lassign [dict get $rn high] xh yh
    vwire m1 $xh $wire_bn $yh 0.25
    hwire m1 $wire_bn [expr {$xh - 0.125}] [expr {$xa_cp + 0.18}] 0.3

    # bp: second half's output, the pair, its resistor and the first stage
    lassign [dict get $rp high] xh yh
    vwire m1 $xh $wire_bp $yh 0.25
    hwire m1 $wire_bp [expr {$xa_cn - 0.18}] [expr {$xa_s1 + 0.18}] 0.3

    # an and ap: the resistors' far ends to the input gates
    foreach resistor [list $rn $rp] name {in_n in_p} {
        lassign [dict get $resistor low] xl yl
        contact via1 $xl $yl
        hwire m2 $yl $xl [dict get $info $name xa] 0.3
    }

    # chain: each output to the next gate
    foreach {from to} {stage1 stage2 stage2 stage3 stage3 stage4 stage4 stage5 stage5 stage6} {
        hwire m1 $wire_bp [lindex [dict get $info $from out] 2] [expr {[dict get $info $to xa] + 0.18}] 0.3
    }

    dict set info right $right
    dict set info ring [list $ring_left $ring_bottom $ring_right $ring_top]
    return $info
}

# TRIM BANK
# One segment a row, rotated so that row 0 is on top and the segments run left to right. Folded
# rows are joined at alternate ends, so an even fold has both ends on the left.
proc quad_conv::trim_resistor {name length nx xc yc} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $length nx $nx]
    place $cell $name $xc $yc 90
    set head [expr {($length - 0.16) / 2.0 + 1.08}]
    set rows {}
    for {set j 0} {$j < $nx} {incr j} { lappend rows [expr {$yc + (($nx - 1) / 2.0 - $j) * 0.83}] }
    for {set j 0} {$j < $nx - 1} {incr j} {
        set x [expr {$j % 2 == 0 ? $xc + $head + 0.9 : $xc - $head - 0.9}]
        vwire m1 $x [expr {[lindex $rows $j+1] - 0.125}] [expr {[lindex $rows $j] + 0.125}] 0.3
    }
    return $rows
}

# Two rows of pfets share the vdd bus between them: the upper row's drains rise to its own
# resistors' near ends, the lower row's drains are met below the row by lines from above. Each
# gate falls to its code pin, the always-on base device's gate to the vss rail. The resistors'
# far ends meet on two spines joined by the bar at top_bar, which carries the starved supply.
# The banks differ only in the base device's width and bit 5's resistor length.
proc quad_conv::trim_bank {prefix x0 top_bar base_width bit5_length} {
    set low 3.6
    set high 5.83
    set bus_low [expr {$low + 0.6}]
    set bus_high [expr {$high - 0.6}]
    # name, finger width, fingers, gate column, side, row, drain line
    set devices [subst {
        base $base_width 1  1.0   1 upper {}
        bit0 0.42 1  3.11  1 upper 3.55
        bit1 0.42 2  5.22  1 upper 5.70
        bit5 0.42 32 23.21 -1 upper 9.0
        bit2 0.42 4  6.22  1 lower 7.5
        bit3 0.42 8  9.81  1 lower 12.5
        bit4 0.42 16 15.32 1 lower 16.5
    }]
    set lines [dict create]
    set pins [dict create]
    foreach {name w nf xa side row line} $devices {
        set xa [expr {$x0 + $xa}]
        if {$row eq "upper"} {
            set device [fet ${prefix}_m$name pfet_01v8 $w 0.15 $nf $xa [expr {$high + $w / 2.0}] $side -1 $bus_low 1 0 1.3]
            set ydrain [expr {$high + $w + 1.15}]
        } else {
            set device [fet ${prefix}_m$name pfet_01v8 $w 0.15 $nf $xa [expr {$low - $w / 2.0}] $side 1 $bus_high 1 0 0.9]
            set ydrain [expr {$low - $w - 0.75}]
        }
        set bottom [expr {$name eq "base" ? 0.3 : 1.4}]
        gate_strap $xa [concat [dict get $device gates] [list [list $xa $bottom]]]
        if {$line ne ""} {
            set x [expr {$x0 + $line}]
            contact via1 $x $ydrain
            dict set lines $name [list $x $ydrain]
        }
        if {$name eq "base"} {
            set base_drain [lindex [dict get $device drain_bar] 1]
        } else {
            dict set pins $name $xa
        }
    }
    rect nwell [expr {$x0 + 0.165}] [expr {$low - 1.515}] [expr {$x0 + 24.05}] [expr {$high + 1.515}]

    # Resistors: segment length, segments and the end that meets the drain line. Each segment
    # brings the model's end resistance of about 590 ohm, so the folds put bits 0 and 1 2.9 % and
    # 1.9 % above their schematic values.
    set resistors [subst {
        bit0 13.5775 4 left
        bit1 13.6825 2 left
        bit2 13.555  1 left
        bit3 6.475   1 left
        bit5 $bit5_length 1 right
        bit4 2.845   1 left
    }]
    set spine_left [expr {$x0 + 1.2}]
    set spine_right [expr {$x0 + 25.0}]
    set segments [dict create]
    foreach {name length nx end} $resistors { dict set segments $name $nx }
    set y 9.7
    set row_y {}
    foreach name {bit4 bit3 bit2 bit1 bit0} {
        set half [expr {([dict get $segments $name] - 1) * 0.415 + 0.74}]
        dict set row_y $name [expr {$y + $half}]
        set y [expr {$y + 2 * $half + 0.5}]
    }
    dict set row_y bit5 [dict get $row_y bit4]
    foreach {name length nx end} $resistors {
        lassign [dict get $lines $name] xline yline
        set head [expr {($length - 0.16) / 2.0 + 1.08}]
        set xc [expr {$end eq "left" ? $xline + $head : $xline - $head}]
        set rows [trim_resistor ${prefix}_r$name $length $nx $xc [dict get $row_y $name]]
        contact via1 $xline [lindex $rows 0]
        vwire m2 $xline $yline [lindex $rows 0] 0.26

        # far end to a spine
        set yfar [lindex $rows end]
        if {$nx % 2 == 0 || $end eq "right"} {
            set xfar [expr {$xc - $head - 1.05}]
            rect m1 [expr {$spine_left - 0.15}] [expr {$yfar - 0.125}] $xfar [expr {$yfar + 0.125}]
        } else {
            set xfar [expr {$xc + $head + 1.05}]
            rect m1 $xfar [expr {$yfar - 0.125}] [expr {$spine_right + 0.15}] [expr {$yfar + 0.125}]
        }
    }
    vwire m1 $spine_left $base_drain [expr {$top_bar + 0.15}] 0.3
    rect m1 $spine_left $base_drain [expr {$x0 + 1.555}] [expr {$base_drain + 0.3}]
    vwire m1 $spine_right [expr {[dict get $row_y bit4] - 0.125}] [expr {$top_bar + 0.15}] 0.3
    hwire m1 $top_bar [expr {$spine_left - 0.15}] [expr {$spine_right + 0.15}] 0.3
    return $pins
}

# INPUT CAPACITORS
# Mirrored about the middle of the input stage, over the skew bank's resistors. The bottom plate
# rises to its gate strap through via2, the top plate leaves on metal4 below the plate and drops
# to its metal3 input track. Unrelated metal3 keeps 1.34 um from the capacitor (capm.11).
proc quad_conv::capacitors {xm cc gates tracks} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 8 l 8]
    foreach name {cin_n cin_p} side {-1 1} gate $gates track $tracks {
        set xc [expr {$xm + $side * 5.4}]
        place $cell $name $xc $cc [expr {$side > 0 ? "h" : ""}]
        lassign $gate xg yg
        rect m3 [expr {$xg - 0.3}] [expr {$cc + 4.1}] [expr {$xg + 0.3}] [expr {$yg + 0.3}]
        contact via2 $xg $yg
        set xt [expr {$xc + $side * 3.0}]
        rect m4 [expr {$xt - 0.3}] [expr {$track - 0.3}] [expr {$xt + 0.3}] [expr {$cc - 3.5}]
        contact via3 $xt $track
        hwire m3 $track 0.3 [expr {$xt + 0.3}] 0.4
        contact via2 0.5 $track
    }
}

# CELL
proc quad_conv_draw {} {
    # Start from an empty cell: a quad_conv.mag left in the working directory would be read in.
    if {[lsearch -exact [cellname list allcells] quad_conv] >= 0} {
        cellname delete quad_conv
        if {[lsearch -exact [cellname list allcells] quad_conv] >= 0} { error "quad_conv is placed already" }
    }
    cellname create quad_conv
    pushbox
    magic::pushstack quad_conv

    # rows from the bottom: rails, code pins, trim banks with the capacitors over them, chain
    set bank_width 25.8
    set bar_duty 22.95
    set bar_skew 23.55
    set ynb [expr {$bar_skew + 2.05}]
    set ypt [expr {$ynb + 12.2}]
    set cc [expr {$ynb - 6.3}]
    set track_inb [expr {$cc - 5.7}]
    set track_in [expr {$cc - 6.5}]
    set height [expr {$ypt + 2.42}]

    set chain [quad_conv::chain $ynb $ypt $height]
    set duty_x [expr {$bank_width + 1.3}]
    set width [expr {max([dict get $chain right] + 1.5, $duty_x + $bank_width)}]
    set xm [expr {([dict get $chain cross_n xa] + [dict get $chain cross_p xa]) / 2.0}]
    quad_conv::capacitors $xm $cc \
        [list [list [dict get $chain in_n xa] [expr {$ynb - 1.75}]] [list [dict get $chain in_p xa] [expr {$ynb - 1.75}]]] \
        [list $track_inb $track_in]
    set skew [quad_conv::trim_bank skew 0.3 $bar_skew 2.3 1.2]
    set duty [quad_conv::trim_bank duty $duty_x $bar_duty 1.2 1.15]

    # starved supplies from the bank bars up to the pull-ups of stages 2 and 3
    foreach stage {stage2 stage3} bar [list $bar_skew $bar_duty] x0 [list 0.3 $duty_x] {
        set x [dict get $chain $stage supply]
        quad_conv::hwire m1 $bar [expr {$x0 + 1.05}] [expr {$x + 0.18}] 0.3
        quad_conv::contact via1 $x $bar
        quad_conv::vwire m2 $x $bar [expr {$ypt + 0.75}] 0.26
    }

    # vdd: bus between the pfet rows of both banks, strapped to the top rail between the banks
    quad_conv::rect m1 0.3 4.2 [expr {$duty_x + 24.05}] 5.23
    set x [expr {[lindex [dict get $chain ring] 2] + 0.6}]
    foreach y {4.45 4.95} { quad_conv::contact via1 $x $y }
    quad_conv::vwire m2 $x 4.3 $height 0.6

    # output: the last stage's drains to the right edge on wide metal2
    lassign [dict get $chain stage6 out] x1 y1 x2 y2
    set yo [expr {($y1 + $y2) / 2.0}]
    foreach x [list [expr {$x2 - 0.25}] [expr {$x2 - 0.85}]] {
        foreach dy {-0.35 0.35} { quad_conv::contact via1 $x [expr {$yo + $dy}] }
    }
    quad_conv::rect m2 [expr {$x2 - 1.1}] [expr {$yo - 0.6}] $width [expr {$yo + 0.6}]

    # vss: the chain's bus down to the bottom rail between the banks
    set x [expr {[lindex [dict get $chain ring] 2] - 0.43}]
    quad_conv::contact via1 $x [expr {$ynb - 1.1}]
    quad_conv::vwire m2 $x 0 [expr {$ynb - 1.1}] 0.4

    # rails, metal1 and metal2 joined along their length
    foreach layer {m1 m2} {
        quad_conv::rect $layer 0 0 $width 0.6
        quad_conv::rect $layer 0 [expr {$height - 0.6}] $width $height
    }
    for {set x 0.6} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
        quad_conv::contact via1 $x 0.3
        quad_conv::contact via1 $x [expr {$height - 0.3}]
    }

    # ports
    quad_conv::label vss metal1 0 0 $width 0.6
    quad_conv::label vdd metal1 0 [expr {$height - 0.6}] $width $height
    foreach name {in inb} y [list $track_in $track_inb] {
        quad_conv::rect m2 0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
        quad_conv::label $name metal2 0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
    }
    quad_conv::label out metal2 [expr {$width - 1.0}] [expr {$yo - 0.6}] $width [expr {$yo + 0.6}]
    foreach bank [list $skew $duty] pin {s d} {
        foreach k {0 1 2 3 4 5} {
            set x [dict get $bank bit$k]
            quad_conv::rect m2 [expr {$x - 0.25}] 0.9 [expr {$x + 0.25}] 1.9
            quad_conv::label $pin$k metal2 [expr {$x - 0.25}] 0.9 [expr {$x + 0.25}] 1.9
        }
    }

    magic::popstack
    popbox
}
