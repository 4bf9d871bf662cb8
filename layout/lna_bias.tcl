# lna_bias: reference, mirrors and replicas below, bypass capacitors on top, ports on the top edge

# a saved lna_bias.mag here would name generated cells that were never saved
file delete -force lna_bias.mag
load lna_bias -force
snap internal
drc off

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# kit device with the generator's cursor at x y
proc gen {name device x y args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::$device $name {*}$args
}

# contacts centred on x y
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.22}] [expr {$y - 0.2}] [expr {$x + 0.22}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc mcon_bar {x1 y1 x2 y2} {
    rect li $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 0.1}] [expr {($y1 + $y2) / 2 - 0.085}] [expr {$x2 - 0.1}] [expr {($y1 + $y2) / 2 + 0.085}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Every net that joins parts runs on a metal3 bus in the band between the
# device row and the pfet rows. A terminal reaches its bus on a metal2 stub.
# The nets of the pfet rows come first, so the rows' stubs never cross a
# stub from the device row.
set upper_nets {vp vc vb1x vn vq vb2r vbc vmon}
set bus_nets [concat $upper_nets {vdda vb1r vb1 vb1g vb1w src sun off en lna_off vb2 sc vr vbd vbn}]
set bus_top 42.4
set index 0
foreach net $bus_nets {
    set bus_y($net) [expr {$bus_top - 0.7 * $index}]
    set bus_lo($net) 1e9
    set bus_hi($net) -1e9
    incr index
}
set stubs {}

proc stub_m2 {net x y} {
    global bus_y bus_lo bus_hi stubs
    set target $bus_y($net)
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $target
    via2 $x $target
    set bus_lo($net) [expr {min($bus_lo($net), $x)}]
    set bus_hi($net) [expr {max($bus_hi($net), $x)}]
    lappend stubs [list $net $x [expr {min($y, $target)}] [expr {max($y, $target)}]]
}
proc stub {net x y} {
    via1 $x $y
    stub_m2 $net $x $y
}
# a stub that first steps sideways on metal2, clear of a neighbouring strip
proc jog_stub {net x y dx} {
    via1 $x $y
    rect metal2 $x [expr {$y - 0.13}] [expr {$x + $dx}] [expr {$y + 0.13}]
    stub_m2 $net [expr {$x + $dx}] $y
}

# outline
set width 167.0
set height 118.6

# pfet rows
# Row A holds the seven mirrors on vp, row B MPF and MPFX on vc. Each row is
# one generated device of 4 um by 1 um fingers: a dummy at each end and units
# of two fingers around one drain strip. Row B is shifted by one strip, so its
# drain stubs pass down over row A's sources. The sources of both rows meet on
# a vdda bar with the well taps between the rows.
set xa 4.5
set ya 43.1
set xb [expr {$xa + 1.29}]
set yb [expr {$ya + 5.59}]
proc strip_x {x0 k} { return [expr {$x0 + 0.325 + 1.29 * $k}] }
proc pad_x {x0 j} { return [expr {$x0 + 0.97 + 1.29 * $j}] }

# unit order, mirrored about the centre; MPB beside MP1's odd unit
set half_a {MPM MP1 MP2 MPC MP1 MPM MP2 MP1 MPC MPM MP2 MP1 MPC MPM MP2 MP1}
set units_a [concat $half_a {MPA MPB MP1 MPQ} [lreverse $half_a]]
set drain_a [dict create MPA vn MPB vp MP1 vb1x MP2 vb2r MPC vbc MPM vmon MPQ vq]
set units_b {}
for {set u 0} {$u < 36} {incr u} {
    lappend units_b [expr {$u in {3 10 16 19 25 32} ? "MPF" : "MPFX"}]
}
set last_a [expr {2 * [llength $units_a] + 2}]
set last_b [expr {2 * [llength $units_b] + 2}]

gen xrowa sky130_fd_pr__pfet_01v8 $xa $ya w 4 l 1 nf $last_a guard 0 topc 0
gen xrowb sky130_fd_pr__pfet_01v8_lvt $xb $yb w 4 l 1 nf $last_b guard 0 botc 0

# row A: sources up to the vdda bar, drains down to their buses, MPB onto the vp bar
set bar_low [expr {$ya + 4.9}]
set bar_high [expr {$ya + 5.5}]
for {set k 0} {$k <= $last_a} {incr k} {
    set x [strip_x $xa $k]
    if {$k % 2 == 1 || $k == 0 || $k == $last_a} {
        rect metal1 [expr {$x - 0.115}] [expr {$ya + 4.4}] [expr {$x + 0.115}] $bar_low
        continue
    }
    set unit [lindex $units_a [expr {$k / 2 - 1}]]
    if {$unit eq "MPB"} {
        rect metal1 [expr {$x - 0.115}] [expr {$ya + 0.2}] [expr {$x + 0.115}] [expr {$ya + 0.6}]
    } else {
        stub [dict get $drain_a $unit] $x [expr {$ya + 0.8}]
    }
}
rect metal1 [expr {[pad_x $xa 1] - 0.48}] [expr {$ya - 0.2}] [expr {[pad_x $xa [expr {$last_a - 2}]] + 0.48}] [expr {$ya + 0.295}]
stub vp [pad_x $xa [llength $units_a]] [expr {$ya + 0.05}]
# dummy gates to their outer strips
rect metal1 [expr {[strip_x $xa 0] - 0.115}] [expr {$ya + 0.065}] [expr {[pad_x $xa 0] - 0.37}] [expr {$ya + 0.6}]
rect metal1 [expr {[pad_x $xa [expr {$last_a - 1}]] + 0.37}] [expr {$ya + 0.065}] [expr {[strip_x $xa $last_a] + 0.115}] [expr {$ya + 0.6}]

# row B: sources down to the vdda bar, MPFX drains down to vb1x, MPF onto the vc bar
for {set k 0} {$k <= $last_b} {incr k} {
    set x [strip_x $xb $k]
    if {$k % 2 == 1 || $k == 0 || $k == $last_b} {
        rect metal1 [expr {$x - 0.115}] $bar_high [expr {$x + 0.115}] [expr {$yb + 0.6}]
        continue
    }
    set unit [lindex $units_b [expr {$k / 2 - 1}]]
    if {$unit eq "MPF"} {
        rect metal1 [expr {$x - 0.115}] [expr {$yb + 4.0}] [expr {$x + 0.115}] [expr {$yb + 4.6}]
    } else {
        stub vb1x $x [expr {$yb + 0.7}]
    }
}
rect metal1 [expr {[pad_x $xb 1] - 0.48}] [expr {$yb + 4.515}] [expr {[pad_x $xb [expr {$last_b - 2}]] + 0.48}] [expr {$yb + 5.0}]
stub vc [pad_x $xb [llength $units_b]] [expr {$yb + 4.8}]
rect metal1 [expr {[strip_x $xb 0] - 0.115}] [expr {$yb + 4.2}] [expr {[pad_x $xb 0] - 0.37}] [expr {$yb + 4.745}]
rect metal1 [expr {[pad_x $xb [expr {$last_b - 1}]] + 0.37}] [expr {$yb + 4.2}] [expr {[strip_x $xb $last_b] + 0.115}] [expr {$yb + 4.745}]

# shared well, its taps and the vdda bar out to the rail
set rows_end [expr {max([strip_x $xa $last_a], [strip_x $xb $last_b]) + 0.325}]
rect nwell $xa $ya [expr {$rows_end + 0.18}] [expr {$yb + 4.815}]
rect nsd [expr {$xa + 0.5}] [expr {$ya + 5.0}] [expr {$rows_end - 0.33}] [expr {$ya + 5.4}]
rect nsc [expr {$xa + 0.6}] [expr {$ya + 5.115}] [expr {$rows_end - 0.43}] [expr {$ya + 5.285}]
mcon_bar [expr {$xa + 0.5}] [expr {$ya + 5.0}] [expr {$rows_end - 0.33}] [expr {$ya + 5.4}]
rect metal1 $xa $bar_low [expr {$width - 1.0}] $bar_high
rect metal2 [expr {$width - 2.6}] $bar_low [expr {$width - 1.0}] $bar_high
rect via1 [expr {$width - 2.5}] [expr {$bar_low + 0.15}] [expr {$width - 1.1}] [expr {$bar_high - 0.15}]
rect via2 [expr {$width - 2.5}] [expr {$bar_low + 0.15}] [expr {$width - 1.1}] [expr {$bar_high - 0.15}]

# device row
# nfets and pfets have their gate contacts on top only, so sources drop
# straight to the vss rail (nfets) or to the well tap (pfets). Resistors stand
# on the same line. Parts tied to the pfet rows' nets sit right of the rows.
set y_n 2.0
set y_r 1.8
set y_p 2.8
set rail_top 1.0

proc to_rail {x y} {
    global rail_top
    rect metal1 [expr {$x - 0.115}] [expr {$rail_top - 0.3}] [expr {$x + 0.115}] $y
}

# nfet: strip k at x + 0.145 + k (l + 0.29), gate pads above the strips
proc nfet {name x w l nf {model nfet_01v8}} {
    global y_n
    gen $name sky130_fd_pr__$model $x $y_n w $w l $l nf $nf guard 0 botc 0
}
proc n_strip {x l k} { return [expr {$x + 0.145 + $k * ($l + 0.29)}] }
proc n_pad {x l j} { return [expr {$x + 0.29 + $j * ($l + 0.29) + $l / 2.0}] }
proc n_pad_y {w} { global y_n; return [expr {$y_n + $w + 0.405}] }

proc p_strip {x l k} { return [expr {$x + 0.325 + $k * ($l + 0.29)}] }
proc p_pad {x l j} { return [expr {$x + 0.47 + $j * ($l + 0.29) + $l / 2.0}] }
proc p_pad_y {w} { global y_p; return [expr {$y_p + $w + 0.63}] }

# one-finger device of 0.15 um: drain steps right onto its stub, gate rises from its pad
proc short_nfet {name x w drain gate {source vss}} {
    global y_n
    nfet $name $x $w 0.15 1
    set pad_y [n_pad_y $w]
    set gate_x [n_pad $x 0.15 0]
    rect metal1 [expr {$gate_x - 0.13}] [expr {$pad_y - 0.115}] [expr {$gate_x + 0.13}] [expr {$pad_y + 0.8}]
    stub $gate $gate_x [expr {$pad_y + 0.6}]
    if {$drain ne ""} {
        jog_stub $drain [n_strip $x 0.15 1] [expr {$y_n + 0.13 + $w / 2.0}] 0.6
    }
    if {$source eq "vss"} {
        to_rail [n_strip $x 0.15 0] [expr {$y_n + 0.5}]
    }
}
proc short_pfet {name x w drain gate} {
    global y_p
    gen $name sky130_fd_pr__pfet_01v8 $x $y_p w $w l 0.15 nf 1 guard 0 botc 0
    set pad_y [p_pad_y $w]
    set gate_x [p_pad $x 0.15 0]
    rect metal1 [expr {$gate_x - 0.13}] [expr {$pad_y - 0.115}] [expr {$gate_x + 0.13}] [expr {$pad_y + 0.8}]
    stub $gate $gate_x [expr {$pad_y + 0.6}]
    jog_stub $drain [p_strip $x 0.15 1] [expr {$y_p + 0.31 + $w / 2.0}] 0.6
    rect metal1 [expr {[p_strip $x 0.15 0] - 0.115}] 2.2 [expr {[p_strip $x 0.15 0] + 0.115}] [expr {$y_p + 0.5}]
}
# one-finger device of 1 um or more with its source on vss
proc long_nfet {name x w l drain gate} {
    global y_n
    nfet $name $x $w $l 1
    to_rail [n_strip $x $l 0] [expr {$y_n + 0.5}]
    set pad_y [n_pad_y $w]
    stub $gate [expr {[n_pad $x $l 0] - 0.1}] $pad_y
    stub $drain [n_strip $x $l 1] [expr {$y_n + 0.13 + $w / 2.0}]
}
# diode: drain strip bridged to the gate pad
proc diode_nfet {name x w l net} {
    global y_n
    nfet $name $x $w $l 1
    to_rail [n_strip $x $l 0] [expr {$y_n + 0.5}]
    set pad_y [n_pad_y $w]
    set drain_x [n_strip $x $l 1]
    rect metal1 [expr {$drain_x - 0.35}] [expr {$y_n + $w}] [expr {$drain_x + 0.115}] [expr {$pad_y + 0.115}]
    stub $net [expr {[n_pad $x $l 0] - 0.1}] $pad_y
}

# poly resistor strips, centre of strip i at x + 0.175 + 0.83 i; heads 2.1 um long
proc res_x {x i} { return [expr {$x + 0.175 + 0.83 * $i}] }
# A chain of an odd number of strips: top of the first to the bottom of the last.
proc chain {name x count length top bottom} {
    global y_r
    gen $name sky130_fd_pr__res_high_po_0p35 $x $y_r l $length nx $count guard 0
    set head_top [expr {$y_r + $length + 4.13}]
    for {set i 0} {$i < $count - 1} {incr i} {
        set x1 [expr {[res_x $x $i] - 0.125}]
        set x2 [expr {[res_x $x [expr {$i + 1}]] + 0.125}]
        if {$i % 2 == 0} {
            rect metal1 $x1 [expr {$y_r + 0.03}] $x2 [expr {$y_r + 0.5}]
        } else {
            rect metal1 $x1 [expr {$head_top - 0.47}] $x2 $head_top
        }
    }
    if {$top ne ""} {
        stub $top [res_x $x 0] [expr {$head_top - 1.0}]
    }
    set last [res_x $x [expr {$count - 1}]]
    if {$bottom eq "vss"} {
        to_rail $last [expr {$y_r + 0.5}]
    } else {
        stub $bottom $last [expr {$y_r + 1.2}]
    }
}
# a single strip with both ends on buses
proc resistor {name x length top bottom} {
    global y_r
    gen $name sky130_fd_pr__res_high_po_0p35 $x $y_r l $length guard 0
    set centre [res_x $x 0]
    stub $top $centre [expr {$y_r + $length + 3.1}]
    if {$bottom eq "vss"} {
        to_rail $centre [expr {$y_r + 0.5}]
    } else {
        jog_stub $bottom $centre [expr {$y_r + 1.0}] 0.7
    }
}

# MD and RD: the detector diode and its lift resistor, joined in metal1
set x 4.5
nfet xmd $x 8 8 2
to_rail [n_strip $x 8 0] [expr {$y_n + 0.5}]
to_rail [n_strip $x 8 2] [expr {$y_n + 0.5}]
set pad_y [n_pad_y 8]
rect metal1 [expr {$x + 0.31}] [expr {$pad_y - 0.115}] [expr {$x + 16.56}] [expr {$pad_y + 0.3}]
rect metal1 [expr {[n_strip $x 8 1] - 0.115}] [expr {$y_n + 7.9}] [expr {[n_strip $x 8 1] + 0.115}] $pad_y
set rd_x [expr {$x + 18.0}]
rect metal1 [expr {$x + 15.5}] [expr {$pad_y - 0.115}] [expr {$x + 16.0}] [expr {$y_r + 10.1 + 3.2}]
rect metal1 [expr {$x + 15.5}] [expr {$y_r + 10.1 + 2.7}] [expr {$rd_x + 0.3}] [expr {$y_r + 10.1 + 3.2}]
gen xrd sky130_fd_pr__res_high_po_0p35 $rd_x $y_r l 10.1 guard 0
jog_stub vbd [res_x $rd_x 0] [expr {$y_r + 1.0}] 0.7

# detector bias feeds and the vb1 loop resistors
chain xrpd 25.5 5 18.82 vdda vbd
chain xrpn 31.0 7 19.31 vdda vbn
diode_nfet xmn 38.0 2 2 vbn
chain xrz 42.0 5 18.22 vb1r vss
resistor xrb1 47.0 4.1 vb1r vb1
short_nfet xmo1 49.5 4 vb1 off
# RV: two strips, both ends at the bottom
gen xrv sky130_fd_pr__res_high_po_0p35 52.5 $y_r l 19.01 nx 2 guard 0
rect metal1 [expr {[res_x 52.5 0] - 0.125}] [expr {$y_r + 19.01 + 3.66}] [expr {[res_x 52.5 1] + 0.125}] [expr {$y_r + 19.01 + 4.13}]
stub vb1w [res_x 52.5 0] [expr {$y_r + 1.2}]
stub vb1g [res_x 52.5 1] [expr {$y_r + 1.2}]

resistor xrref 55.5 8.4 src vss
short_nfet xmo2 57.5 4 vb2 off
resistor xrc 60.5 6.4 sc vss
resistor xrq 62.5 14 vr vss
short_nfet xmi1n 64.5 1 en lna_off
short_nfet xmi2n 67.0 1 off en

# n-well from x1 to x2 over the short pfets, its tap bar along the bottom
proc tapped_well {x1 x2} {
    global y_p
    rect nwell $x1 1.6 $x2 [expr {$y_p + 6.0}]
    rect nsd [expr {$x1 + 0.4}] 2.0 [expr {$x2 - 0.4}] 2.4
    rect nsc [expr {$x1 + 0.5}] 2.115 [expr {$x2 - 0.5}] 2.285
    mcon_bar [expr {$x1 + 0.4}] 2.0 [expr {$x2 - 0.4}] 2.4
    rect metal1 [expr {$x1 + 0.4}] 1.95 [expr {$x2 - 0.4}] 2.45
}

# pfets on vdda in one well, tap along its bottom
set well_x1 70.0
set well_x2 92.5
tapped_well $well_x1 $well_x2
stub vdda [expr {$well_x1 + 0.7}] 2.2
short_pfet xmi1p 71.5 2 en lna_off
short_pfet xmi2p 74.0 2 off en

# MDV, diode on vb1w
set x 76.5
gen xmdv sky130_fd_pr__pfet_01v8 $x $y_p w 4 l 0.5 nf 4 guard 0 botc 0
set pad_y [p_pad_y 4]
rect metal1 [expr {$x + 0.49}] [expr {$pad_y - 0.115}] [expr {$x + 4.2}] [expr {$pad_y + 0.25}]
foreach k {0 2 4} {
    rect metal1 [expr {[p_strip $x 0.5 $k] - 0.115}] 2.2 [expr {[p_strip $x 0.5 $k] + 0.115}] [expr {$y_p + 0.5}]
}
foreach k {1 3} {
    rect metal1 [expr {[p_strip $x 0.5 $k] - 0.115}] [expr {$y_p + 4.0}] [expr {[p_strip $x 0.5 $k] + 0.115}] $pad_y
}
stub vb1w [expr {$x + 4.0}] $pad_y

# MSP, the start-up pull-up, gate to the vss rail
set x 81.0
gen xmsp sky130_fd_pr__pfet_01v8 $x $y_p w 0.42 l 10 nf 1 guard 0 botc 0
rect metal1 [expr {[p_strip $x 10 0] - 0.115}] 2.2 [expr {[p_strip $x 10 0] + 0.115}] [expr {$y_p + 0.5}]
jog_stub sun [p_strip $x 10 1] [expr {$y_p + 0.52}] 0.6
set gate_x [p_pad $x 10 0]
via1 $gate_x [p_pad_y 0.42]
rect metal2 [expr {$gate_x - 0.13}] 0.5 [expr {$gate_x + 0.13}] [p_pad_y 0.42]
via1 $gate_x 0.5

# parts on the pfet rows' nets, right of the rows
diode_nfet xmna 104.0 2 1 vn

# MNB: 4x MNA with its source on RREF, drains on vp
set x 108.0
nfet xmnb $x 2 1 4
set pad_y [n_pad_y 2]
rect metal1 [expr {$x + 0.31}] [expr {$pad_y - 0.115}] [expr {$x + 5.14}] [expr {$pad_y + 0.2}]
stub vn [n_strip $x 1 2] [expr {$pad_y + 0.1}]
stub vp [n_strip $x 1 1] [expr {$y_n + 1.13}]
stub vp [n_strip $x 1 3] [expr {$y_n + 1.13}]
rect metal1 [expr {$x - 0.9}] 1.4 [expr {$x + 5.6}] 1.75
foreach k {0 2 4} {
    rect metal1 [expr {[n_strip $x 1 $k] - 0.115}] 1.5 [expr {[n_strip $x 1 $k] + 0.115}] [expr {$y_n + 0.5}]
}
stub src [expr {$x - 0.6}] 1.575

long_nfet xmnv 115.0 2 1 vb1g vn
long_nfet xmsd 118.0 2 1 sun vn
long_nfet xmsi 121.0 1 1 vp sun
short_nfet xmr1 124.0 5 vb1x vb1r
resistor xrb2 126.5 9.1 vb2r vb2

# MR2 and MR3, the stage 2 replica, joined at s2r below the strips
set x2 129.0
set x3 [expr {$x2 + 1.3}]
short_nfet xmr2 $x2 1.35 "" vb2r
short_nfet xmr3 $x3 3.1 vb2r vbc s2r
rect metal1 [expr {[n_strip $x2 0.15 1] - 0.115}] 1.4 [expr {[n_strip $x3 0.15 0] + 0.115}] 1.75
rect metal1 [expr {[n_strip $x2 0.15 1] - 0.115}] 1.5 [expr {[n_strip $x2 0.15 1] + 0.115}] [expr {$y_n + 0.5}]
rect metal1 [expr {[n_strip $x3 0.15 0] - 0.115}] 1.5 [expr {[n_strip $x3 0.15 0] + 0.115}] [expr {$y_n + 0.5}]

# MC: diode on vbc with its source on RC
set x 133.5
nfet xmc $x 1.9 0.15 1
set pad_y [n_pad_y 1.9]
set gate_x [n_pad $x 0.15 0]
rect metal1 [expr {[n_strip $x 0.15 1] - 0.115}] [expr {$y_n + 1.9}] [expr {[n_strip $x 0.15 1] + 0.115}] [expr {$pad_y + 0.115}]
rect metal1 [expr {$gate_x - 0.13}] [expr {$pad_y - 0.115}] [expr {$gate_x + 0.13}] [expr {$pad_y + 0.8}]
stub vbc $gate_x [expr {$pad_y + 0.6}]
jog_stub sc [n_strip $x 0.15 0] [expr {$y_n + 1.08}] -0.65
resistor xrm 135.5 6.6 vmon vss

# MQ and MF, the temperature-flat feed; MQ has a dummy finger at each end
set x 138.0
nfet xmq $x 5 1 6 nfet_01v8_lvt
set pad_y [n_pad_y 5]
rect metal1 [expr {[n_pad $x 1 1] - 0.48}] [expr {$pad_y - 0.115}] [expr {[n_pad $x 1 4] + 0.48}] [expr {$pad_y + 0.2}]
stub vr [n_strip $x 1 3] [expr {$pad_y + 0.1}]
stub vq [n_strip $x 1 2] [expr {$y_n + 2.6}]
stub vq [n_strip $x 1 4] [expr {$y_n + 2.6}]
foreach k {0 1 3 5 6} {
    to_rail [n_strip $x 1 $k] [expr {$y_n + 0.5}]
}
rect metal1 [expr {[n_strip $x 1 0] - 0.115}] [expr {$y_n + 5.0}] [expr {[n_pad $x 1 0] - 0.19}] [expr {$pad_y + 0.115}]
rect metal1 [expr {[n_pad $x 1 5] + 0.19}] [expr {$y_n + 5.0}] [expr {[n_strip $x 1 6] + 0.115}] [expr {$pad_y + 0.115}]
set x 148.0
nfet xmf $x 5 0.5 2 nfet_01v8_lvt
set pad_y [n_pad_y 5]
rect metal1 [expr {$x + 0.31}] [expr {$pad_y - 0.115}] [expr {$x + 2.6}] [expr {$pad_y + 0.2}]
stub vq [expr {$x + 2.4}] $pad_y
stub vc [n_strip $x 0.5 1] [expr {$y_n + 2.6}]
rect metal1 [expr {$x - 0.9}] 1.4 [expr {$x + 1.84}] 1.75
foreach k {0 2} {
    rect metal1 [expr {[n_strip $x 0.5 $k] - 0.115}] 1.5 [expr {[n_strip $x 0.5 $k] + 0.115}] [expr {$y_n + 0.5}]
}
stub vr [expr {$x - 0.6}] 1.575

# MA in its own well on vb1x
set well_x1 152.5
set well_x2 160.0
set x 154.0
tapped_well $well_x1 $well_x2
gen xma sky130_fd_pr__pfet_01v8 $x $y_p w 4 l 0.5 nf 4 guard 0 botc 0
set pad_y [p_pad_y 4]
rect metal1 [expr {$x + 0.49}] [expr {$pad_y - 0.115}] [expr {$x + 4.2}] [expr {$pad_y + 0.25}]
foreach k {0 2 4} {
    rect metal1 [expr {[p_strip $x 0.5 $k] - 0.115}] 2.2 [expr {[p_strip $x 0.5 $k] + 0.115}] [expr {$y_p + 0.5}]
}
foreach k {1 3} {
    stub vb1r [p_strip $x 0.5 $k] [expr {$y_p + 1.3}]
}
stub vb1g [expr {$x + 4.0}] $pad_y
stub vb1x [expr {$well_x1 + 0.8}] 2.2

# bypass capacitors
# Each array is generated at the origin and moved; the top plates are joined by
# a metal4 bar above the array, and every bottom plate is one metal3 sheet on vss.
proc mim {name x y w l nx ny} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx $nx ny $ny
    select cell $name
    lassign [box values] left bottom
    move to [format %.3fum $x] [format %.3fum $y]
    select clear
    set pitch_x [expr {$w + 3.06}]
    set array_w [expr {$nx * $w + ($nx - 1) * 3.06 + 1.86}]
    set array_h [expr {$ny * $l + ($ny - 1) * 1.6 + 0.4 + ($nx * $ny > 1 ? 1.2 : 0)}]
    set margin [expr {$nx * $ny > 1 ? 0.6 : 0.0}]
    rect metal3 $x [expr {$y + $margin}] [expr {$x + $array_w}] [expr {$y + $array_h - $margin}]
    set top [expr {$y + $array_h}]
    for {set i 0} {$i < $nx} {incr i} {
        set left [expr {$x + 0.395 + $i * $pitch_x}]
        rect metal4 $left [expr {$top - 1.0}] [expr {$left + $w - 0.39}] [expr {$top + 0.4}]
    }
    rect metal4 [expr {$x + 0.395}] [expr {$top + 0.4}] [expr {$x + $array_w - 1.0}] [expr {$top + 1.4}]
    return [list [expr {$x + $array_w}] $top]
}

set mim_y 55.5
lassign [mim xcb1 3.8 $mim_y 30 28 3 2] cb1_right cb1_top
rect metal3 2.0 [expr {$mim_y + 0.6}] 3.8 [expr {$cb1_top - 0.6}]
lassign [mim xcb2 104.0 [expr {$cb1_top - 53.2}] 30 25 1 2] cb2_right cb2_top
lassign [mim xcd 138.0 [expr {$cb1_top - 22.4}] 22 22 1 1] cd_right cd_top
rect metal3 $cb1_right [expr {$cb1_top - 20.0}] 104.0 [expr {$cb1_top - 0.6}]
rect metal3 $cb2_right [expr {$cb1_top - 20.0}] 138.0 [expr {$cb1_top - 0.6}]

# top plates down to their buses: metal4 beside each array, then a via stack
proc plate_drop {net x y_top y_via} {
    rect metal4 [expr {$x - 0.4}] $y_via [expr {$x + 0.4}] $y_top
    via3 $x $y_via
    via2 $x $y_via
    stub_m2 $net $x $y_via
}
rect metal4 [expr {$cb1_right - 1.0}] [expr {$cb1_top + 0.4}] 103.2 [expr {$cb1_top + 1.4}]
plate_drop vb1 102.8 [expr {$cb1_top + 1.4}] [expr {$mim_y - 1.0}]
rect metal4 [expr {$cb2_right - 1.0}] [expr {$cb2_top + 0.4}] 137.0 [expr {$cb2_top + 1.4}]
plate_drop vb2 136.6 [expr {$cb2_top + 1.4}] [expr {$cb1_top - 55.0}]
rect metal4 [expr {$cd_right - 1.0}] [expr {$cd_top + 0.4}] 163.0 [expr {$cd_top + 1.4}]
plate_drop vbd 162.6 [expr {$cd_top + 1.4}] [expr {$cb1_top - 24.0}]

# ports
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}
# pads on metal3 at the top edge, reached by stubs under the plates
proc rise {net x} {
    global height bus_y bus_lo bus_hi stubs
    set y [expr {$height - 0.9}]
    rect metal2 [expr {$x - 0.13}] $bus_y($net) [expr {$x + 0.13}] $y
    via2 $x $bus_y($net)
    via2 $x $y
    set bus_lo($net) [expr {min($bus_lo($net), $x)}]
    set bus_hi($net) [expr {max($bus_hi($net), $x)}]
    lappend stubs [list $net $x $bus_y($net) $y]
    pin $net metal3 [expr {$x - 0.75}] [expr {$height - 1.6}] [expr {$x + 0.75}] $height
}
pin vb1 metal4 8.0 [expr {$cb1_top + 0.4}] 10.0 $height
pin vb2 metal4 108.0 [expr {$cb2_top + 0.4}] 110.0 $height
rise vbc 130.0
pin vbd metal4 140.0 [expr {$cd_top + 0.4}] 142.0 $height
rise vbn 151.5
rise vmon 156.0
pin vss metal3 0.0 [expr {$height - 3.0}] 3.0 $height
pin vdda metal3 [expr {$width - 3.0}] [expr {$height - 3.0}] $width $height

# lna_off from the bottom edge
set x 69.5
via2 $x 0.6
rect metal2 [expr {$x - 0.13}] 0.6 [expr {$x + 0.13}] $bus_y(lna_off)
via2 $x $bus_y(lna_off)
set bus_lo(lna_off) [expr {min($bus_lo(lna_off), $x)}]
lappend stubs [list lna_off $x 0.6 $bus_y(lna_off)]
pin lna_off metal3 [expr {$x - 0.75}] 0.0 [expr {$x + 0.75}] 1.2

# buses; vdda runs on to the rail
foreach net $bus_nets {
    set y $bus_y($net)
    set right $bus_hi($net)
    if {$net eq "vdda"} {set right [expr {$width - 1.0}]}
    rect metal3 [expr {$bus_lo($net) - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
}

# Stubs of different nets closer than their via pads allow would short.
for {set i 0} {$i < [llength $stubs]} {incr i} {
    lassign [lindex $stubs $i] net_a x_a low_a high_a
    for {set j [expr {$i + 1}]} {$j < [llength $stubs]} {incr j} {
        lassign [lindex $stubs $j] net_b x_b low_b high_b
        if {$net_a ne $net_b && abs($x_a - $x_b) < 0.5 && $low_a < $high_b + 0.3 && $low_b < $high_a + 0.3} {
            puts "stub clash: $net_a and $net_b at x $x_a"
        }
    }
}

# rails: vss on the left, vdda on the right, both to the top edge
rect metal3 0.0 0.0 3.0 $height
rect metal3 [expr {$width - 3.0}] 0.0 $width $height
foreach y {1.0 20.0 40.0 60.0 80.0 100.0 117.0} {
    rect metal2 0.2 [expr {$y - 0.6}] 1.0 [expr {$y + 0.6}]
    rect via1 0.27 [expr {$y - 0.5}] 0.93 [expr {$y + 0.5}]
    rect via2 0.27 [expr {$y - 0.5}] 0.93 [expr {$y + 0.5}]
}

# substrate ring on vss around the block
foreach {x1 y1 x2 y2} [list 0.0 0.0 $width $rail_top 0.0 [expr {$height - 0.6}] $width $height \
        0.0 0.0 0.6 $height [expr {$width - 0.6}] 0.0 $width $height] {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list 0.3 0.215 [expr {$width - 0.3}] 0.385 0.3 0.615 [expr {$width - 0.3}] 0.785 \
        0.3 [expr {$height - 0.385}] [expr {$width - 0.3}] [expr {$height - 0.215}] \
        0.215 0.3 0.385 [expr {$height - 0.3}] \
        [expr {$width - 0.385}] 0.3 [expr {$width - 0.215}] [expr {$height - 0.3}]] {
    rect psc $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
}

select clear
gds write lna_bias
quit -noprompt
