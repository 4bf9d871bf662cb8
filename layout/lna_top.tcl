# lna_top: the five core cells, the wires between them and the supply rails

file delete -force lna_top.mag
file mkdir lna_top_ports
gds readonly true
set children {lna_stage1 lna_stage2 det_pair lna_bias atest_mux}
foreach cell $children {
    gds read $cell.gds
}

# Port boxes of a child, read from its own labels: name -> {layer x1 y1 x2 y2} in um.
# Magic saves the cell with its labels, so the file is parsed rather than retyped.
proc child_ports {cell} {
    load $cell
    cellname filepath $cell lna_top_ports
    save
    set channel [open lna_top_ports/$cell.mag]
    set text [read $channel]
    close $channel
    set ports [dict create]
    foreach line [split $text \n] {
        if {[regexp {^[rf]label (\S+)(?: s)? (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            dict set ports $name [list $layer [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                                      [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    return $ports
}

foreach cell $children {
    set ports($cell) [child_ports $cell]
}
load lna_top -force
snap internal
drc off

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Via stack from metal lo up to metal hi, a w by h pad on every level.
# Each contact area is the pad less the larger of its two enclosures.
proc stack {x y lo hi {w 2.0} {h {}}} {
    if {$h eq {}} {set h $w}
    set inset {1 0.06 2 0.07 3 0.07 4 0.21}
    for {set level $lo} {$level <= $hi} {incr level} {
        rect metal$level [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }
    for {set level $lo} {$level < $hi} {incr level} {
        set d [dict get $inset $level]
        rect via$level [expr {$x - $w / 2.0 + $d}] [expr {$y - $h / 2.0 + $d}] \
            [expr {$x + $w / 2.0 - $d}] [expr {$y + $h / 2.0 - $d}]
    }
}

# Child placed with the lower left of its bounding box at (x, y); orientation 0 or 270
# (a quarter turn anticlockwise). Records what port_box needs to map its labels.
proc place {cell use x y {orient 0}} {
    global placed
    box ${x}um ${y}um ${x}um ${y}um
    if {$orient == 0} {getcell $cell} else {getcell $cell $orient}
    identify $use
    select cell $use
    lassign [box values] left bottom right top
    select clear
    load $cell
    select top cell
    lassign [box values] cl cb cr ct
    load lna_top
    set placed($use) [list $cell $orient [expr {$left / 200.0}] [expr {$bottom / 200.0}] \
                          [expr {$cl / 200.0}] [expr {$cb / 200.0}] [expr {$cr / 200.0}] [expr {$ct / 200.0}]]
}

# a placed child's port: {layer x1 y1 x2 y2} in the top cell's um
proc port_box {use name} {
    global placed ports
    lassign $placed($use) cell orient ox oy cl cb cr ct
    lassign [dict get $ports($cell) $name] layer x1 y1 x2 y2
    if {$orient == 0} {
        set corners [list [expr {$ox + $x1 - $cl}] [expr {$oy + $y1 - $cb}] [expr {$ox + $x2 - $cl}] [expr {$oy + $y2 - $cb}]]
    } else {
        set corners [list [expr {$ox + $ct - $y2}] [expr {$oy + $x1 - $cl}] [expr {$ox + $ct - $y1}] [expr {$oy + $x2 - $cl}]]
    }
    return [concat $layer $corners]
}
proc port_x {use name} {
    lassign [port_box $use $name] layer x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}
proc port_y {use name} {
    lassign [port_box $use $name] layer x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}
proc port_level {use name} {
    return [string index [lindex [port_box $use $name] 0] end]
}

# bounding box of a placed child: left bottom right top
proc edges {use} {
    global placed
    lassign $placed($use) cell orient ox oy cl cb cr ct
    if {$orient == 0} {
        return [list $ox $oy [expr {$ox + $cr - $cl}] [expr {$oy + $ct - $cb}]]
    }
    return [list $ox $oy [expr {$ox + $ct - $cb}] [expr {$oy + $cr - $cl}]]
}

proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# a port's centre from its cell's lower left corner, unrotated
proc port_offset {cell name} {
    global ports
    load $cell
    select top cell
    lassign [box values] cl cb
    load lna_top
    lassign [dict get $ports($cell) $name] layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0 - $cl / 200.0}] [expr {($y1 + $y2) / 2.0 - $cb / 200.0}]]
}

proc cell_size {cell} {
    load $cell
    select top cell
    lassign [box values] cl cb cr ct
    load lna_top
    return [list [expr {($cr - $cl) / 200.0}] [expr {($ct - $cb) / 200.0}]]
}

# placement, bottom row first
set margin_left 8.0
set margin_bottom 6.0
place lna_bias xbias $margin_left $margin_bottom
lassign [edges xbias] - - bias_right bias_top

set channel 21.0
set stage1_bottom [expr {$bias_top + $channel}]
place lna_stage1 xs1 $margin_left $stage1_bottom
lassign [edges xs1] - - stage1_right stage1_top

# d1 runs straight from stage 1's top into stage 2's left port, so stage 2 sits on that line.
# Stage 2's gain divider reaches further left than that port, above stage 1's top, so
# the cell is placed by the port and stage2_left is the port's edge.
set d1_y [expr {$stage1_top + 2.0}]
set stage2_left [expr {$stage1_right + 10.0}]
lassign [port_offset lna_stage2 d1] d1_offset_x d1_offset_y
place lna_stage2 xs2 [expr {$stage2_left + 0.6 - $d1_offset_x}] [expr {$d1_y - $d1_offset_y}]
lassign [edges xs2] - stage2_bottom stage2_right stage2_top

# det_pair under stage 2 with its output detector input just right of stage 2's rf_out
lassign [port_offset det_pair out_in] out_in_x
set det_left [expr {$stage2_right + 3.0 - $out_in_x}]
place det_pair xdet $det_left [expr {$stage2_bottom - 8.0 - [lindex [cell_size det_pair] 1]}]
lassign [edges xdet] det_left det_bottom det_right det_top

# atest_mux turned a quarter anticlockwise, its inputs on the left facing det_pair
lassign [port_offset atest_mux ref_det] mux_ref_x
place atest_mux xmux [expr {$det_right + 10.0}] [expr {[port_y xdet ref_det] - $mux_ref_x}] 270
lassign [edges xmux] - - mux_right mux_top

# Manhattan run through the given corners, each leg as wide as the run;
# legs overlap by half a width at inner corners and stop at the end points
proc run {layer width args} {
    set half [expr {$width / 2.0}]
    set last [expr {[llength $args] / 2 - 1}]
    for {set i 0} {$i < $last} {incr i} {
        lassign [lrange $args [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        set head [expr {$i > 0 ? $half : 0.0}]
        set tail [expr {$i < $last - 1 ? $half : 0.0}]
        if {$y1 == $y2} {
            if {$x2 < $x1} {lassign [list $x2 $x1 $tail $head] x1 x2 head tail}
            rect $layer [expr {$x1 - $head}] [expr {$y1 - $half}] [expr {$x2 + $tail}] [expr {$y1 + $half}]
        } else {
            if {$y2 < $y1} {lassign [list $y2 $y1 $tail $head] y1 y2 head tail}
            rect $layer [expr {$x1 - $half}] [expr {$y1 - $head}] [expr {$x1 + $half}] [expr {$y2 + $tail}]
        }
    }
}

# internal nets get a label, so that the extraction names them as the schematic does
proc net_label {name layer x y} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
}

# outline
set width [expr {$mux_right + 6.0}]
set height [expr {$stage2_top + 9.0}]
set rail_bottom [expr {$stage2_top + 3.6}]

# channel lanes between the bias block and stage 1
set lane_vb1 [expr {$bias_top + 1.6}]
set lane_vmon [expr {$bias_top + 1.5}]
set lane_vbn [expr {$bias_top + 4.0}]
set lane_vbd [expr {$bias_top + 6.5}]
set lane_tnode [expr {$bias_top + 9.0}]
set lane_g1 [expr {$bias_top + 15.5}]
set lane_vb2 [expr {$stage1_bottom - 2.9}]

# lanes under det_pair, the lowest one turning first on both sides
set under_vdda [expr {$det_bottom - 13.0}]
set under_vmon [expr {$det_bottom - 10.0}]
set under_vbn [expr {$det_bottom - 7.0}]
set under_vbd [expr {$det_bottom - 4.0}]
set left_vmon [expr {$det_left - 7.5}]
set left_vbn [expr {$det_left - 5.5}]
set left_vbd [expr {$det_left - 3.5}]
set right_vbd [expr {$det_right + 1.2}]
set right_vbn [expr {$det_right + 3.2}]
set right_vmon [expr {$det_right + 5.2}]
set right_vdda [expr {$det_right + 7.4}]

# RF: rf_in
set y [port_y xs1 rf_in]
run metal5 2.0 0 $y 5.0 $y
stack 5.0 $y 4 5
run metal4 2.0 5.0 $y [port_x xs1 rf_in] $y
pin rf_in metal5 0 [expr {$y - 1.0}] 1.0 [expr {$y + 1.0}]

# RF: g1 runs west to the L_G pins and dips to metal4 under the vss strap
set g1_x [port_x xs1 g1]
set strap1_right [expr {$g1_x - 4.0}]
set strap1_left [expr {$strap1_right - 15.0}]
set g1_dip [expr {$strap1_left - 2.8}]
run metal4 1.6 $g1_x [port_y xs1 g1] $g1_x $lane_g1 $g1_dip $lane_g1
stack $g1_dip $lane_g1 4 5
run metal5 2.0 $g1_dip $lane_g1 0 $lane_g1
pin g1 metal5 0 [expr {$lane_g1 - 1.0}] 1.0 [expr {$lane_g1 + 1.0}]

# vb1, the other end of L_G
set x [port_x xbias vb1]
run metal4 1.5 $x [port_y xbias vb1] $x $lane_vb1 0 $lane_vb1
pin vb1 metal4 0 [expr {$lane_vb1 - 0.75}] 1.0 [expr {$lane_vb1 + 0.75}]

# RF: d1 straight from stage 1's top into stage 2, and up to the L_D pin under the vdda rail
set x1 [port_x xs1 d1]
lassign [port_box xs2 d1] - left2 - - -
set x2 [expr {$left2 - 1.8}]
run metal4 3.0 $x1 [port_y xs1 d1] $x1 $d1_y
stack $x1 $d1_y 4 5 3.0
run metal5 2.0 $x1 $d1_y $x2 $d1_y
stack $x2 $d1_y 3 5 2.0
run metal3 2.0 $x2 $d1_y [port_x xs2 d1] $d1_y
set under_rail [expr {$rail_bottom - 2.6}]
run metal5 2.0 $x1 $d1_y $x1 $under_rail
stack $x1 $under_rail 4 5 2.0 1.6
run metal4 3.0 $x1 $under_rail $x1 $height
pin d1 metal4 [expr {$x1 - 1.5}] [expr {$height - 1.0}] [expr {$x1 + 1.5}] $height

# RF: d2 up to the L_2 pin under the vdda rail
set x [port_x xs2 d2]
lassign [port_box xs2 d2] - - - - top2
run metal3 3.0 $x [port_y xs2 d2] $x [expr {$top2 + 0.8}]
stack $x [expr {$top2 + 0.8}] 3 4 3.0 1.6
run metal4 3.0 $x [expr {$top2 + 0.8}] $x $height
pin d2 metal4 [expr {$x - 1.5}] [expr {$height - 1.0}] [expr {$x + 1.5}] $height

# RF: rf_out down into det_pair's output detector and up to its pin
set x [port_x xdet out_in]
set out_x [expr {$x + 1.2}]
set y [port_y xs2 rf_out]
run metal4 2.0 [port_x xs2 rf_out] $y $out_x $y
stack $out_x $y 4 5 1.6
set out_y [port_y xdet out_in]
run metal5 1.6 $out_x $y $out_x $out_y
run metal5 1.6 $out_x $y $out_x $height
pin rf_out metal5 [expr {$out_x - 0.8}] [expr {$height - 1.0}] [expr {$out_x + 0.8}] $height
run metal2 0.3 $x $out_y $out_x $out_y
stack $out_x $out_y 2 3 0.6
stack $out_x $out_y 3 4 0.6
stack $out_x $out_y 4 5 1.6

# tnode: down the left margin, along the channel and into the reference detector's input from the west
set y [port_y xs1 tnode]
set tnode_x 2.5
set rise_x [expr {$det_left - 9.5}]
set ref_x [port_x xdet ref_in]
set ref_y [port_y xdet ref_in]
run metal3 1.0 [port_x xs1 tnode] $y 0 $y
run metal3 1.0 $tnode_x $y $tnode_x $lane_tnode $rise_x $lane_tnode $rise_x $ref_y $ref_x $ref_y
stack $ref_x $ref_y 2 3 0.6
pin tnode metal3 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]

# bias lines: vb2 and vbc up through the space under stage 2, then over it on metal5
set x [port_x xbias vb2]
set rise_vb2 [expr {$stage2_left - 5.2}]
set over_vb2 [port_x xs2 vb2]
set turn_vb2 [expr {$stage2_bottom - 13.7}]
run metal4 1.0 $x [port_y xbias vb2] $x $lane_vb2 $rise_vb2 $lane_vb2 $rise_vb2 $turn_vb2 $over_vb2 $turn_vb2
stack $over_vb2 $turn_vb2 4 5 1.6
set land_vb2 [port_y xs2 vb2]
run metal5 1.6 $over_vb2 $turn_vb2 $over_vb2 $land_vb2
stack $over_vb2 $land_vb2 1 5 1.6 1.8
net_label vb2 metal4 $rise_vb2 $lane_vb2

set x [port_x xbias vbc]
set turn_vbc [expr {$turn_vb2 - 4.0}]
set over_vbc [port_x xs2 vbc]
set y [expr {$bias_top + 1.4}]
run metal3 1.0 $x [port_y xbias vbc] $x $y
stack $x $y 3 4 1.0
run metal4 1.0 $x $y $x $turn_vbc $over_vbc $turn_vbc
stack $over_vbc $turn_vbc 4 5 1.6
run metal5 1.6 $over_vbc $turn_vbc $over_vbc [port_y xs2 vbc]
stack $over_vbc [port_y xs2 vbc] 4 5 1.6
net_label vbc metal4 $x $turn_vbc

# vbd, vbn and vmon round the bottom of det_pair
foreach {net lane left under right} [list \
        vmon $lane_vmon $left_vmon $under_vmon $right_vmon \
        vbn $lane_vbn $left_vbn $under_vbn $right_vbn \
        vbd $lane_vbd $left_vbd $under_vbd $right_vbd] {
    set x [port_x xbias $net]
    if {[port_level xbias $net] == 3} {
        run metal3 1.0 $x [port_y xbias $net] $x $lane
        stack $x $lane 3 4 1.0
    }
    run metal4 0.8 $x [port_y xbias $net] $x $lane $left $lane $left $under $right $under
    net_label $net metal4 $left $under
}
set y [port_y xdet vbd]
run metal4 0.8 $right_vbd $under_vbd $right_vbd $y
stack $right_vbd $y 1 4 0.8
run metal1 0.4 $right_vbd $y [port_x xdet vbd] $y
set y [port_y xdet vbn]
run metal4 0.8 $right_vbn $under_vbn $right_vbn $y
stack $right_vbn $y 3 4 0.8
run metal3 0.4 $right_vbn $y [port_x xdet vbn] $y
set y [port_y xmux vmon]
run metal4 0.8 $right_vmon $under_vmon $right_vmon $y
stack $right_vmon $y 2 4 0.8
run metal2 0.3 $right_vmon $y [port_x xmux vmon] $y

# detector outputs into the mux. det_pair's own metal2 tracks run on both sides of
# the ref_det label, so ref_det follows its spine down to the free band between the
# vss and ref_det labels before it crosses the other spines.
set x [port_x xdet ref_det]
set y [expr {([port_y xdet ref_det] + [port_y xdet vss]) / 2.0}]
set ref_riser [expr {[port_x xmux ref_det] - 1.6}]
run metal1 0.4 $x [port_y xdet ref_det] $x $y
stack $x $y 1 2 0.4
run metal2 0.3 $x $y $ref_riser $y
stack $ref_riser $y 2 3 0.5
run metal3 0.4 $ref_riser $y $ref_riser [port_y xmux ref_det]
stack $ref_riser [port_y xmux ref_det] 2 3 0.5
run metal2 0.3 $ref_riser [port_y xmux ref_det] [port_x xmux ref_det] [port_y xmux ref_det]
net_label ref_det metal2 [expr {$det_right + 0.5}] $y
set y [port_y xdet out_det]
set jog [expr {[port_x xmux out_det] - 0.9}]
run metal1 0.4 [port_x xdet out_det] $y $jog $y
stack $jog $y 1 2 0.4
run metal2 0.3 $jog $y $jog [port_y xmux out_det] [port_x xmux out_det] [port_y xmux out_det]
net_label out_det metal1 [expr {$det_right + 0.5}] $y

# vdda: the top rail over both stages, a strap from the bias block up to it,
# and a branch round det_pair's bottom to det_pair and the mux
set rail_left [expr {[port_x xs1 vdda] - 4.0}]
set rail_right [expr {max([port_x xs2 vdda] + 3.0, [port_x xs2 d2] + 7.0)}]
rect metal5 $rail_left $rail_bottom $rail_right $height
pin vdda metal5 $rail_left [expr {$height - 1.0}] $rail_right $height
set x [port_x xs1 vdda]
run metal2 1.6 $x [port_y xs1 vdda] $x [expr {$rail_bottom + 1.6}]
stack $x [expr {$rail_bottom + 1.6}] 2 5 2.0
set x [port_x xs2 vdda]
run metal4 1.6 $x [port_y xs2 vdda] $x [expr {$rail_bottom + 1.6}]
stack $x [expr {$rail_bottom + 1.6}] 4 5 1.6
set bias_vdda_x [port_x xbias vdda]
set bias_vdda_y [port_y xbias vdda]
stack $bias_vdda_x $bias_vdda_y 3 5 3.0
run metal5 3.0 $bias_vdda_x $bias_vdda_y $bias_vdda_x $rail_bottom
set down_vdda [expr {$det_left - 1.5}]
run metal5 2.0 $bias_vdda_x $bias_vdda_y $down_vdda $bias_vdda_y $down_vdda $under_vdda $right_vdda $under_vdda $right_vdda [expr {$mux_top + 2.2}] [port_x xmux vdda] [expr {$mux_top + 2.2}]
set x [port_x xmux vdda]
run metal2 0.6 $x [port_y xmux vdda] $x [expr {$mux_top + 2.2}]
stack $x [expr {$mux_top + 2.2}] 2 5 2.0
set y [port_y xdet vdda]
stack [port_x xdet vdda] $y 1 2 0.4
run metal2 0.3 [port_x xdet vdda] $y $right_vdda $y
stack $right_vdda $y 2 5 1.6

# vss: straps from both stages' source connections down to the bottom rail on metal5,
# and a strap up the right edge to det_pair and the mux
set rail_top 4.0
rect metal5 0 0 $width $rail_top
pin vss metal5 0 0 $width 1.0
set y [expr {$stage1_bottom - 1.6}]
rect metal1 $strap1_left $y $strap1_right [expr {$stage1_bottom + 0.5}]
stack [expr {($strap1_left + $strap1_right) / 2.0}] $y 1 5 15.0 2.4
rect metal5 $strap1_left 0 $strap1_right $y

set strap2_left [expr {$stage2_left + 2.0}]
set strap2_right [expr {$strap2_left + 15.0}]
set sheet_right [expr {$over_vb2 - 3.2}]
set y [expr {$stage2_bottom - 2.4}]
rect metal3 $strap2_left $y $sheet_right [expr {$stage2_bottom + 0.6}]
stack [expr {($strap2_left + $sheet_right) / 2.0}] $y 3 5 [expr {$sheet_right - $strap2_left}] 2.4
rect metal5 $strap2_left 0 $strap2_right $y

set strap_right_x [expr {$width - 3.0}]
rect metal5 [expr {$strap_right_x - 2.0}] 0 [expr {$strap_right_x + 2.0}] [expr {[port_y xmux vss] + 1.0}]
run metal2 0.6 [port_x xmux vss] [port_y xmux vss] $strap_right_x [port_y xmux vss]
stack $strap_right_x [port_y xmux vss] 2 5 1.6 2.0
set y [port_y xdet vss]
stack [port_x xdet vss] $y 1 2 0.4
run metal2 0.4 [port_x xdet vss] $y $strap_right_x $y
stack $strap_right_x $y 2 5 1.6 2.0

# the bias block's vss corner down the left margin
set x [expr {$margin_left - 4.0}]
run metal3 2.0 [port_x xbias vss] [port_y xbias vss] $x [port_y xbias vss] $x 2.0
stack $x 2.0 3 5 2.4 2.4

# controls: short runs to pins on the nearest edge
set x [port_x xbias lna_off]
run metal3 1.0 $x [port_y xbias lna_off] $x 0
pin lna_off metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
set x [port_x xs1 tnode_free]
run metal2 0.4 $x [port_y xs1 tnode_free] $x $height
pin tnode_free metal2 [expr {$x - 0.2}] [expr {$height - 1.0}] [expr {$x + 0.2}] $height
set x [port_x xs2 gain_lo]
run metal2 0.3 $x [port_y xs2 gain_lo] $x $height
pin gain_lo metal2 [expr {$x - 0.15}] [expr {$height - 1.0}] [expr {$x + 0.15}] $height
foreach net {sel_bias sel_ref sel_out atest_dis} {
    set y [port_y xmux $net]
    run metal2 0.3 [port_x xmux $net] $y $width $y
    pin $net metal2 [expr {$width - 1.0}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}
set y [port_y xdet det_on]
run metal3 0.4 [port_x xdet det_on] $y $width $y
pin det_on metal3 [expr {$width - 1.0}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]
set x [port_x xmux atest]
set y [expr {$mux_top + 5.0}]
run metal3 0.8 $x [port_y xmux atest] $x $y $width $y
pin atest metal3 [expr {$width - 1.0}] [expr {$y - 0.4}] $width [expr {$y + 0.4}]

# substrate ties: a row in the channel and one along the bottom rail
proc tap_row {x1 x2 y} {
    rect psubdiff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}
# The channel's tie row runs under tnode, and a vss metal4 strip covers both, so
# tnode's run is screened from g1 above it. tnode crosses g1 once, in the left
# margin, under a vss plate, and a vss strap runs between its descent and stage 1.
set shield_left 1.0
set shield_right [expr {[port_x xbias vb2] - 3.0}]
set tie_y [expr {$lane_tnode - 2.0}]
tap_row $shield_left $shield_right $tie_y
for {set x [expr {$shield_left + 6.0}]} {$x < $shield_right - 2.0} {set x [expr {$x + 12.0}]} {
    stack $x $tie_y 1 4 0.8 1.0
}
rect metal4 $shield_left [expr {$tie_y - 0.5}] $shield_right [expr {$lane_tnode + 1.5}]
stack [expr {($strap1_left + $strap1_right) / 2.0}] [expr {$lane_tnode - 0.5}] 4 5 3.0 1.6
set strap_x [expr {$margin_left - 2.0}]
rect metal4 $shield_left [expr {$lane_tnode + 1.0}] [expr {$strap_x + 0.5}] [expr {$lane_g1 + 2.0}]
run metal3 1.0 $strap_x [expr {$lane_tnode + 2.0}] $strap_x [expr {[port_y xs1 tnode] - 3.0}]
stack $strap_x [expr {$lane_tnode + 2.0}] 3 4 1.0
tap_row 2.0 [expr {$width - 2.0}] 2.0
for {set x 12.0} {$x < $width - 6.0} {set x [expr {$x + 20.0}]} {
    stack $x 2.0 1 5 1.6 1.6
}

select top cell
puts "lna_top bbox [box values]"
foreach use {xbias xs1 xs2 xdet xmux} {
    puts "$use [edges $use]"
}
gds write lna_top
quit -noprompt
